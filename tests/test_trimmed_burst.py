"""Tests of the trimmed burst bench: timing, stimulus, the held code and the quiet burst's figures."""

import numpy as np
import pytest

from burstla import post, stimuli, trim_bench, trimmed_burst
from burstla.trim_bench import BenchError


def test_bursts_follow_the_search():
    done, loud, quiet, stop = trimmed_burst.timing()
    assert done == pytest.approx(trim_bench.timing()[0])
    assert loud - done >= stimuli.RESET_START + 10e-9
    assert quiet == pytest.approx(loud + 64 * stimuli.BIT + stimuli.GUARD)
    assert stop > quiet + 32 * stimuli.BIT


def test_reset_is_low_through_the_search_and_high_in_each_guard():
    done, loud, quiet, _ = trimmed_burst.timing()
    steps = stimuli.pulse_steps(trimmed_burst.resets())
    level = lambda moment: stimuli.level(steps, moment, stimuli.RESET_EDGE)
    assert level(0.0) == pytest.approx(0.0, abs=1e-6)
    assert level(done) == pytest.approx(0.0, abs=1e-6)
    for start in (loud, quiet):
        assert level(start - 3e-9) == pytest.approx(1.0, abs=1e-6)
        assert level(start - 0.3e-9) == pytest.approx(0.0, abs=1e-6)
    assert level(loud + 20e-9) == pytest.approx(0.0, abs=1e-6)


def test_input_is_dark_during_the_search_and_scaled_after():
    done, loud, quiet, _ = trimmed_burst.timing()
    first = stimuli.pattern_steps(trimmed_burst.LOUD_BITS, loud)
    second = stimuli.pattern_steps(trimmed_burst.QUIET_BITS, quiet)
    assert stimuli.level(first, done) == pytest.approx(0.0, abs=1e-9)
    assert stimuli.level(first, loud + 0.5 * stimuli.BIT) == pytest.approx(stimuli.ONE, rel=1e-3)
    assert stimuli.level(second, quiet + 1.5 * stimuli.BIT) == pytest.approx(stimuli.ZERO, rel=1e-3)
    deck = trimmed_burst.deck("H", "N", 1.2)
    assert "bdiff diff 0 v = 0.6 * v(stim_first) + 0.01 * v(stim_second)" in deck
    assert "brst rstsrc 0 v = {vdd} * v(stim_reset)" in deck


def test_deck_runs_the_search_and_drives_the_code_pins():
    deck = trimmed_burst.deck("HEADER.spice", "CELLS.spice", 1.32)
    lines = deck.split("\n")
    assert lines.index(".include HEADER.spice") < lines.index(".include CELLS.spice")
    assert '.model search d_cosim simulation="./sar_trim_cosim.so"' in lines
    for name in ("thalf", "t4", "t3", "t2", "t1", "t0"):
        assert f"rdrive_{name} {name}_d {name} 100" in lines
    assert "vrst rstsrc 0 0" not in lines
    assert "write trimmed_burst.raw" in lines


def pins(code, length=50, thalf=0, done=1, change_at=None, new_code=None):
    time = np.linspace(0.0, 100e-9, length)
    waves = {}
    for bit in range(5):
        level = np.full(length, 1.2 * (code >> bit & 1))
        if change_at is not None:
            level[change_at:] = 1.2 * (new_code >> bit & 1)
        waves[f"t{bit}"] = level
    waves["thalf"] = np.full(length, 1.2 * thalf)
    waves["done"] = np.full(length, 1.2 * done)
    return time, waves


@pytest.mark.parametrize("code", [19, 12, 0, 31])
def test_held_code_reads_the_pins(code):
    time, waves = pins(code)
    assert trimmed_burst.held_code(time, waves, 1.2, 10e-9) == code


def test_a_code_that_moves_fails():
    time, waves = pins(19, change_at=40, new_code=18)
    with pytest.raises(BenchError, match="moved"):
        trimmed_burst.held_code(time, waves, 1.2, 10e-9)
    time, waves = pins(19, change_at=2, new_code=18)
    assert trimmed_burst.held_code(time, waves, 1.2, 10e-9) == 18


def test_thalf_or_done_after_the_search_fails():
    with pytest.raises(BenchError):
        trimmed_burst.held_code(*pins(19, thalf=1), 1.2, 10e-9)
    with pytest.raises(BenchError):
        trimmed_burst.held_code(*pins(19, done=0), 1.2, 10e-9)


def test_missing_pins_fail():
    time, waves = pins(19)
    del waves["t2"]
    with pytest.raises(BenchError):
        trimmed_burst.held_code(time, waves, 1.2, 10e-9)
    with pytest.raises(BenchError):
        trimmed_burst.held_code(*pins(19), 1.2, 200e-9)


def square(bits, start, high_share, delay=200e-12, step=1e-12):
    """Output of a 1010 preamble whose ones last high_share of each period."""
    time = np.arange(0.0, start + (len(bits) + 3) * stimuli.BIT, step)
    phase = (time - start - delay) % (2 * stimuli.BIT)
    inside = (time >= start + delay) & (time < start + delay + len(bits) * stimuli.BIT)
    return time, np.where(inside & (phase < 2 * stimuli.BIT * high_share), 0.3, -0.3)


@pytest.mark.parametrize("share", [0.45, 0.53])
def test_quiet_figures_prints_errors_and_duty(capsys, share):
    bits = trimmed_burst.QUIET_BITS
    time, out = square(bits, 20e-9, share)
    post.quiet_figures(time, out, bits, 20e-9)
    printed = capsys.readouterr().out
    duties = [float(line.split("=")[1]) for line in printed.split("\n") if line.startswith("duty_pct")]
    assert "bit_errors = 0\n" in printed
    assert len(duties) >= 7
    assert duties == pytest.approx([100 * share] * len(duties), abs=0.1)


def test_quiet_figures_of_a_flat_output(capsys):
    bits = trimmed_burst.QUIET_BITS
    time = np.arange(0.0, 60e-9, 1e-12)
    post.quiet_figures(time, np.full_like(time, -0.2), bits, 20e-9)
    printed = capsys.readouterr().out
    assert "duty_pct = nan" in printed and "bit_errors = 8\n" in printed


def test_a_stopped_run_fails_the_bench(monkeypatch, tmp_path):
    from burstla import trim_bench, trimmed_burst

    decks = []

    def simulate(folder, name, text, minutes=None):
        decks.append(text)
        raise trim_bench.BenchError("ngspice failed (timestep too small)")

    monkeypatch.setattr(trim_bench, "signoff_environment", lambda: ("h.spice", "c.spice", tmp_path, 1.2))
    monkeypatch.setattr(trim_bench, "link_library", lambda folder: None)
    monkeypatch.setattr(trim_bench, "simulate", simulate)
    assert trimmed_burst.main() == 1
    assert len(decks) == 1
    assert "method=trap" not in decks[0]

