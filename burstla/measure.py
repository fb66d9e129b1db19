"""Measurements of the limiter's differential output against the bits that were sent."""

import numpy as np

from .stimuli import BIT, EDGE
from .wave import WaveError, crossings


def input_edges(bits, start, bit=BIT, edge=EDGE):
    """(time, direction) of the middle of each input transition inside a burst that starts at `start`."""
    bits = list(bits)
    return [(start + index * bit + edge / 2, 1 if bits[index] else -1)
            for index in range(1, len(bits)) if bits[index] != bits[index - 1]]


def latency(time, out, bits, start, first=0, bit=BIT):
    """Median delay from input transitions (from bit index `first`) to the output's zero crossings."""
    rising, falling = crossings(time, out, 0.0, 1), crossings(time, out, 0.0, -1)
    delays = []
    for at, direction in input_edges(bits, start, bit):
        if at < start + first * bit:
            continue
        later = (rising if direction > 0 else falling)
        later = later[(later > at) & (later < at + 2 * bit)]
        if later.size:
            delays.append(later[0] - at)
    if len(delays) < 4:
        raise WaveError(f"only {len(delays)} output edges follow the input's; the output does not switch with the data")
    return float(np.median(delays))


def decisions(time, out, start, count, delay, first=0, bit=BIT):
    """Output sampled at the middle of each bit from index `first`, shifted by the measured latency."""
    centres = start + (np.arange(first, count) + 0.5) * bit + delay
    if centres[-1] > time[-1] or centres[0] < time[0]:
        raise WaveError("the waveform ends before the last bit is decided")
    return np.interp(centres, time, out)


def errors_at(time, out, bits, start, delay, first=0, bit=BIT):
    """Wrong decisions from bit index `first` when the output is sampled with this latency."""
    sampled = decisions(time, out, start, len(bits), delay, first, bit)
    return int(np.sum((sampled > 0) != (np.asarray(bits[first:]) > 0)))


def bit_errors(time, out, bits, start, first=0, bit=BIT):
    """(errors, latency) from bit index `first` to the end of the burst."""
    delay = latency(time, out, bits, start, first, bit)
    return errors_at(time, out, bits, start, delay, first, bit), delay


def duty_cycles(time, out, bits, start, first, bit=BIT):
    """High time over period, in %, for each period of a 1010 pattern from the falling edge that ends bit `first - 1`.

    Each period runs from a falling crossing to the next, so every bit from index `first` lies in one.
    """
    bits = list(bits)
    if any(bits[index] == bits[index + 1] for index in range(first - 1, len(bits) - 1)):
        raise ValueError("duty cycle is measured on an alternating pattern")
    delay = latency(time, out, bits, start, first, bit)
    begin = start + first * bit + delay - bit / 2
    end = start + len(bits) * bit + delay
    rising = crossings(time, out, 0.0, 1)
    falling = crossings(time, out, 0.0, -1)
    falling = falling[(falling > begin) & (falling < end)]
    rising = rising[(rising > begin) & (rising < end)]
    found = []
    for left, right in zip(falling[:-1], falling[1:]):
        inside = rising[(rising > left) & (rising < right)]
        if inside.size != 1:
            raise WaveError(f"{inside.size} rising crossings between falling ones at {left * 1e9:.3f} and {right * 1e9:.3f} ns")
        found.append(100 * (right - inside[0]) / (right - left))
    expected = (len(bits) - first) // 2 - 1
    if len(found) < expected:
        raise WaveError(f"{len(found)} whole periods where {expected} were sent: the output misses edges")
    return found


def levels(time, out, bits, start, first=0, bit=BIT, delay=None):
    """Settled (high, low) levels: the medians at the bit centres of ones and of zeros."""
    if delay is None:
        delay = latency(time, out, bits, start, first, bit)
    sampled = decisions(time, out, start, len(bits), delay, first, bit)
    ones = np.asarray(bits[first:]) > 0
    if ones.all() or not ones.any():
        raise ValueError("levels need both ones and zeros")
    return float(np.median(sampled[ones])), float(np.median(sampled[~ones]))


def edge_times(time, out, bits, start, first=0, bit=BIT):
    """(rise, fall): the slowest 20-80% times over transitions between runs of two or more equal bits."""
    delay = latency(time, out, bits, start, first, bit)
    high, low = levels(time, out, bits, start, first, bit, delay)
    swing = high - low
    if swing <= 0:
        raise WaveError("the output's ones are not above its zeros")
    slowest = {1: [], -1: []}
    for index in range(max(first, 2), len(bits) - 1):
        if bits[index - 2] == bits[index - 1] != bits[index] == bits[index + 1]:
            direction = 1 if bits[index] else -1
            left = start + (index - 1) * bit + delay
            right = left + 2 * bit
            window = (time >= left) & (time <= right)
            lower = crossings(time[window], out[window], low + 0.2 * swing, direction)
            upper = crossings(time[window], out[window], low + 0.8 * swing, direction)
            if lower.size != 1 or upper.size != 1:
                raise WaveError(f"the edge into bit {index} crosses 20% or 80% more or less than once")
            slowest[direction].append(abs(upper[0] - lower[0]))
    if not slowest[1] or not slowest[-1]:
        raise ValueError("no settled rising or falling edge in the pattern")
    return max(slowest[1]), max(slowest[-1])
