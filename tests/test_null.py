"""Known-answer tests of the trim null on a limiting tanh chain."""

import numpy as np
import pytest

from burstla import null, wave

AMPLITUDE = 2e-3
FREQUENCY = 625e6
LSB = 1.5e-3


def chain(offset, gain=300.0, limit=0.4, bandwidth=5e9, periods=14, step=0.5e-12):
    """Time and differential output of a limiting chain with an input-referred offset, driven by the null sine."""
    time = np.arange(0.0, periods / FREQUENCY, step)
    stage = limit * np.tanh(gain * (AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time) + offset) / limit)
    alpha = step / (step + 1 / (2 * np.pi * bandwidth))
    output = np.empty_like(stage)
    output[0] = stage[0]
    for index in range(1, stage.size):
        output[index] = output[index - 1] + alpha * (stage[index] - output[index - 1])
    return time, output


def measure(offset, **options):
    time, output = chain(offset, **options)
    return null.null_offset(time, output, AMPLITUDE, FREQUENCY, start=3 / FREQUENCY, periods=10)


def write_wave(path, time, outp, outn):
    rows = "\n".join(f"{t:.6e} {p:.6e} {n:.6e}" for t, p, n in zip(time, outp, outn))
    path.write_text("time v(outp) v(outn)\n" + rows + "\n")


@pytest.mark.parametrize("offset", [0.3e-3, -0.3e-3, 0.9e-3, -0.9e-3])
def test_recovers_offset(offset):
    assert measure(offset) == pytest.approx(offset, rel=0.03)


@pytest.mark.parametrize("residual", [0.3e-3, -0.45e-3])
def test_one_code_step_moves_one_lsb(residual):
    final = measure(residual)
    above = measure(residual + LSB)
    below = measure(residual - LSB)
    assert above - final == pytest.approx(LSB, rel=0.05)
    assert final - below == pytest.approx(LSB, rel=0.05)


def test_offset_from_duty_known_points():
    assert null.offset_from_duty(0.5, AMPLITUDE) == pytest.approx(0.0, abs=1e-12)
    assert null.offset_from_duty(1.0, AMPLITUDE) == pytest.approx(AMPLITUDE)
    assert null.offset_from_duty(0.0, AMPLITUDE) == pytest.approx(-AMPLITUDE)
    assert null.offset_from_duty(2 / 3, AMPLITUDE) == pytest.approx(AMPLITUDE / 2)
    with pytest.raises(null.NullError):
        null.offset_from_duty(1.2, AMPLITUDE)


def test_duty_cycle_of_square_wave():
    time = np.linspace(0.0, 10e-9, 100001)
    square = np.where((time % 1e-9) < 0.3e-9, 1.0, -1.0)
    assert null.duty_cycle(time, square, 0.05e-9, 9.05e-9, 9) == pytest.approx(0.3, abs=1e-3)
    assert null.duty_cycle(time, -square, 0.05e-9, 9.05e-9, 9) == pytest.approx(0.7, abs=1e-3)


def test_reads_wrdata_file(tmp_path):
    time, output = chain(0.6e-3)
    path = tmp_path / "null.txt"
    write_wave(path, time, 1.9 + output / 2, 1.9 - output / 2)
    offset = null.read_null(path, AMPLITUDE, FREQUENCY, start=3 / FREQUENCY)
    assert offset == pytest.approx(0.6e-3, rel=0.03)


def test_offset_beyond_amplitude_fails():
    time, output = chain(3e-3)
    with pytest.raises(null.NullError, match="exceeds the amplitude"):
        null.null_offset(time, output, AMPLITUDE, FREQUENCY, start=3 / FREQUENCY)


def test_window_outside_waveform_fails():
    time, output = chain(0.3e-3, periods=8)
    with pytest.raises(null.NullError, match="not inside"):
        null.null_offset(time, output, AMPLITUDE, FREQUENCY, start=3 / FREQUENCY)


def test_missing_file_fails(tmp_path):
    with pytest.raises(wave.WaveError):
        null.read_null(tmp_path / "absent.txt", AMPLITUDE, FREQUENCY, start=0.0)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(outp) v(outn)\n0 1.9 1.9\n1e-9 oops 1.9\n")
    with pytest.raises(wave.WaveError):
        null.read_null(path, AMPLITUDE, FREQUENCY, start=0.0)


def test_missing_column_fails(tmp_path):
    time, output = chain(0.3e-3)
    path = tmp_path / "other.txt"
    path.write_text("time v(o2p)\n" + "\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(time, output)) + "\n")
    with pytest.raises(null.NullError, match="no column"):
        null.read_null(path, AMPLITUDE, FREQUENCY, start=3 / FREQUENCY)
