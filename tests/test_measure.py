"""Known-answer tests of the output measurements."""

import numpy as np
import pytest

from burstla import measure, post, stimuli
from burstla.wave import WaveError, read_raw

START = 10e-9
STEP = 1e-12


def drawn(bits, delay=0.0, threshold=0.5, rise=stimuli.EDGE, fall=None, high=0.3, low=-0.3):
    """A limiter's output for sent bits: the input's trapezoid, delayed, sliced at a share of its swing."""
    fall = rise if fall is None else fall
    time = np.arange(0, START + (len(bits) + 3) * stimuli.BIT, STEP)
    level = np.zeros_like(time)
    for index, value in enumerate(bits):
        at = START + index * stimuli.BIT + delay
        before = bits[index - 1] if index else 0
        if value == before:
            level[time >= at] = value
            continue
        ramp = rise if value else fall
        share = np.clip((time - at) / ramp, 0, 1)
        level = np.where(time >= at, before + (value - before) * share, level)
    out = np.where(level > threshold, high, low) if threshold is not None else low + (high - low) * level
    return time, out


def test_prbs7_is_maximal():
    bits = stimuli.prbs7()
    assert sum(bits) == 64 and len(bits) == 127
    assert stimuli.prbs7(254)[127:] == bits


def test_latency_recovered():
    bits = stimuli.preamble(8) + stimuli.prbs7(40)
    time, out = drawn(bits, delay=250e-12)
    assert measure.latency(time, out, bits, START) == pytest.approx(250e-12, abs=3e-12)


def test_bit_errors_counted():
    bits = stimuli.preamble(32) + stimuli.prbs7()
    time, out = drawn(bits, delay=300e-12)
    assert measure.bit_errors(time, out, bits, START, 32)[0] == 0
    wrong = list(bits)
    wrong[60] ^= 1
    assert measure.bit_errors(time, out, wrong, START, 32)[0] == 1


def test_inverted_output_makes_errors():
    bits = stimuli.preamble(32) + stimuli.prbs7()
    time, out = drawn(bits, delay=300e-12)
    assert measure.bit_errors(time, -out, bits, START, 32)[0] > 40


@pytest.mark.parametrize("share, duty", [(0.25, 54.6875), (0.75, 45.3125), (0.5, 50.0)])
def test_duty_from_a_shifted_threshold(share, duty):
    # High time is one bit plus the ramp times (1 - 2 share) on a linear ramp.
    bits = stimuli.preamble(64)
    time, out = drawn(bits, delay=200e-12, threshold=share)
    found = measure.duty_cycles(time, out, bits, START, 15)
    assert len(found) >= 23
    assert np.allclose(found, duty, atol=0.1)


def test_duty_misses_a_lost_edge():
    bits = stimuli.preamble(64)
    time, out = drawn(bits, delay=200e-12)
    late = time > START + 40 * stimuli.BIT
    out[late] = 0.3
    with pytest.raises(WaveError):
        measure.duty_cycles(time, out, bits, START, 15)


@pytest.mark.parametrize("rise, fall", [(100e-12, 150e-12), (150e-12, 100e-12)])
def test_edges_20_80(rise, fall):
    bits = stimuli.preamble(8) + stimuli.prbs7(60)
    time, out = drawn(bits, delay=200e-12, threshold=None, rise=rise, fall=fall)
    found = measure.edge_times(time, out, bits, START, 8)
    assert found == pytest.approx((0.6 * rise, 0.6 * fall), rel=0.03)


def test_levels():
    bits = stimuli.preamble(8) + stimuli.prbs7(60)
    time, out = drawn(bits, delay=200e-12, high=0.28, low=-0.21)
    assert measure.levels(time, out, bits, START, 8) == pytest.approx((0.28, -0.21), abs=1e-6)


def test_a_flat_output_is_not_received():
    bits = stimuli.preamble(64)
    time = np.arange(0, 80e-9, STEP)
    with pytest.raises(WaveError):
        measure.bit_errors(time, np.full_like(time, 0.2), bits, START, 15)


@pytest.mark.parametrize("order", [(1.31, 1.12), (1.12, 1.31)])
def test_vce_table_puts_the_largest_first(tmp_path, order):
    probes = tmp_path / "npn.csv"
    probes.write_text("# probes\ninstance,collector,emitter\nxdut.xa.xq1,xdut.c1,xdut.e1\nxdut.xb.xq2,vcc,xdut.e2\n")
    waves = {"xdut.c1": np.array([2.0, 2.4]), "xdut.e1": np.array([1.0, 2.4 - order[0]]),
             "vcc": np.array([2.5, 2.5]), "xdut.e2": np.array([2.5 - order[1], 1.5])}
    table = post.vce_table(waves, probes)
    assert table[0][1] == pytest.approx(max(order))
    assert table[0][0] == ("xdut.xa.xq1" if order[0] > order[1] else "xdut.xb.xq2")


LV_HEADER = "instance,drain,gate,source,bulk\n"


