"""Known-answer tests of the rst window sweep: stimuli, what signoff prints, the verdicts and the window."""

import math
import random
import re
from pathlib import Path

import pytest

from burstla import rst_window, stimuli

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BOUNDS = rst_window.limits()


def reset_level(text, time):
    """Value of the written reset source at a time, from its terms."""
    source = rst_window.reset_source(text)
    initial = float(re.match(r"Breset stim_reset 0 V = (\S+)", source).group(1))
    terms = re.findall(r"([+-][\d.]+)\*\(1\+tanh\(\(time\*1e9-([\d.]+)\)/([\d.]+)\)\)/2", source)
    assert terms
    return initial + sum(float(step) * 0.5 * (1 + math.tanh((time * 1e9 - float(centre)) / float(tau)))
                         for step, centre, tau in terms)


# stimuli

@pytest.mark.parametrize("bench", ["burst_duty", "atc_settle"])
def test_nominal_setting_writes_the_committed_reset(bench):
    text = rst_window.Setting(rst_window.NOMINAL_END, rst_window.NOMINAL_LENGTH).sequence(bench).text()
    committed = (ROOT / "benches" / "stim" / f"{bench}.inc").read_text()
    assert rst_window.reset_source(text) == rst_window.reset_source(committed)
    assert text.split("\n")[1:] == committed.split("\n")[1:]


def test_reset_ends_and_lasts_as_set():
    sequence = rst_window.Setting(3.2e-9, 2.5e-9).sequence("atc_settle")
    text, start = sequence.text(), sequence.second_start
    assert reset_level(text, start - 6.0e-9) == pytest.approx(0, abs=1e-6)
    assert reset_level(text, start - 5.0e-9) == pytest.approx(1, abs=1e-6)
    assert reset_level(text, start - 3.4e-9) == pytest.approx(1, abs=1e-4)
    assert reset_level(text, start - 2.8e-9) == pytest.approx(0, abs=1e-4)
    assert reset_level(text, start - 0.5e-9) == pytest.approx(0, abs=1e-6)
    assert reset_level(text, stimuli.FIRST - 3.4e-9) == pytest.approx(1, abs=1e-4)
    assert reset_level(text, stimuli.FIRST - 2.8e-9) == pytest.approx(0, abs=1e-4)


def test_reset_that_ends_at_the_first_bit():
    sequence = rst_window.Setting(0.0, 5e-9).sequence("burst_duty")
    text, start = sequence.text(), sequence.second_start
    assert reset_level(text, start - 4.5e-9) == pytest.approx(1, abs=1e-4)
    assert reset_level(text, start - 0.2e-9) == pytest.approx(1, abs=1e-3)
    assert reset_level(text, start + 0.3e-9) == pytest.approx(0, abs=1e-3)
    assert sequence.second_start == stimuli.sequences()[0].second_start


def test_impossible_resets_fail():
    with pytest.raises(ValueError):
        rst_window.Setting(1e-9, -0.5e-9).sequence("atc_settle")
    with pytest.raises(ValueError):
        rst_window.Setting(1e-9, 30e-9).sequence("atc_settle")
    with pytest.raises(ValueError):
        rst_window.Setting(7e-9, 5e-9).sequence("atc_settle")


def test_a_deck_with_another_reset_fails(tmp_path):
    nominal = rst_window.Setting(rst_window.NOMINAL_END, rst_window.NOMINAL_LENGTH).sequence("atc_settle").text()
    moved = rst_window.Setting(3.2e-9, rst_window.NOMINAL_LENGTH).sequence("atc_settle").text()
    deck = tmp_path / "spec" / "atc_settle" / "tt_vpp_0.01" / "run.sp"
    deck.parent.mkdir(parents=True)
    deck.write_text("title\n" + rst_window.reset_source(nominal) + "\n.end\n")
    rst_window.check_decks(tmp_path, "atc_settle", nominal)
    with pytest.raises(RuntimeError):
        rst_window.check_decks(tmp_path, "atc_settle", moved)
    with pytest.raises(RuntimeError):
        rst_window.check_decks(tmp_path, "burst_duty", nominal)


