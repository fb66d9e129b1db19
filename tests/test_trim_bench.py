"""Tests of the trim bench's deck and readers, without a simulation."""

import math

import numpy as np
import pytest

from burstla import trim_bench


def test_timing_leaves_room_for_the_search_and_ten_periods():
    done, sine, window, stop = trim_bench.timing()
    assert done == pytest.approx(50e-9 + 5 * 3 * 20e-9)
    assert done < sine < window < stop
    assert stop - window >= 10 / 625e6


def test_deck_includes_header_then_netlist_and_no_cell_files():
    deck = trim_bench.deck("HEADER.spice", "CELLS.spice", 1.2)
    lines = deck.split("\n")
    assert lines.index(".include HEADER.spice") < lines.index(".include CELLS.spice")
    assert sum(line.startswith(".include") for line in lines) == 2
    assert ".subckt burst_la" in deck and ".ends burst_la" in deck
    assert "sin(0 1 625000000.0" in deck
    assert "? 0.002 : 0.04)" in deck
    assert "t_rise=100p t_fall=100p" in deck and "rise_delay=100p" in deck
    assert "in_low=0.6 in_high=0.6" in deck
    assert "sweep" not in deck


def test_sweep_deck_sets_all_codes_with_thalf():
    deck = trim_bench.deck("h", "n", 1.08, sweep=True)
    assert deck.count("\nop\n") == 32
    assert "alter vsweep_t4 dc=1.08" in deck
    assert "alter vsweep_thalf dc=1.08" in deck


@pytest.mark.parametrize("null, best", [(13.3, 13), (13.7, 14), (-2.0, 0), (40.0, 31)])
def test_sweep_best_rounds_to_the_nearest_code(null, best):
    outputs = {code: 0.3 * math.tanh(code - 0.5 - null) for code in range(32)}
    assert trim_bench.sweep_best(outputs) == best


def write_levels(path, bits, thalf, done):
    time = np.linspace(0, 1e-9, 5)
    names = ["v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)", "v(thalf)", "v(done)"]
    levels = [*bits, thalf, done]
    rows = "\n".join(" ".join(f"{value:.4g}" for value in [t, *[1.2 * level for level in levels]]) for t in time)
    path.write_text("time " + " ".join(names) + "\n" + rows + "\n")


def test_read_code_msb_first(tmp_path):
    path = tmp_path / "trim.txt"
    write_levels(path, [1, 0, 0, 1, 1], 0, 1)
    assert trim_bench.read_code(path, 1.2) == (19, False, True)
    write_levels(path, [0, 1, 1, 0, 0], 1, 0)
    assert trim_bench.read_code(path, 1.2) == (12, True, False)


def test_read_code_without_code_columns_fails(tmp_path):
    path = tmp_path / "trim.txt"
    path.write_text("time v(outp)\n0 1\n1e-9 1\n")
    with pytest.raises(trim_bench.BenchError):
        trim_bench.read_code(path, 1.2)


def test_read_sweep():
    log = "\n".join(f"sweep {code} {1.9 + code * 1e-3} 1.9" for code in range(32))
    outputs = trim_bench.read_sweep(log)
    assert outputs[0] == pytest.approx(0.0)
    assert outputs[31] == pytest.approx(31e-3)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.read_sweep("sweep 0 1.9 1.9\n")


def test_top_level_needs_the_subcircuit(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".include a.spice\n.subckt other a b\n.ends other\n")
    with pytest.raises(trim_bench.BenchError):
        trim_bench.top_level(path)


def test_coarse_null_follows_the_fine_one():
    _, sine, window, stop = trim_bench.timing(coarse=True)
    coarse = trim_bench.coarse_window(window)
    period = 1 / trim_bench.SINE_FREQUENCY
    assert window + trim_bench.NULL_PERIODS * period < coarse - trim_bench.SINE_SETTLE_PERIODS * period + 1e-15
    assert coarse + trim_bench.NULL_PERIODS * period < stop