@pytest.mark.parametrize("order", [(1.25, 0.9), (0.9, 1.25)])
def test_lv_table_puts_the_largest_pair_first(tmp_path, order):
    probes = tmp_path / "lv.csv"
    probes.write_text(LV_HEADER + "xdut.xa.xm1,xdut.d1,xdut.g1,xdut.s1,xdut.s1\nxdut.xb.xm2,xdut.d2,xdut.g2,xdut.s2,xdut.s2\n")
    # xm1: the drain moves above its source by order[0] at one instant only; xm2: gate below source by order[1]
    waves = {"xdut.d1": np.array([0.5, 0.3 + order[0]]), "xdut.g1": np.array([0.6, 0.6]), "xdut.s1": np.array([0.2, 0.3]),
             "xdut.d2": np.array([1.0, 1.0]), "xdut.g2": np.array([1.5 - order[1], 1.4]), "xdut.s2": np.array([1.5, 1.5])}
    table = post.lv_table(waves, probes)
    assert table[0][1] == pytest.approx(max(order))
    first = ("xdut.xa.xm1", "drain-source") if order[0] > order[1] else ("xdut.xb.xm2", "gate-source")
    assert (table[0][0], table[0][2]) == first
    assert table[1][1] == pytest.approx(min(order))


def test_lv_table_leaves_out_pairs_of_logic_nets(tmp_path):
    probes = tmp_path / "lv.csv"
    probes.write_text(LV_HEADER + "xdut.xpol.xm14,pol,xdut.xpol.z,vdd_dig,vdd_dig\nxdut.xdac.xs01,xdut.xdac.cn,t0,xdut.xdac.s0,0\n")
    waves = {"pol": np.array([0.0, 1.32]), "xdut.xpol.z": np.array([1.32, 0.0]), "vdd_dig": np.array([1.32, 1.32]),
             "xdut.xdac.cn": np.array([0.8, 0.8]), "t0": np.array([0.0, 1.32]), "xdut.xdac.s0": np.array([0.35, 0.2])}
    table = dict((instance, (value, pair)) for instance, value, pair in post.lv_table(waves, probes))
    assert table["xdut.xpol.xm14"] == (0.0, "none")
    assert table["xdut.xdac.xs01"][0] == pytest.approx(1.12)
    assert table["xdut.xdac.xs01"][1] == "gate-source"


@pytest.mark.parametrize("text", ["instance,collector,emitter\nxdut.xm1,a,b\n", LV_HEADER, LV_HEADER + "xdut.xm1,a,b,c\n"])
def test_lv_table_refuses_a_garbled_probe_list(tmp_path, text):
    probes = tmp_path / "lv.csv"
    probes.write_text(text)
    with pytest.raises(WaveError):
        post.lv_table({"a": np.zeros(2), "b": np.zeros(2), "c": np.zeros(2)}, probes)


def test_lv_table_needs_every_node(tmp_path):
    probes = tmp_path / "lv.csv"
    probes.write_text(LV_HEADER + "xdut.xm1,xdut.d,xdut.g,xdut.s,0\n")
    with pytest.raises(WaveError):
        post.lv_table({"xdut.d": np.ones(3), "xdut.g": np.ones(3)}, probes)


def test_vce_table_needs_every_node(tmp_path):
    probes = tmp_path / "npn.csv"
    probes.write_text("instance,collector,emitter\nxdut.xq1,xdut.c1,xdut.e1\n")
    with pytest.raises(WaveError):
        post.vce_table({"xdut.c1": np.ones(3)}, probes)


def test_raw_file_missing_or_garbled(tmp_path):
    with pytest.raises(WaveError):
        read_raw(tmp_path / "none.raw")
    garbled = tmp_path / "bad.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + b"\0" * 40)
    with pytest.raises(WaveError):
        read_raw(garbled)


def test_a_stuck_output_counts_every_other_bit():
    bits = stimuli.preamble(64)
    time = np.arange(0, 80e-9, STEP)
    stuck = np.full_like(time, 0.2)
    assert measure.errors_at(time, stuck, bits, START, 0.0, 15) == 25
    assert measure.errors_at(time, -stuck, bits, START, 0.0, 15) == 24


def test_post_prints_errors_of_a_stuck_output(tmp_path, capsys, monkeypatch):
    sequence = stimuli.sequences()[0]
    time = np.arange(0, sequence.stop, 5e-12)
    names = ["time", "outp", "outn"]
    data = np.column_stack([time, np.full_like(time, 2.4), np.full_like(time, 2.1)])
    header = (f"Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: {time.size}\n"
              "Variables:\n" + "".join(f"\t{index}\tv({name})\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
    (tmp_path / "burst_duty.raw").write_bytes(header.encode() + data.astype("<f8").tobytes())
    monkeypatch.setattr(post, "vce_table", lambda waves: [("xdut.xq", 1.2)])
    monkeypatch.setattr(post, "lv_table", lambda waves: [("xdut.xm", 1.1, "drain-source")])
    post.burst_duty(tmp_path)
    printed = capsys.readouterr().out
    assert "bit_errors = 25\n" in printed and "duty_pct = nan" in printed