def test_sweep_deck_is_the_bench_with_absolute_includes(tmp_path):
    (tmp_path / "burst_duty.sp").write_text("burst_duty title\n.include ../spice/burst_la.spice\n"
                                            ".include stim/burst_duty.inc\n.include probes/lv_pairs.inc\n"
                                            ".param vq=0.010\n.tran 5p 160.6n\n.end\n")
    deck = rst_window.sweep_deck("burst_duty", tmp_path, tmp_path / "sweep")
    assert deck.split("\n") == [
        "burst_duty title (rst window sweep)",
        f".include {(tmp_path / '../spice/burst_la.spice').resolve()}",
        f".include {tmp_path / 'sweep' / 'burst_duty.inc'}",
        f".include {tmp_path / 'probes' / 'lv_pairs.inc'}",
        ".param vq=0.010", ".tran 5p 160.6n", ".end", ""]


@pytest.mark.parametrize("includes", ["", ".include stim/burst_duty.inc\n.include stim/burst_duty.inc\n",
                                      ".include stim/atc_settle.inc\n"])
def test_sweep_deck_needs_its_stimulus_once(tmp_path, includes):
    (tmp_path / "burst_duty.sp").write_text(f"burst_duty\n{includes}.tran 5p 160.6n\n.end\n")
    with pytest.raises(RuntimeError):
        rst_window.sweep_deck("burst_duty", tmp_path, tmp_path / "sweep")


def test_a_missing_bench_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rst_window.sweep_deck("burst_duty", tmp_path, tmp_path / "sweep")


@pytest.mark.parametrize("bench", rst_window.SWEPT)
def test_sweep_decks_of_the_committed_benches(bench):
    deck = rst_window.sweep_deck(bench)
    included = [Path(line.split()[1]) for line in deck.split("\n") if line.startswith(".include ")]
    assert rst_window.STIM / f"{bench}.inc" in included
    # every other include exists, the probes too, so a post that reads them finds their nodes saved
    assert all(path.is_file() for path in included if path.parent != rst_window.STIM)
    assert (rst_window.BENCHES / f"{bench}.sp").read_text().count(".include ") == len(included)


def test_two_reset_sources_fail():
    with pytest.raises(RuntimeError):
        rst_window.reset_source("Breset stim_reset 0 V = 1\nBreset stim_reset 0 V = 0\n")


# what signoff prints

def test_figures_at_each_amplitude_whatever_the_order():
    lines = (CASES / "rst_window_sim.log").read_text().split("\n")
    for text in ("\n".join(lines), "\n".join(lines[:1] + lines[2:3] + lines[1:2] + lines[3:])):
        printed = rst_window.parse_figures(text, "atc_settle")
        assert rst_window.figure(printed, "slow_cold", "thr_err_pct", vpp=0.010) == (12.5, 12.5)
        assert rst_window.figure(printed, "slow_cold", "thr_err_pct", vpp=0.600) == (4.25, 4.25)
        assert rst_window.figure(printed, "tt", "thr_err_pct", vpp=0.600) is None


def test_a_range_gives_least_and_greatest():
    printed = rst_window.parse_figures((CASES / "rst_window_sim.log").read_text(), "burst_duty")
    assert rst_window.figure(printed, "slow_cold", "duty_pct", vdd=2.375, vq=0.01) == (45.5, 49.9)
    assert rst_window.figure(printed, "slow_cold", "bit_errors", vdd=2.375, vq=0.01) == (0, 0)


def test_a_failed_run_gives_no_figure():
    printed = rst_window.parse_figures((CASES / "rst_window_sim.log").read_text(), "burst_duty")
    assert rst_window.figure(printed, "fast_hot", "duty_pct", vdd=2.625, vq=0.01) is None
    assert rst_window.figure(printed, "slow_cold", "duty_pct", vdd=2.5, vq=0.01) is None
    assert rst_window.figure(printed, "slow_cold", "rise_ps", vdd=2.375, vq=0.01) is None


