"""Threshold acquisition figures of the atc_settle bench, read from the run folder."""

import os
import sys
from pathlib import Path

import numpy as np

from . import settling
from .stimuli import BIT, FIRST, GUARD, sequences
from .wave import WaveError, read

SECOND_START = next(one.second_start for one in sequences() if one.name == "atc_settle")
WAVES = "atc_settle.dat"
NEEDED = ("v(inp)", "v(inn)", "v(lap)", "v(lan)", "v(lsp)", "v(lsn)", "hold_p", "hold_n", "pk_ma")
FOLLOWERS = ("v(tp)", "v(inp)", "hold_p", "hold_n", "vce_ch_p", "vce_ch_n", "vbc_ch_p", "vbc_ch_n")
LOUD = 0.1


def bit_levels(time, values, start, first, count):
    """Mean of values over the central half of each bit, for bits first .. first + count - 1."""
    levels = []
    for index in range(first, first + count):
        begin = start + (index + 0.25) * BIT
        window = (time >= begin) & (time <= begin + 0.5 * BIT)
        if not np.any(window):
            raise WaveError(f"no samples in bit {index} of the burst at {start * 1e9:.2f} ns")
        levels.append(float(np.mean(values[window])))
    return np.array(levels)


def period_bits(offset):
    """Index of the bit that begins `offset` after the burst's first bit."""
    first = round(offset / BIT)
    if first < 0 or abs(first * BIT - offset) > 0.01 * BIT:
        raise ValueError(f"{offset * 1e9:.3f} ns is not a bit boundary after the first bit")
    return first


def limiter_errors(time, waves, start, offset, amplitude):
    """Signed threshold errors (fraction of the swing) seen at lap/lan for the two bit pairs of one period.

    The preamble's even bits are ones, so a period that starts on an odd bit starts with a zero. For each adjacent one/zero pair we take the midpoint m of
    u = v(lap) - v(lan) over the two bits. sub_net halves the level-shifted input, so a threshold
    d_thr at the input gives u = g (d - d_thr) / 2, with g the lvl_shift gain measured in the same
    bits as the ratio of the v(lsp) - v(lsn) swing to the v(inp) - v(inn) swing. The threshold is
    then d_thr = d_mid - 2 m / g, where d_mid is the midpoint of the input's own levels, and the
    error is d_thr against the burst's true offset 11X/18, over the amplitude X.
    """
    first = period_bits(offset)
    u = bit_levels(time, waves["v(lap)"] - waves["v(lan)"], start, first, 3)
    shifted = bit_levels(time, waves["v(lsp)"] - waves["v(lsn)"], start, first, 3)
    data = bit_levels(time, waves["v(inp)"] - waves["v(inn)"], start, first, 3)
    errors = []
    for pair in ((0, 1), (1, 2)):
        one, zero = pair if (first + pair[0]) % 2 == 0 else pair[::-1]
        swing = data[one] - data[zero]
        if swing <= 0.5 * amplitude:
            raise WaveError(f"the input swings {swing * 1e3:.2f} mV at {offset * 1e9:.1f} ns, not near {amplitude * 1e3:.1f} mV")
        gain = (shifted[one] - shifted[zero]) / swing
        if gain <= 0:
            raise WaveError(f"lvl_shift gain {gain:.3f} at {offset * 1e9:.1f} ns")
        threshold = (data[one] + data[zero]) / 2 - (u[one] + u[zero]) / gain
        errors.append((threshold - 11 * amplitude / 18) / amplitude)
    return errors


def hold_errors(time, waves, start, offset, amplitude):
    """Signed errors (fraction of the swing) of v(hold_p) - v(hold_n) over one preamble period."""
    begin = start + period_bits(offset) * BIT
    window = (time >= begin) & (time <= begin + 2 * BIT)
    if not np.any(window):
        raise WaveError(f"no samples in the period at {offset * 1e9:.1f} ns")
    held = waves["hold_p"][window] - waves["hold_n"][window]
    return list((held - 11 * amplitude / 18) / amplitude)


def worst(errors):
    """The error of largest magnitude, with its sign."""
    return max(errors, key=abs)