def test_first_run_stops_after_the_fine_null():
    _, _, window, stop = trim_bench.timing()
    period = 1 / trim_bench.SINE_FREQUENCY
    assert stop == pytest.approx(window + 10 * period + 1e-9)
    assert stop < trim_bench.coarse_window(window)
    assert "tran 20p 3.902e-07 0 2e-10" in trim_bench.deck("h", "n", 1.2).split("\n")
    assert "tran 20p 4.094e-07 0 2e-10" in trim_bench.deck("h", "n", 1.2, coarse=True).split("\n")


def write_null(path, code, high_share, start, stop):
    """A trim.txt whose output is high for `high_share` of each 625 MHz period from start, or always high."""
    time = np.arange(start - 1e-9, stop, 2e-12)
    period = 1 / trim_bench.SINE_FREQUENCY
    if high_share is None:
        out = np.full(time.size, 0.3)
    else:
        out = np.where(((time - start) / period) % 1 < high_share, 0.3, -0.3)
    columns = {"v(outp)": 2.0 + out / 2, "v(outn)": 2.0 - out / 2, "v(pol)": np.zeros(time.size)}
    columns.update({f"v(t{bit})": np.full(time.size, 1.2 * (code >> bit & 1)) for bit in (4, 3, 2, 1, 0)})
    columns.update({"v(thalf)": np.zeros(time.size), "v(done)": np.full(time.size, 1.2)})
    rows = np.column_stack([time, *columns.values()])
    path.write_text("time " + " ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows) + "\n")


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD_DIG", "1.2")
    monkeypatch.delenv("BURSTLA_TRIM_SWEEP", raising=False)
    calls = []

    def fake_run(codes, fine_share):
        def run(folder, header, netlist, vdd_dig, sweep=False, coarse=False):
            calls.append(coarse)
            _, _, window, stop = trim_bench.timing(coarse)
            if coarse:
                write_null(folder / "trim.txt", codes[1], 0.6, trim_bench.coarse_window(window), stop)
            else:
                write_null(folder / "trim.txt", codes[0], fine_share, window, stop)
            return ""
        monkeypatch.setattr(trim_bench, "run", run)

    return fake_run, calls


def test_fine_null_needs_one_run(bench, capsys):
    fake_run, calls = bench
    fake_run((20, 20), 0.4)
    assert trim_bench.main() == 0
    out = capsys.readouterr().out
    assert calls == [False]
    assert "code = 20" in out
    assert f"offset_signed_mv = {2 * math.sin(-0.1 * math.pi):.4f}" in out


def test_saturated_fine_null_reruns_to_the_coarse_one(bench, capsys):
    fake_run, calls = bench
    fake_run((31, 31), None)
    assert trim_bench.main() == 0
    out = capsys.readouterr().out
    assert calls == [False, True]
    assert "code = 31" in out
    assert f"offset_signed_mv = {40 * math.sin(0.1 * math.pi):.4f}" in out


def test_coarse_run_on_another_code_fails(bench, capsys):
    fake_run, calls = bench
    fake_run((31, 30), None)
    assert trim_bench.main() == 1
    assert calls == [False, True]
    assert "ended on code 30" in capsys.readouterr().err


def test_signoff_environment_needs_the_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    with pytest.raises(trim_bench.BenchError, match="SIGNOFF_HEADER"):
        trim_bench.signoff_environment()


def test_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_bench, "LIBRARY", tmp_path / "none.so")
    with pytest.raises(trim_bench.BenchError, match="make cosim"):
        trim_bench.link_library(tmp_path)


def test_simulate_fails_on_an_ngspice_error(tmp_path):
    deck = "* bad deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nnot_a_command\n.endc\n.end\n"
    with pytest.raises(trim_bench.BenchError, match="ngspice failed"):
        trim_bench.simulate(tmp_path, "bad", deck)
    assert (tmp_path / "bad.log").is_file()


def test_simulate_returns_the_log(tmp_path):
    deck = "* divider\nr1 a b 1k\nr2 b 0 3k\nv1 a 0 4\n.control\nop\necho \"vb = $&v(b)\"\n.endc\n.end\n"
    log = trim_bench.simulate(tmp_path, "good", deck)
    assert "vb = 3" in log
