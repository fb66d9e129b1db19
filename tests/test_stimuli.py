"""The burst sequences, and the generated files that the benches include."""

from pathlib import Path

import pytest

from burstla import netlist, stimuli

ROOT = Path(__file__).resolve().parent.parent


def test_levels_of_a_burst():
    points = stimuli.pattern_pwl([1, 0, 0, 1], 10e-9)
    assert points[0] == (0.0, 0.0)
    assert points[1:3] == [(10e-9, 0.0), (10e-9 + stimuli.EDGE, stimuli.ONE)]
    assert points[3:5] == [(10.8e-9, stimuli.ONE), (10.8e-9 + stimuli.EDGE, stimuli.ZERO)]
    assert points[-1] == (10e-9 + 4 * stimuli.BIT + stimuli.EDGE, 0.0)
    assert stimuli.ONE / stimuli.ZERO == pytest.approx(10)


def test_reset_ends_before_the_burst():
    sequence = stimuli.sequences()[0]
    text = sequence.text()
    assert f"second_start={sequence.second_start * 1e9:.4f}n" in text
    points = stimuli.pulse_pwl([(0.0, 5.2e-9), (20e-9, 25e-9)])
    assert points[0] == (0.0, 1.0)
    assert (25e-9, 1.0) in points and (25e-9 + stimuli.RESET_EDGE, 0.0) in points
    assert sequence.second_start - 25.6e-9 == pytest.approx(stimuli.FIRST + len(sequence.first) * stimuli.BIT)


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
