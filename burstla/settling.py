"""Threshold settling time, from the held difference v(hold_p) - v(hold_n), for the model and the transistors alike."""

import numpy as np

from .wave import WaveError

BAND = 0.15
EXTINCTION_OFFSET = 11 / 18


class SettleError(ValueError):
    """The threshold error cannot be read, or it never stays inside the band."""


def threshold_error(held, amplitude):
    """The held difference against the burst's true offset, 11X/18, as a fraction of the swing X."""
    if not amplitude > 0:
        raise SettleError(f"amplitude {amplitude} V")
    return (np.asarray(held) - EXTINCTION_OFFSET * amplitude) / amplitude


def settle_time(time, error, start, band=BAND):
    """Time after start at which |error| enters the band and stays inside it to the end of the record.

    The entry is interpolated linearly between the last sample outside the band and the next one.
    An error still outside at the record's end, or one that never leaves the band after start (so
    the entry cannot be told from the record), raises SettleError.
    """
    time, error = np.asarray(time, dtype=float), np.asarray(error, dtype=float)
    if time.shape != error.shape or time.size < 2:
        raise SettleError("time and error differ in length, or hold fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(error))):
        raise SettleError("values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise SettleError("time does not increase")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise SettleError(f"the record ends at {time[-1] * 1e9:.3f} ns, before {start * 1e9:.3f} ns")
    times, values = time[after], np.abs(error[after])
    outside = np.nonzero(values > band)[0]
    if not len(outside):
        raise SettleError("the error starts inside the band, so its entry cannot be read")
    last = outside[-1]
    if last == len(values) - 1:
        raise SettleError(f"the error is still {100 * values[-1]:.1f}% at the end of the record")
    t0, t1, v0, v1 = times[last], times[last + 1], values[last], values[last + 1]
    return float(t0 + (band - v0) * (t1 - t0) / (v1 - v0) - start)


def relative_difference(model, transistors):
    """|model - transistors| / transistors."""
    if not transistors > 0 or not model > 0:
        raise SettleError(f"settling times of {model} and {transistors} s")
    return abs(model - transistors) / transistors


def worst_difference(pairs):
    """The largest relative difference over {name: (model, transistors)}, with its name."""
    if not pairs:
        raise SettleError("no settling times to compare")
    name = max(pairs, key=lambda key: relative_difference(*pairs[key]))
    return name, relative_difference(*pairs[name])


def from_waves(time, waves, amplitude, start, names=("hold_p", "hold_n")):
    """Settling time of a run whose waves hold the two holds under names."""
    missing = [name for name in names if name not in waves]
    if missing:
        raise WaveError(f"the record lacks {', '.join(missing)}")
    held = waves[names[0]] - waves[names[1]]
    return settle_time(time, threshold_error(held, amplitude), start)
