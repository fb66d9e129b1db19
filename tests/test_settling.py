"""Known answers of the threshold settling time."""

import math

import numpy as np
import pytest

from burstla import settling
from burstla.wave import WaveError


def exponential(tau=1.2e-9, start=5e-9, initial=-0.6, step=1e-12, stop=30e-9):
    time = np.arange(0, stop, step)
    error = np.where(time < start, initial, initial * np.exp(-(time - start) / tau))
    return time, error


def test_exponential_settles_at_its_known_time():
    tau, initial = 1.2e-9, -0.6
    time, error = exponential(tau, initial=initial)
    expected = tau * math.log(abs(initial) / settling.BAND)
    assert settling.settle_time(time, error, 5e-9) == pytest.approx(expected, rel=0.01)


def test_coarse_samples_are_interpolated():
    tau = 0.4e-9
    time, error = exponential(tau, initial=0.6, step=50e-12)
    expected = tau * math.log(0.6 / settling.BAND)
    assert settling.settle_time(time, error, 5e-9) == pytest.approx(expected, rel=0.01)


def test_a_late_excursion_counts():
    time, error = exponential()
    error = error.copy()
    error[(time > 12e-9) & (time < 12.5e-9)] = 0.2
    assert settling.settle_time(time, error, 5e-9) == pytest.approx(12.5e-9 - 5e-9, abs=2e-12)


def test_error_from_the_held_difference():
    amplitude = 0.6
    assert settling.threshold_error(11 * amplitude / 18, amplitude) == pytest.approx(0)
    assert settling.threshold_error(11 * amplitude / 18 + 0.06, amplitude) == pytest.approx(0.1)
    assert settling.threshold_error(11 * amplitude / 18 - 0.06, amplitude) == pytest.approx(-0.1)


def test_a_signal_that_never_settles_fails():
    time = np.linspace(0, 20e-9, 2001)
    error = 0.3 * np.cos(2 * np.pi * time / 1.6e-9)
    with pytest.raises(settling.SettleError, match="end of the record"):
        settling.settle_time(time, error, 1e-9)


def test_a_signal_already_inside_fails():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(settling.SettleError, match="starts inside"):
        settling.settle_time(time, np.full_like(time, 0.01), 1e-9)


@pytest.mark.parametrize("change", ["short", "nan", "backwards", "late_start"])
def test_garbled_input_fails(change):
    time, error = exponential()
    start = 5e-9
    if change == "short":
        error = error[:-1]
    elif change == "nan":
        error = error.copy()
        error[100] = np.nan
    elif change == "backwards":
        time = time[::-1]
    else:
        start = 40e-9
    with pytest.raises(settling.SettleError):
        settling.settle_time(time, error, start)


def test_missing_hold_fails():
    time, error = exponential()
    with pytest.raises(WaveError, match="hold_n"):
        settling.from_waves(time, {"hold_p": error}, 0.01, 5e-9)


def test_worst_difference_in_both_orders():
    small, large = (1.0e-9, 1.05e-9), (2.0e-9, 1.6e-9)
    assert settling.worst_difference({"10mv": small, "600mv": large}) == ("600mv", pytest.approx(0.25))
    assert settling.worst_difference({"600mv": large, "10mv": small}) == ("600mv", pytest.approx(0.25))
    assert settling.worst_difference({"a": (0.5e-9, 1e-9), "b": (1.2e-9, 1e-9)}) == ("a", pytest.approx(0.5))
    assert settling.worst_difference({"b": (1.2e-9, 1e-9), "a": (0.5e-9, 1e-9)}) == ("a", pytest.approx(0.5))


def test_no_times_or_a_zero_time_fails():
    with pytest.raises(settling.SettleError):
        settling.worst_difference({})
    with pytest.raises(settling.SettleError):
        settling.relative_difference(1e-9, 0.0)
