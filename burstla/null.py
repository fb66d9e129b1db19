"""Input-referred offset from the output duty cycle under a small sine (the trim null)."""

import math

import numpy as np

from burstla import wave


class NullError(ValueError):
    """A null measurement that cannot be made from the waveform given."""


def offset_from_duty(duty, amplitude):
    """Offset that a sine of this amplitude needs to give this duty cycle: a sin(pi (D - 1/2))."""
    if not 0.0 <= duty <= 1.0:
        raise NullError(f"duty cycle {duty} is not between 0 and 1")
    return amplitude * math.sin(math.pi * (duty - 0.5))


def duty_cycle(time, values, start, stop, cycles):
    """Share of [start, stop] for which values are above zero, from interpolated zero crossings.

    The output must cross zero at least cycles - 1 times each way in the window; an output that
    sticks high or low means the offset is larger than the sine, and no duty cycle is read.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise NullError("time and values must be one-dimensional arrays of the same length")
    if not np.all(np.isfinite(values)):
        raise NullError("the waveform has values that are not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise NullError(f"window {start:.4g} to {stop:.4g} s is not inside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")

    rising = [t for t in wave.crossings(time, values, 0.0, 1) if start < t < stop]
    falling = [t for t in wave.crossings(time, values, 0.0, -1) if start < t < stop]
    if min(len(rising), len(falling)) < cycles - 1:
        raise NullError(f"{len(rising)} rising and {len(falling)} falling crossings in {cycles} periods: "
                        "the output does not follow the sine, so the offset exceeds the amplitude")

    high = np.interp(start, time, values) > 0
    last, total = start, 0.0
    for moment, edge in sorted([(t, 1) for t in rising] + [(t, -1) for t in falling]):
        if high:
            total += moment - last
        high, last = edge > 0, moment
    if high:
        total += stop - last
    return total / (stop - start)


def null_offset(time, values, amplitude, frequency, start, periods=10):
    """Input-referred offset from `periods` whole periods of the differential output from `start`."""
    if amplitude <= 0 or frequency <= 0 or periods < 1:
        raise NullError("amplitude, frequency and periods must be positive")
    stop = start + periods / frequency
    return offset_from_duty(duty_cycle(time, values, start, stop, periods), amplitude)


def read_null(path, amplitude, frequency, start, periods=10, positive="v(outp)", negative="v(outn)"):
    """null_offset of v(positive) - v(negative) in a wrdata file."""
    time, columns = wave.read(path)
    missing = [name for name in (positive, negative) if name not in columns]
    if missing:
        raise NullError(f"{path}: no column {', '.join(missing)} (found {', '.join(columns)})")
    return null_offset(time, columns[positive] - columns[negative], amplitude, frequency, start, periods)
