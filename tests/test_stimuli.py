"""The burst sequences, and the generated files that the benches include."""

import re
from pathlib import Path

import numpy as np
import pytest

from burstla import netlist, stimuli

ROOT = Path(__file__).resolve().parent.parent


def test_levels_of_a_burst():
    steps = stimuli.pattern_steps([1, 0, 0, 1], 10e-9)
    assert [round(step, 6) for _, step in steps] == [round(stimuli.ONE, 6), -1.0, 1.0, round(-stimuli.ONE, 6)]
    assert steps[0][0] == pytest.approx(10e-9 + stimuli.EDGE / 2)
    assert stimuli.level(steps, 9e-9) == pytest.approx(0, abs=1e-6)
    assert stimuli.level(steps, 10.4e-9) == pytest.approx(stimuli.ONE, rel=1e-3)
    assert stimuli.level(steps, 11.6e-9) == pytest.approx(stimuli.ZERO, rel=1e-3)
    assert stimuli.level(steps, 12.8e-9) == pytest.approx(stimuli.ONE, rel=1e-3)
    assert stimuli.level(steps, 14e-9) == pytest.approx(0, abs=1e-6)
    assert stimuli.ONE / stimuli.ZERO == pytest.approx(10)


def test_edge_is_150_ps_from_10_to_90_percent():
    steps = stimuli.pattern_steps([1], 0.0)
    times = np.linspace(0, 400e-12, 40001)
    values = np.array([stimuli.level(steps, time) for time in times]) / stimuli.ONE
    low, high = times[np.argmax(values > 0.1)], times[np.argmax(values > 0.9)]
    assert high - low == pytest.approx(150e-12, abs=0.2e-12)
    assert (low + high) / 2 == pytest.approx(stimuli.EDGE / 2, abs=0.2e-12)


def test_reset_ends_before_the_burst():
    sequence = stimuli.sequences()[0]
    text = sequence.text()
    assert f"second_start={sequence.second_start * 1e9:.4f}n" in text
    steps = stimuli.pulse_steps([(0.0, 5.2e-9), (20e-9, 25e-9)])
    assert stimuli.level(steps, 1e-9, stimuli.RESET_EDGE, 1.0) == pytest.approx(1)
    assert stimuli.level(steps, 10e-9, stimuli.RESET_EDGE, 1.0) == pytest.approx(0, abs=1e-9)
    assert stimuli.level(steps, 24.8e-9, stimuli.RESET_EDGE, 1.0) == pytest.approx(1, abs=1e-4)
    assert stimuli.level(steps, 25.3e-9, stimuli.RESET_EDGE, 1.0) == pytest.approx(0, abs=1e-4)
    assert sequence.second_start - 25.6e-9 == pytest.approx(stimuli.FIRST + len(sequence.first) * stimuli.BIT)


def test_written_source_matches_the_levels():
    steps = stimuli.pattern_steps([1, 0], 10e-9)
    text = stimuli.source("first", "stim_first", steps)
    terms = re.findall(r"([+-][\d.]+)\*\(1\+tanh\(\(time\*1e9-([\d.]+)\)/([\d.]+)\)\)/2", text)
    assert len(terms) == len(steps)
    for (step, centre, tau), (time, size) in zip(terms, steps):
        assert float(step) == pytest.approx(size, abs=1e-6)
        assert float(centre) == pytest.approx(time * 1e9, abs=1e-4)
        assert float(tau) * stimuli.SPREAD == pytest.approx(stimuli.EDGE * 1e9, rel=1e-5)


def test_generated_sequences_are_current(tmp_path):
    stimuli.write(tmp_path)
    for one in stimuli.sequences():
        assert (tmp_path / f"{one.name}.inc").read_text() == (ROOT / "benches/stim" / f"{one.name}.inc").read_text()


def test_generated_probes_are_current(tmp_path):
    probes = netlist.write(ROOT / "spice/burst_la.spice", tmp_path)
    assert len(probes) >= 10
    for name in ("npn_vce.inc", "npn_vce.csv"):
        assert (tmp_path / name).read_text() == (ROOT / "benches/probes" / name).read_text()


def test_probes_follow_ports_up(tmp_path):
    deck = tmp_path / "top.spice"
    deck.write_text(".subckt leaf c b e\nxq c b e vee npn13G2 Nx=2\n.ends\n"
                    ".subckt burst_la vcc inp vee\nxa vcc inp mid leaf\nxb mid inp vee leaf\n.ends\n")
    assert netlist.npn_probes(deck, outer={"vcc": "vcc", "inp": "inp", "vee": "0"}) == [
        ("xdut.xa.xq", "vcc", "xdut.mid"), ("xdut.xb.xq", "xdut.mid", "0")]
