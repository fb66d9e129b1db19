"""Known answers of the model records' readings."""

import numpy as np
import pytest

from burstla import model_records as records
from burstla import stimuli


def ideal_run(amplitudes, first_start, delay, flip=None, held_error=0.0):
    """Output and held difference of a perfect receiver, with one bit of one burst flipped if asked."""
    bits = records.burst_bits()
    time = np.arange(0, first_start + len(amplitudes) * records.burst_period(), 10e-12)
    output = np.zeros_like(time)
    held = np.zeros_like(time)
    for index, amplitude in enumerate(amplitudes):
        start = first_start + index * records.burst_period()
        for position, value in enumerate(bits):
            if flip == (index, position):
                value = 1 - value
            inside = (time >= start + position * stimuli.BIT + delay) & (time < start + (position + 1) * stimuli.BIT + delay)
            output[inside] = 0.25 if value else -0.25
        burst = (time >= start) & (time < start + len(bits) * stimuli.BIT)
        held[burst] = (11 / 18 + held_error) * amplitude
    return time, output, held


def test_clean_bursts_read_no_errors():
    amplitudes = [0.01, 0.6, 0.05]
    time, output, held = ideal_run(amplitudes, 7e-9, 0.13e-9)
    found = records.burst_errors(time, output, held, amplitudes, 7e-9, 0.13e-9)
    assert [errors for errors, _ in found] == [0, 0, 0]
    assert all(abs(threshold) < 1e-9 for _, threshold in found)


def test_one_flipped_bit_after_bit_16_counts_once():
    amplitudes = [0.01, 0.6, 0.05]
    time, output, held = ideal_run(amplitudes, 7e-9, 0.13e-9, flip=(1, 40))
    found = records.burst_errors(time, output, held, amplitudes, 7e-9, 0.13e-9)
    assert [errors for errors, _ in found] == [0, 1, 0]


def test_a_flip_before_bit_16_is_not_counted():
    amplitudes = [0.01, 0.6]
    time, output, held = ideal_run(amplitudes, 7e-9, 0.13e-9, flip=(0, 10))
    assert [errors for errors, _ in records.burst_errors(time, output, held, amplitudes, 7e-9, 0.13e-9)] == [0, 0]


def test_inverted_output_errs_on_every_bit():
    amplitudes = [0.02]
    time, output, held = ideal_run(amplitudes, 7e-9, 0.13e-9)
    found = records.burst_errors(time, -output, held, amplitudes, 7e-9, 0.13e-9)
    assert found[0][0] == len(records.burst_bits()) - records.FIRST_DATA_BIT


def test_threshold_error_sign_and_size():
    amplitudes = [0.02, 0.3]
    time, output, held = ideal_run(amplitudes, 7e-9, 0.13e-9, held_error=-0.1)
    found = records.burst_errors(time, output, held, amplitudes, 7e-9, 0.13e-9)
    assert [round(threshold, 6) for _, threshold in found] == [-0.1, -0.1]


def test_a_short_run_fails():
    amplitudes = [0.02, 0.3]
    time, output, held = ideal_run(amplitudes, 7e-9, 0.13e-9)
    keep = time < 7e-9 + 1.5 * records.burst_period()
    with pytest.raises(records.RecordError):
        records.burst_errors(time[keep], output[keep], held[keep], amplitudes, 7e-9, 0.13e-9)


def test_amplitudes_are_fixed_and_in_range():
    first, second = records.burst_amplitudes(1000), records.burst_amplitudes(1000)
    assert np.array_equal(first, second)
    assert first.min() >= 0.010 and first.max() <= 0.600
    assert np.median(first) == pytest.approx(np.sqrt(0.010 * 0.600), rel=0.15)


def test_pwl_follows_the_steps():
    steps = stimuli.pattern_steps([1, 0, 1], 10e-9)
    points = records.pwl_points(steps, stimuli.EDGE)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    level = dict(points)
    centre = steps[0][0]
    before = max(time for time in times if time < centre)
    after = min(time for time in times if time > centre)
    assert level[before] == pytest.approx(0)
    assert level[after] == pytest.approx(stimuli.ONE)
    assert (after - before) * 0.8 == pytest.approx(stimuli.EDGE)


def test_missing_fit_fails(tmp_path):
    with pytest.raises(records.RecordError, match="did not run"):
        records.fitted_cards(tmp_path)


def test_card_values():
    card = ".model atc_model burst_la vbe_1u=0.63 f_pole=2.5e+09"
    assert records.card_value(card, "f_pole") == pytest.approx(2.5e9)
    with pytest.raises(records.RecordError):
        records.card_value(card, "gain")
