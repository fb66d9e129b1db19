"""Known-answer tests of the charging-gate study's measurements and table."""

import numpy as np
import pytest

from burstla import gate_study, settle
from burstla.stimuli import BIT
from burstla.wave import WaveError

STEP = 10e-12
START = gate_study.settle.SECOND_START


def preamble(amplitude, error, gain=0.9, stop=START + 24 * BIT):
    """Waves of a 1010 preamble whose threshold error (fraction of the swing) is error(bit index)."""
    time = np.arange(0.0, stop, STEP)
    index = np.floor((time - START) / BIT).astype(int)
    started = index >= 0
    data = np.where(started, np.where(index % 2 == 0, 10 / 9, 1 / 9) * amplitude, 0.0)
    threshold = np.array([(11 / 18 + error(k)) * amplitude for k in np.maximum(index, 0)])
    limiter = np.where(started, gain * (data - threshold) / 2, 0.0)
    return time, {
        "v(inp)": 1.9 + data / 2, "v(inn)": 1.9 - data / 2,
        "v(lsp)": 1.6 + gain * data / 2, "v(lsn)": 1.6 - gain * data / 2,
        "v(lap)": 1.7 + limiter / 2, "v(lan)": 1.7 - limiter / 2,
    }


def test_period_after_rounds_up_to_a_bit_boundary():
    assert gate_study.period_after(2e-9) == pytest.approx(2.4e-9)
    assert gate_study.period_after(4e-9) == pytest.approx(4.0e-9)
    assert gate_study.period_after(8e-9) == pytest.approx(8.0e-9)
    with pytest.raises(ValueError):
        gate_study.period_after(-1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_error_at_2_ns_reads_the_period_from_bit_3(sign):
    errors = {2: 0.30, 3: 0.12, 4: 0.12, 5: 0.12, 6: 0.30}
    time, waves = preamble(0.01, lambda k: sign * errors.get(k, 0.0))
    assert gate_study.threshold_error(time, waves, 0.01, 2e-9) == pytest.approx(0.12 * sign, abs=1e-4)


def test_error_at_8_ns_against_4_ns():
    errors = {5: 0.10, 6: 0.10, 7: 0.10, 10: 0.04, 11: 0.04, 12: 0.04}
    time, waves = preamble(0.6, lambda k: errors.get(k, 0.2))
    assert gate_study.threshold_error(time, waves, 0.6, 4e-9) == pytest.approx(0.10, abs=1e-4)
    assert gate_study.threshold_error(time, waves, 0.6, 8e-9) == pytest.approx(0.04, abs=1e-4)


def rising_hold(peak_at, height):
    """A hold that climbs to 1.3 V plus a bump of `height` at `peak_at` after the start, then settles at 1.3 V."""
    time = np.arange(0.0, START + 40 * BIT, STEP)
    after = np.maximum(time - START, 0)
    hold = 1.0 + 0.3 * (1 - np.exp(-after / 0.3e-9)) + height * np.exp(-((after - peak_at) / 0.5e-9) ** 2)
    return time, hold


def test_overshoot_of_a_bump():
    time, hold = rising_hold(4e-9, 0.004)
    assert settle.overshoot(time, hold, START, START + 32 * BIT) == pytest.approx(0.004, rel=0.02)


def test_no_overshoot_while_still_rising():
    time = np.arange(0.0, START + 40 * BIT, STEP)
    hold = 1.0 + 1e6 * np.maximum(time - START, 0) * 1e-3
    assert settle.overshoot(time, hold, START, START + 32 * BIT) == pytest.approx(0.0, abs=1e-12)


def test_overshoot_ignores_the_guard_and_the_time_after_the_burst():
    time, hold = rising_hold(2e-9, 0.0)
    hold = hold + 0.05 * ((time > START - 3e-9) & (time < START - 2e-9)) + 0.07 * (time > START + 33 * BIT)
    assert settle.overshoot(time, hold, START, START + 32 * BIT) == pytest.approx(0.0, abs=1e-6)


def test_peak_inside_its_window():
    time = np.arange(0.0, 10e-9, STEP)
    values = np.where(time < 2e-9, 3.0, 0.5) + np.where((time > 5e-9) & (time < 6e-9), 1.0, 0.0)
    assert gate_study.peak(time, values, 3e-9, 9e-9) == pytest.approx(1.5)
    assert gate_study.peak(time, values, 0.0, 9e-9) == pytest.approx(3.0)
    with pytest.raises(WaveError):
        gate_study.peak(time, values, 11e-9, 12e-9)


def test_settled_mean_of_the_last_period():
    time = np.arange(0.0, START + 34 * BIT, STEP)
    values = np.where(time >= START + 30 * BIT, 0.8, 0.2)
    assert gate_study.settled(time, values, START, 32) == pytest.approx(0.8, abs=0.01)


@pytest.mark.parametrize("duties, expected", [([48.0, 53.0], 53.0), ([53.0, 48.0], 53.0), ([47.0, 52.0], 47.0), ([52.0, 47.0], 47.0)])
def test_worst_duty_in_both_orders(duties, expected):
    assert gate_study.worst_duty(duties) == expected


def test_worst_duty_of_nothing_fails():
    with pytest.raises(WaveError):
        gate_study.worst_duty([])


def figures(two, four, eight):
    return {"thr_err_2ns_pct": two, "thr_err_4ns_pct": four, "thr_err_8ns_pct": eight}


def test_better_needs_no_worse_time_and_one_clearly_better():
    adaptive = figures(-20.0, 8.0, 4.0)
    assert gate_study.better(figures(-10.0, -8.0, 4.0), adaptive)
    assert not gate_study.better(adaptive, figures(-10.0, -8.0, 4.0))
    assert not gate_study.better(figures(-10.0, 9.0, 1.0), adaptive)
    assert not gate_study.better(figures(-20.05, 7.95, 4.0), adaptive)


def rows(gate_errors):
    found = []
    for gate, by_vpp in gate_errors.items():
        for vpp, (two, four, eight) in by_vpp.items():
            found.append({"design": "d", "corner": "tt", "gate": gate, "vpp_mv": vpp, "thr_err_2ns_pct": str(two),
                          "thr_err_4ns_pct": str(four), "thr_err_8ns_pct": str(eight)})
    return found


def test_compare_in_both_orders():
    adaptive = figures(-20.0, 8.0, 4.0)
    assert gate_study.compare(figures(-10.0, -8.0, 4.0), adaptive) == "better"
    assert gate_study.compare(adaptive, figures(-10.0, -8.0, 4.0)) == "worse"
    assert gate_study.compare(figures(-20.05, 7.95, -4.0), adaptive) == "equal"
    assert gate_study.compare(figures(-10.0, 9.0, 1.0), adaptive) == "mixed"


def test_verdict_names_the_gates_that_the_adaptive_one_does_not_beat():
    table = rows({"adaptive": {"10": (20, 10, 6), "600": (30, 8, 4)},
                  "on": {"10": (20, 10, 6), "600": (20, 6, 3)},
                  "quiet": {"10": (20, 10, 6), "600": (40, 9, 4)},
                  "loud": {"10": (30, 12, 8), "600": (20, 6, 3)}})
    assert gate_study.verdicts(table) == {("d", "tt"): ["on"]}


def test_verdict_without_a_row_names_nothing():
    table = rows({"adaptive": {"10": (20, 10, 6)}, "on": {"10": (10, 5, 3), "600": (20, 6, 3)}})
    assert gate_study.verdicts(table) == {("d", "tt"): []}


def test_forced_deck_holds_vgc():
    text, element = gate_study.settle_deck(0.01, 0.0)
    assert element.split() == ["Vgate", "xatc.vgc", "0", "0.000000"]
    assert ".param vpp=0.01" in text and "lim_p_ma lim_n_ma" in text
    assert gate_study.settle_deck(0.6, None)[1] == ""
    assert gate_study.duty_deck(0.005, 1.25)[1].split()[:2] == ["Vgate", "xdut.xatc.vgc"]


def test_a_bench_without_the_expected_line_fails():
    with pytest.raises(RuntimeError):
        gate_study.replace("title\n.tran 2p 10n\n", r"^\.param vpp=.*$", ".param vpp=0.6")


def test_missing_waves_fail(tmp_path):
    with pytest.raises(WaveError):
        gate_study.settle_figures(tmp_path, 0.01)
    with pytest.raises(WaveError):
        gate_study.duty_figures(tmp_path, 0.01)


def test_garbled_waves_fail(tmp_path):
    (tmp_path / "atc_settle.dat").write_text("time hold_p\n0 1.0\n1e-9 oops\n")
    with pytest.raises(WaveError):
        gate_study.settle_figures(tmp_path, 0.01)


def test_table_names_its_generator_and_keeps_other_designs_and_corners(tmp_path):
    path = tmp_path / "table.csv"
    row = {name: "1" for name in gate_study.COLUMNS}
    gate_study.write_table(path, [dict(row, design="first", corner="tt")])
    gate_study.write_table(path, [dict(row, design="second", corner="tt"), dict(row, design="second", corner="fast_hot")])
    gate_study.write_table(path, [dict(row, design="second", corner="tt", vgc_v="2")])
    lines = [line.split(",") for line in path.read_text().split("\n")[2:] if line]
    assert path.read_text().split("\n")[0] == "# Generated by python3 -m burstla.gate_study; do not edit."
    assert [(line[0], line[1], line[4]) for line in lines] == [("first", "tt", "1"), ("second", "fast_hot", "1"), ("second", "tt", "2")]


def test_mark_compares_each_fixed_row_with_the_adaptive_row_of_its_amplitude():
    table = rows({"adaptive": {"10": (20, 10, 6), "600": (30, 8, 4)},
                  "quiet": {"10": (20, 10, 6), "600": (40, 9, 4)},
                  "on": {"10": (10, 5, 3), "600": (20, 6, 3)}})
    table.append({"design": "d", "corner": "tt", "gate": "loud", "vpp_mv": "10", "thr_err_2ns_pct": "",
                  "thr_err_4ns_pct": "1", "thr_err_8ns_pct": "1"})
    marks = {(row["gate"], row["vpp_mv"]): row["against_adaptive"] for row in gate_study.mark(table)}
    assert marks == {("adaptive", "10"): "", ("adaptive", "600"): "", ("quiet", "10"): "equal", ("quiet", "600"): "worse",
                     ("on", "10"): "better", ("on", "600"): "better", ("loud", "10"): ""}