def test_nan_is_no_figure():
    printed = rst_window.parse_figures("burst_duty tt vdd=2.5 vq=0.01: bit_errors=0, duty_pct=nan\n", "burst_duty")
    assert rst_window.figure(printed, "tt", "duty_pct", vdd=2.5, vq=0.01) is None


def test_garbled_figures_fail():
    with pytest.raises(ValueError):
        rst_window.parse_figures("burst_duty tt vdd=2.5 vq=0.01: bit_errors=0, duty_pct=4x.1\n", "burst_duty")
    with pytest.raises(ValueError):
        rst_window.parse_figures("burst_duty tt vdd=2.5 vq=0.01: bit_errors=0, duty_pct\n", "burst_duty")


# verdicts

def row(end, length, corner="tt", errors="0", least="47.0", greatest="50.0", quiet="3.0", loud="2.0", vce="1.7"):
    return {"setting": f"{end}_{length}", "end_ns": str(end), "length_ns": str(length), "corner": corner,
            "bit_errors": errors, "duty_least_pct": least, "duty_greatest_pct": greatest,
            "thr_err_10mv_pct": quiet, "thr_err_600mv_pct": loud, "vce_max_v": vce}


def test_limits_are_the_specification_rows():
    assert BOUNDS["duty_quiet_after_loud"][1:] == (45, 55)
    assert BOUNDS["main_data"][2] == 0
    assert BOUNDS["atc_residual"][2] == 15


def test_a_limits_file_without_a_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "main_data"\nfigure = "burst_duty.bit_errors"\nmax = 0\n')
    with pytest.raises(RuntimeError):
        rst_window.limits(path)


@pytest.mark.parametrize("changes, row_1, row_4", [
    ({}, "pass", "pass"),
    ({"least": "44.9"}, "fail", "pass"),
    ({"greatest": "55.1"}, "fail", "pass"),
    ({"errors": "1"}, "fail", "pass"),
    ({"quiet": "15.2"}, "pass", "fail"),
    ({"loud": "15.2"}, "pass", "fail"),
    ({"quiet": "14.9", "loud": "14.9", "least": "45.0", "greatest": "55.0"}, "pass", "pass"),
])
def test_rows_against_the_limits(changes, row_1, row_4):
    judged = rst_window.judge(row(0.8, 5, **changes), BOUNDS)
    assert (judged["row_1"], judged["row_4"]) == (row_1, row_4)
    assert judged["verdict"] == ("pass" if row_1 == row_4 == "pass" else "fail")


@pytest.mark.parametrize("missing", ["errors", "least", "greatest", "quiet", "loud"])
def test_a_missing_figure_fails(missing):
    assert rst_window.judge(row(0.8, 5, **{missing: ""}), BOUNDS)["verdict"] == "fail"


def test_vce_judges_nothing():
    assert rst_window.judge(row(0.8, 5, vce=""), BOUNDS)["verdict"] == "pass"
    assert rst_window.judge(row(0.8, 5, vce="1.7"), BOUNDS)["verdict"] == "pass"


def test_row_of_a_setting_from_what_signoff_printed():
    text = (CASES / "rst_window_sim.log").read_text()
    printed = {bench: rst_window.parse_figures(text, bench) for bench in ("burst_duty", "atc_settle")}
    found = rst_window.row_of(rst_window.Setting(3.2e-9, 5e-9), "slow_cold", 2.375, printed)
    assert found == {"setting": "end_3.2_length_5.0", "end_ns": "3.2", "length_ns": "5", "corner": "slow_cold",
                     "bit_errors": "0", "duty_least_pct": "45.500", "duty_greatest_pct": "49.900",
                     "thr_err_10mv_pct": "12.500", "thr_err_600mv_pct": "4.250", "vce_max_v": "1.431"}
    missing = rst_window.row_of(rst_window.Setting(3.2e-9, 5e-9), "fast_hot", 2.625, printed)
    assert missing["duty_least_pct"] == missing["thr_err_10mv_pct"] == ""
    assert rst_window.judge(missing, BOUNDS)["verdict"] == "fail"


