"""Tests of the DAC step bench's deck and reader, on a limiting chain whose offset steps by one code."""

import numpy as np
import pytest

from burstla import dac_step, null, trim_bench, wave

AMPLITUDE = trim_bench.SINE_AMPLITUDE
FREQUENCY = trim_bench.SINE_FREQUENCY


def chain_file(path, low, high, gain=300.0, limit=0.4, bandwidth=5e9, step=1e-12):
    """wrdata file of a limiting chain under the null sine, input offset `low` before the code step and `high` after."""
    _, moment, _, stop = dac_step.timing()
    time = np.arange(0.0, stop, step)
    offset = np.where(time < moment, low, high)
    sine = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * (time - dac_step.SINE_START)) * (time > dac_step.SINE_START)
    stage = limit * np.tanh(gain * (sine + offset) / limit)
    alpha = step / (step + 1 / (2 * np.pi * bandwidth))
    output = np.empty_like(stage)
    output[0] = stage[0]
    for index in range(1, stage.size):
        output[index] = output[index - 1] + alpha * (stage[index] - output[index - 1])
    rows = "\n".join(f"{t:.6e} {1.9 + v / 2:.6e} {1.9 - v / 2:.6e}" for t, v in zip(time, output))
    path.write_text("time v(outp) v(outn)\n" + rows + "\n")
    return path


def test_timing_holds_both_windows_and_the_settling():
    first, step, second, stop = dac_step.timing()
    period = 1 / FREQUENCY
    assert first == pytest.approx(dac_step.SINE_START + 2 * period)
    assert step == pytest.approx(first + 10 * period)
    assert second - step >= 30e-9
    assert second + 10 * period < stop


def test_deck_holds_thalf_and_steps_bit_zero():
    deck = dac_step.deck("HEADER.spice", "CELLS.spice", 1.08)
    lines = deck.split("\n")
    assert lines.index(".include HEADER.spice") < lines.index(".include CELLS.spice")
    assert sum(line.startswith(".include") for line in lines) == 2
    assert "vthalf thalfs 0 1.08" in lines and "vt4 t4s 0 1.08" in lines
    assert "vt3 t3s 0 0" in lines and "vt1 t1s 0 0" in lines
    _, step, _, _ = dac_step.timing()
    assert f"vt0 t0s 0 pwl(0 0 {step:.4g} 0 {step + 100e-12:.4g} 1.08)" in lines
    assert "bsig diff 0 v = 0.002 * v(unit)" in lines
    assert "d_cosim" not in deck
    assert "xdut inp inn outp outn rst ibias t4 t3 t2 t1 t0 thalf pol vcc vdd_dig 0 burst_la" in lines


@pytest.mark.parametrize("low, high", [(-0.75e-3, 0.75e-3), (-0.2e-3, 1.3e-3), (0.6e-3, -0.9e-3)])
def test_step_offsets_recovers_both_codes(tmp_path, low, high):
    path = chain_file(tmp_path / "dac_step.txt", low, high)
    found_low, found_high = dac_step.step_offsets(path)
    assert found_low == pytest.approx(low, abs=0.03e-3)
    assert found_high == pytest.approx(high, abs=0.03e-3)


def test_step_beyond_the_sine_fails(tmp_path):
    path = chain_file(tmp_path / "dac_step.txt", -0.5e-3, 2.5e-3)
    with pytest.raises(null.NullError):
        dac_step.step_offsets(path)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(wave.WaveError):
        dac_step.step_offsets(tmp_path / "none.txt")
    garbled = tmp_path / "dac_step.txt"
    garbled.write_text("time v(outp) v(outn)\n0 1.9\n1e-9 1.9 oops\n")
    with pytest.raises(wave.WaveError):
        dac_step.step_offsets(garbled)