def measure(time, waves, amplitude, start=SECOND_START):
    missing = [name for name in NEEDED if name not in waves]
    if missing:
        raise WaveError(f"{WAVES} lacks {', '.join(missing)}")
    if not amplitude > 0:
        raise ValueError(f"amplitude {amplitude} V")
    if time[-1] < start + 13 * BIT:
        raise WaveError(f"the run stops at {time[-1] * 1e9:.2f} ns, before the period at 8 ns ends")
    after = time > 1e-9
    return {
        "thr_err_pct": 100 * worst(limiter_errors(time, waves, start, 8e-9, amplitude)),
        "thr_err_hold_pct": 100 * worst(hold_errors(time, waves, start, 8e-9, amplitude)),
        "thr_err_4ns_pct": 100 * worst(limiter_errors(time, waves, start, 4e-9, amplitude)),
        "pk_least_ma": float(np.min(waves["pk_ma"][after])),
    }


def window(time, values, begin, end):
    inside = (time >= begin) & (time <= end)
    if not np.any(inside):
        raise WaveError(f"no samples from {begin * 1e9:.2f} to {end * 1e9:.2f} ns")
    return values[inside]


def overshoot(time, hold, start, end=None):
    """How far a hold rose above the peak level of the last preamble period before end, in volts (never below zero)."""
    end = time[-1] if end is None else end
    late = window(time, hold, end - 2 * BIT, end)
    return float(np.max(window(time, hold, start, end)) - np.max(late))


def sag(time, source, node, start):
    """Extra drop across the 50 ohm source over the central half of the bit at start, against the dark before it."""
    drop = source - node
    dark = np.mean(window(time, drop, start - 1.5e-9, start - 0.5e-9))
    return float(np.mean(window(time, drop, start + 0.25 * BIT, start + 0.75 * BIT)) - dark)


def followers(time, waves, amplitude, start=SECOND_START):
    """Settling, overshoot and the charging followers' junctions through the guard before the burst at start."""
    missing = [name for name in FOLLOWERS if name not in waves]
    if missing:
        raise WaveError(f"{WAVES} lacks {', '.join(missing)}")
    held = waves["hold_p"] - waves["hold_n"]
    try:
        settle_s = settling.settle_time(time, settling.threshold_error(held, amplitude), start)
    except settling.SettleError as error:
        raise WaveError(f"settling time: {error}") from None
    dark = (start - GUARD, start)
    loud = start if amplitude >= LOUD else FIRST
    return {
        "settle_ns": 1e9 * settle_s,
        "overshoot_mv": 1e3 * max(overshoot(time, waves[name], start) for name in ("hold_p", "hold_n")),
        "vbc_fwd_v": float(max(np.max(window(time, waves[name], *dark)) for name in ("vbc_ch_p", "vbc_ch_n"))),
        "vce_ch_min_v": float(min(np.min(window(time, waves[name], 1e-9, time[-1])) for name in ("vce_ch_p", "vce_ch_n"))),
        "sag_mv": 1e3 * sag(time, waves["v(tp)"], waves["v(inp)"], loud),
    }


def report(folder, amplitude):
    time, waves = read(Path(folder) / WAVES)
    figures = measure(time, waves, amplitude)
    acquired = followers(time, waves, amplitude)
    print("signed errors, percent of the swing")
    for name in ("thr_err_pct", "thr_err_hold_pct", "thr_err_4ns_pct"):
        print(f"  {name:<18s} {figures[name]:+.3f}")
    print("lap/lan error by preamble period (ns after the first bit, percent)")
    last = int((time[-1] - SECOND_START) / BIT) - 3
    for first in range(2, last):
        error = worst(limiter_errors(time, waves, SECOND_START, first * BIT, amplitude))
        print(f"  {first * BIT * 1e9:5.1f} {100 * error:+8.3f}")
    for name, value in figures.items():
        if name == "pk_least_ma":
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {abs(value):.3f}")
    for name, value in acquired.items():
        print(f"{name} = {value:.4f}")
    return {**figures, **acquired}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    setting = os.environ.get("SIGNOFF_VPP")
    if setting is None:
        sys.exit("SIGNOFF_VPP is not set: the burst amplitude is needed")
    try:
        report(folder, float(setting))
    except (WaveError, ValueError) as error:
        sys.exit(f"atc_settle: {error}")


if __name__ == "__main__":
    main()