# the window

def table(ends, lengths, corner="tt"):
    """Rows at the nominal length for each end and at the nominal end for each length; (value, True) passes."""
    rows = [row(end, 5, corner, least="47.0" if good else "44.0") for end, good in ends]
    rows += [row(0.8, length, corner, quiet="3.0" if good else "16.0") for length, good in lengths if length != 5]
    return [rst_window.judge(one, BOUNDS) for one in rows]


def test_window_around_the_nominal_end_in_any_order():
    rows = table([(0.0, False), (0.4, True), (0.8, True), (1.6, True), (3.2, False)], [(2.5, True), (10, True)])
    for seed in range(4):
        random.Random(seed).shuffle(rows)
        assert rst_window.window(rows, "tt", "end") == (0.4, 1.6, [0.0, 3.2])
        assert rst_window.window(rows, "tt", "length") == (2.5, 10.0, [])


def test_window_stops_at_the_first_failure_either_side():
    rows = table([(0.0, True), (0.4, False), (0.8, True), (3.2, True)], [(2.5, False), (10, True)])
    assert rst_window.window(rows, "tt", "end") == (0.8, 3.2, [0.4])
    assert rst_window.window(rows, "tt", "length") == (5.0, 10.0, [2.5])
    rows = table([(0.0, True), (0.8, True), (3.2, False), (6.4, True)], [(2.5, True), (10, False)])
    assert rst_window.window(rows, "tt", "end") == (0.0, 0.8, [3.2])
    assert rst_window.window(rows, "tt", "length") == (2.5, 5.0, [10.0])


def test_no_window_when_the_nominal_setting_fails_or_is_missing():
    assert rst_window.window(table([(0.0, True), (0.8, False)], [(2.5, True)]), "tt", "end") is None
    assert rst_window.window(table([(0.0, True), (0.8, False)], [(2.5, True)]), "tt", "length") is None
    assert rst_window.window(table([(0.0, True), (3.2, True)], []), "tt", "end") is None


def test_a_missing_figure_closes_the_window():
    rows = table([(0.0, True), (0.8, True), (3.2, True)], [])
    rows[0]["duty_least_pct"] = ""
    rows = [rst_window.judge(one, BOUNDS) for one in rows]
    assert rst_window.window(rows, "tt", "end") == (0.8, 3.2, [0.0])


def test_corners_have_their_own_windows():
    rows = table([(0.0, True), (0.8, True), (3.2, True)], [], "tt") + table([(0.0, False), (0.8, True), (3.2, True)], [], "fast_hot")
    assert rst_window.window(rows, "tt", "end") == (0.0, 3.2, [])
    assert rst_window.window(rows, "fast_hot", "end") == (0.8, 3.2, [0.0])


def test_summary_words():
    rows = table([(0.0, False), (0.8, True), (3.2, True)], [(2.5, True), (10, True)])
    assert rst_window.summary(rows) == [
        "tt: rst may fall 0.8 to 3.2 ns (0 ns fails) before the first bit when 5 ns long, "
        "and may last 2.5 to 10 ns, every tested value when it falls 0.8 ns before"]
    rows = table([(0.8, False)], [])
    assert "nowhere" in rst_window.summary(rows)[0]


def test_table_names_its_generator_and_reads_back(tmp_path):
    rows = table([(0.0, True), (0.8, True)], [(2.5, True)])
    path = tmp_path / "window.csv"
    rst_window.write_table(path, rows)
    lines = path.read_text().split("\n")
    assert lines[0] == "# Generated by python3 -m burstla.rst_window; do not edit."
    assert lines[1].startswith("# tt: rst may fall 0 to 0.8 ns")
    assert [dict(one) for one in rst_window.read_table(path)] == rows
