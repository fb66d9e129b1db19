"""Plots of a burst_duty run: the quiet burst after the loud one, at the input and the output."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import stimuli  # noqa: E402
from .wave import read_raw  # noqa: E402


def burst_duty(raw, out, title):
    time, waves = read_raw(raw)
    sequence = stimuli.sequences()[0]
    figure, axes = plt.subplots(3, 1, figsize=(8, 6.5), sharex=True, dpi=80)
    ns = time * 1e9
    axes[0].plot(ns, 1e3 * (waves["inp"] - waves["inn"]), lw=0.6)
    axes[0].set_ylabel("input (mV)")
    axes[1].plot(ns, 1e3 * (waves["xdut.lap"] - waves["xdut.lan"]), lw=0.6)
    axes[1].set_ylabel("lap - lan (mV)")
    axes[1].set_ylim(-40, 40)
    axes[2].plot(ns, 1e3 * (waves["outp"] - waves["outn"]), lw=0.6)
    axes[2].set_ylabel("output (mV)")
    axes[2].set_xlabel("time (ns)")
    for axis in axes:
        axis.axvline(sequence.second_start * 1e9, color="grey", lw=0.5)
        axis.axvline((sequence.second_start + 15 * stimuli.BIT) * 1e9, color="red", lw=0.5)
        axis.grid(alpha=0.3)
    axes[0].set_title(title, fontsize=10)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    return out


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m burstla.plot RAW PNG TITLE")
    print(burst_duty(sys.argv[1], sys.argv[2], sys.argv[3]))
