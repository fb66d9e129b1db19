"""The datasheet's curves, drawn from a sign-off run's folders and the model records' tables."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import settling  # noqa: E402
from .settle import SECOND_START  # noqa: E402
from .wave import WaveError, read  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
LSB_MV = 1.5


class PlotError(RuntimeError):
    """A run folder or table lacks what a plot needs."""


def save(figure, out):
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)
    return out


def threshold_trace(path, amplitude, names):
    time, waves = read(path)
    held = waves[names[0]] - waves[names[1]]
    after = time >= SECOND_START - 1e-9
    return (time[after] - SECOND_START) * 1e9, 100 * settling.threshold_error(held[after], amplitude)


def settling_plot(bench, out, corner="tt"):
    """Threshold error against time at 10 and 600 mVpp, model and extracted core, from a model bench folder."""
    folder = Path(bench) / corner
    figure, axes = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True, dpi=80)
    for axis, amplitude in zip(axes, (0.010, 0.600)):
        tag = f"{amplitude * 1e3:g}mv"
        for label, path, names, style in (
                ("extracted core", folder / f"transistors_{tag}" / "atc_settle.dat", ("hold_p", "hold_n"), "-"),
                ("model", folder / f"model_{tag}" / "model_settle.dat", ("v(hold_p)", "v(hold_n)"), "--")):
            try:
                ns, error = threshold_trace(path, amplitude, names)
            except (WaveError, KeyError) as problem:
                raise PlotError(f"{path}: {problem}") from None
            axis.plot(ns, error, style, lw=0.9, label=label)
        axis.axhspan(-100 * settling.BAND, 100 * settling.BAND, color="grey", alpha=0.15)
        axis.set_ylim(-70, 40)
        axis.set_ylabel(f"error at {amplitude * 1e3:g} mVpp (%)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8, loc="lower right")
    axes[1].set_xlim(-1, 14)
    axes[1].set_xlabel("time after the burst's first bit (ns)")
    axes[0].set_title(f"Threshold error against the burst's offset, {corner}", fontsize=10)
    return save(figure, out)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such table")
    with path.open() as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise PlotError(f"{path}: empty table")
    return rows


def sweep_plot(table, out):
    """Model threshold error at 4, 8 and 12.8 ns against amplitude, with the extracted core's points."""
    rows = read_table(table)
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.6), sharey=True, dpi=80)
    for axis, column, label in zip(axes, ("err_4ns_pct", "err_8ns_pct", "err_12.8ns_pct"), ("4 ns", "8 ns", "12.8 ns")):
        for corner in CORNERS:
            model = [row for row in rows if row["corner"] == corner and row["source"] == "model" 
                     and float(row["after_mv"]) == (600.0 if float(row["vpp_mv"]) < 100 else 10.0)]
            model.sort(key=lambda row: float(row["vpp_mv"]))
            if model:
                axis.plot([float(row["vpp_mv"]) for row in model], [abs(float(row[column])) for row in model],
                          color=COLOURS[corner], lw=1, label=f"model, {corner}")
            core = [row for row in rows if row["corner"] == corner and row["source"] != "model"]
            axis.plot([float(row["vpp_mv"]) for row in core], [abs(float(row[column])) for row in core], "o",
                      color=COLOURS[corner], ms=5, label=f"extracted core, {corner}")
        axis.axhline(15, color="grey", lw=0.8)
        axis.set_xscale("log")
        axis.set_xlabel("burst amplitude (mVpp)")
        axis.set_title(f"{label} after the first bit", fontsize=10)
        axis.grid(alpha=0.3, which="both")
    axes[0].set_ylabel("|threshold error| (% of swing)")
    axes[0].set_ylim(0, 16)
    axes[2].legend(fontsize=7)
    return save(figure, out)


def sample_figures(folder, bench, figure_name):
    """{run folder name: value} of one figure from each command or post log of a bench's runs."""
    runs = sorted(Path(folder, "spec", bench).glob("*"))
    found = {}
    for run in runs:
        for log in ("command.log", "post.log", "run.log"):
            path = run / log
            if path.is_file():
                values = re.findall(rf"(?m)^{re.escape(figure_name)} = (\S+)\s*$", path.read_text(errors="replace"))
                if values:
                    found[run.name] = float(values[-1])
                    break
    if not found:
        raise PlotError(f"no {figure_name} in the runs of {bench} under {folder}")
    return found


def offset_plot(folder, out):
    """Histogram of the offset before trim, in codes and mV at the input, over the DC runs at tt."""
    codes = np.array([value for name, value in sample_figures(folder, "offset_dc", "offset_codes").items()
                      if name.startswith("tt")])
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=80)
    axis.hist(codes, bins=np.arange(-12.5, 13.5, 1.0), color="tab:blue", edgecolor="white")
    axis.set_xlabel("offset before trim (trim codes from 10000; one code is 1.5 mV at the input)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(codes)} fixed-seed DC runs at tt: mean {codes.mean():+.2f}, sigma {codes.std(ddof=1):.2f} codes",
                   fontsize=10)
    axis.grid(alpha=0.3)
    return save(figure, out)


def trim_plot(folder, out):
    """Offset after trim, each mismatch sample at each corner."""
    values = sample_figures(folder, "trim", "offset_signed_mv")
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=80)
    for position, corner in enumerate(CORNERS):
        chosen = [value for name, value in values.items() if name.startswith(corner)]
        axis.plot(np.full(len(chosen), position) + np.linspace(-0.2, 0.2, len(chosen)), chosen, "o",
                  color=COLOURS[corner], ms=5)
    axis.axhspan(-1, 1, color="grey", alpha=0.12)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("offset after trim (mV at the input)")
    axis.set_ylim(-1.2, 1.2)
    axis.grid(alpha=0.3)
    axis.set_title("Trim residual, 10 fixed-seed samples a corner", fontsize=10)
    return save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", help="a sign-off run's folder (build/signoff/burst_la)")
    parser.add_argument("--sweep", help="the model's acquisition sweep table")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args(argv)
    made = []
    try:
        if arguments.signoff:
            made.append(settling_plot(Path(arguments.signoff) / "spec" / "model", Path(arguments.out) / "threshold_settling_tt.png"))
            made.append(offset_plot(arguments.signoff, Path(arguments.out) / "offset_before_trim.png"))
            made.append(trim_plot(arguments.signoff, Path(arguments.out) / "trim_residual.png"))
        if arguments.sweep:
            made.append(sweep_plot(arguments.sweep, Path(arguments.out) / "acquisition_sweep.png"))
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for path in made:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
