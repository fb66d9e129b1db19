"""Records on the model that CI cannot afford on transistors: the acquisition sweep and long burst sequences.

make model-records fits the model at each corner through the model bench (the same command as CI),
then runs the fitted model. The tables are written for doc/datasheet.rst.
"""

import argparse
import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model_bench, model_fit, stimuli, wave
from .settle import SECOND_START
from .settling import EXTINCTION_OFFSET

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot")
SWEEP = (0.010, 0.015, 0.020, 0.030, 0.050, 0.075, 0.100, 0.150, 0.200, 0.300, 0.450, 0.600)
READ_AT = (4e-9, 8e-9, 12.8e-9)
EXTREMES = (0.010, 0.600)
BURST_PREAMBLE, BURST_DATA = 32, 32
FIRST_DATA_BIT = 16
SEED = 20261220
# A PWL source is searched from its start at every step, so a run's cost grows with the square of
# its length; runs of 25 bursts keep it linear.
BURSTS_PER_RUN = 25


class RecordError(RuntimeError):
    """A run failed or its record cannot be read."""


def fitted_cards(fit_folder):
    """{corner: model card} from the command logs of a model bench run."""
    cards = {}
    for corner in CORNERS:
        log = Path(fit_folder) / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise RecordError(f"{log} is missing: the model bench did not run at {corner}")
        found = re.findall(r"(?m)^\s*(\.model atc_model burst_la .*)$", log.read_text())
        if len(found) != 1:
            raise RecordError(f"{log} gives {len(found)} model cards")
        cards[corner] = found[0]
    return cards


def card_value(card, name):
    found = re.search(rf"\b{name}=(\S+)", card)
    if not found:
        raise RecordError(f"the model card has no {name}")
    return float(found[1])


def period_error(time, held, amplitude, start, offset):
    """Worst signed hold error, as a fraction of the swing, over the preamble period offset after start."""
    window = (time >= start + offset) & (time <= start + offset + 2 * stimuli.BIT)
    if np.count_nonzero(window) < 3:
        raise RecordError(f"no samples in the period {offset * 1e9:.1f} ns after {start * 1e9:.1f} ns")
    errors = (held[window] - EXTINCTION_OFFSET * amplitude) / amplitude
    return float(errors[np.argmax(np.abs(errors))])


def header_for(fit_folder, corner):
    header = Path(fit_folder) / "spec" / "model" / corner / "header.spice"
    if not header.is_file():
        raise RecordError(f"{header} is missing")
    return header.resolve()


def run_model(folder, header, card, template, params, name):
    folder.mkdir(parents=True, exist_ok=True)
    model_bench.link_model(folder)
    (folder / "model_card.inc").write_text(card + "\n")
    return model_bench.run_deck(folder, name, model_bench.deck_text(template, header, None, params=params))


def sweep_point(folder, header, card, amplitude, first):
    run_model(folder, header, card, model_bench.DECKS / "model_settle.sp", {"vpp": amplitude, "vfirst": first}, "model_settle")
    time, waves = wave.read(folder / "model_settle.dat")
    held = waves["v(hold_p)"] - waves["v(hold_n)"]
    return [period_error(time, held, amplitude, SECOND_START, offset) for offset in READ_AT]


def transistor_points(fit_folder, corner):
    """Hold errors of the transistor atc_settle runs that the model bench made at this corner."""
    points = {}
    for amplitude in EXTREMES:
        path = Path(fit_folder) / "spec" / "model" / corner / f"transistors_{amplitude * 1e3:g}mv" / "atc_settle.dat"
        time, waves = wave.read(path)
        held = waves["hold_p"] - waves["hold_n"]
        points[amplitude] = [period_error(time, held, amplitude, SECOND_START, offset) for offset in READ_AT]
    return points


def sweep(fit_folder, out, jobs):
    cards = fitted_cards(fit_folder)
    tasks = []
    for corner in CORNERS:
        header = header_for(fit_folder, corner)
        for amplitude in SWEEP:
            for first in EXTREMES:
                folder = Path(out) / "sweep" / corner / f"{amplitude * 1e3:g}mv_after_{first * 1e3:g}mv"
                tasks.append((corner, amplitude, first, folder, header))
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda task: sweep_point(task[3], task[4], cards[task[0]], task[1], task[2]), tasks))
    rows = []
    for (corner, amplitude, first, _, _), errors in zip(tasks, results):
        rows.append({"corner": corner, "source": "model", "vpp_mv": amplitude * 1e3, "after_mv": first * 1e3,
                     **{f"err_{offset * 1e9:g}ns_pct": round(100 * error, 2) for offset, error in zip(READ_AT, errors)}})
    for corner in CORNERS:
        for amplitude, errors in transistor_points(fit_folder, corner).items():
            rows.append({"corner": corner, "source": "extracted core", "vpp_mv": amplitude * 1e3,
                         "after_mv": (0.6 if amplitude < 0.1 else 0.01) * 1e3,
                         **{f"err_{offset * 1e9:g}ns_pct": round(100 * error, 2) for offset, error in zip(READ_AT, errors)}})
    return rows


def burst_amplitudes(count, seed=SEED):
    """Burst amplitudes drawn log-uniform between 10 and 600 mVpp."""
    generator = np.random.default_rng(seed)
    return np.exp(generator.uniform(math.log(0.010), math.log(0.600), count))


def burst_bits():
    return stimuli.preamble(BURST_PREAMBLE) + stimuli.prbs7(BURST_DATA)


def burst_period():
    return (BURST_PREAMBLE + BURST_DATA) * stimuli.BIT + stimuli.GUARD


def pwl_points(steps, edge, initial=0.0):
    """Corner points of a PWL through linear edges of the given 10-90% time, from (centre, step) pairs."""
    points, level = [(0.0, initial)], initial
    ramp = edge / 0.8
    for centre, step in steps:
        points.append((centre - ramp / 2, level))
        level += step
        points.append((centre + ramp / 2, level))
    return points


def bursts_text(amplitudes, first_start):
    """stim_diff (volts) and stim_reset (0 to 1) for a run of bursts, each after a guard with its reset."""
    steps, resets = [], []
    for index, amplitude in enumerate(amplitudes):
        start = first_start + index * burst_period()
        steps += [(time, step * amplitude) for time, step in stimuli.pattern_steps(burst_bits(), start)]
        resets.append((start - stimuli.RESET_START, start - stimuli.RESET_END))
    reset_steps = stimuli.pulse_steps(resets)

    def pwl(name, node, points):
        body = " ".join(f"{time * 1e9:.4f}n {value:.6g}" for time, value in points)
        return f"V{name} {node} 0 PWL({body})"

    stop = first_start + len(amplitudes) * burst_period()
    return "\n".join([
        "* Generated by burstla/model_records.py; do not edit.",
        f".param bursts_stop={stop * 1e9:.4f}n",
        pwl("diff", "stim_diff", pwl_points(steps, stimuli.EDGE)),
        pwl("reset", "stim_reset", pwl_points(reset_steps, stimuli.RESET_EDGE)),
        "",
    ])


def burst_errors(time, output, held, amplitudes, first_start, delay):
    """For each burst: bit errors from bit 16, and the hold error over the period from bit 16."""
    bits = burst_bits()
    found = []
    for index, amplitude in enumerate(amplitudes):
        start = first_start + index * burst_period()
        centres = start + (np.arange(FIRST_DATA_BIT, len(bits)) + 0.5) * stimuli.BIT + delay
        if centres[-1] > time[-1]:
            raise RecordError(f"the run ends at {time[-1] * 1e9:.1f} ns, inside burst {index}")
        sampled = np.interp(centres, time, output)
        errors = int(np.sum((sampled > 0) != np.array(bits[FIRST_DATA_BIT:], dtype=bool)))
        threshold = period_error(time, held, amplitude, start, FIRST_DATA_BIT * stimuli.BIT)
        found.append((errors, threshold))
    return found


def burst_chunk(folder, header, card, amplitudes, warm):
    """One run of bursts; the first `warm` bursts only set the state that the chunk starts from."""
    first_start = stimuli.RESET_START + 1e-9
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bursts_stim.inc").write_text(bursts_text(amplitudes, first_start))
    run_model(folder, header, card, model_bench.DECKS / "model_bursts.sp", {}, "model_bursts")
    time, waves = wave.read_raw(folder / "model_bursts.raw")
    delay = 2 / (2 * math.pi * card_value(card, "f_pole"))
    return burst_errors(time, waves["out"], waves["held"], amplitudes, first_start, delay)[warm:]


def bursts(fit_folder, out, count, jobs):
    cards = fitted_cards(fit_folder)
    amplitudes = burst_amplitudes(count)
    size = BURSTS_PER_RUN
    tasks = []
    for corner in CORNERS:
        header = header_for(fit_folder, corner)
        for chunk in range(math.ceil(count / size)):
            begin = chunk * size
            warm = 1 if begin else 0
            folder = Path(out) / "bursts" / corner / f"chunk_{chunk}"
            tasks.append((corner, folder, header, amplitudes[begin - warm:begin + size], warm))
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda task: burst_chunk(task[1], task[2], cards[task[0]], task[3], task[4]), tasks))
    rows = []
    for corner in CORNERS:
        found = [one for task, result in zip(tasks, results) if task[0] == corner for one in result]
        if len(found) != count:
            raise RecordError(f"{len(found)} of {count} bursts were read at {corner}")
        errors = [one[0] for one in found]
        thresholds = np.array([one[1] for one in found])
        worst = int(np.argmax(np.abs(thresholds)))
        rows.append({"corner": corner, "bursts": count, "bursts_with_errors": sum(1 for one in errors if one),
                     "bit_errors": sum(errors), "worst_err_16_pct": round(100 * thresholds[worst], 2),
                     "worst_burst_vpp_mv": round(1e3 * amplitudes[worst], 2),
                     "worst_previous_vpp_mv": round(1e3 * amplitudes[worst - 1], 2) if worst else 0.0})
    return rows


def write_table(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write("# Generated by python3 -m burstla.model_records (make model-records); do not edit.\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/model_records")
    parser.add_argument("--sweep-table", default="doc/model_sweep.csv")
    parser.add_argument("--burst-table", default="doc/model_bursts.csv")
    parser.add_argument("--count", type=int, default=1000)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--fitted", help="a model bench run to take the fits from, instead of running it")
    arguments = parser.parse_args(argv)

    fit_folder = Path(arguments.fitted or Path(arguments.out) / "fit")
    if not arguments.fitted:
        command = ["signoff", "sim", "signoff/burst_la.toml", "model", "--corner", ",".join(CORNERS),
                   "-j", str(arguments.jobs), "--out", str(fit_folder)]
        print(" ".join(command), flush=True)
        subprocess.run(command, cwd=ROOT, check=False)
    try:
        sweep_rows = sweep(fit_folder, arguments.out, arguments.jobs)
        write_table(arguments.sweep_table, sweep_rows)
        burst_rows = bursts(fit_folder, arguments.out, arguments.count, arguments.jobs)
        write_table(arguments.burst_table, burst_rows)
    except (RecordError, model_bench.BenchError, wave.WaveError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    for row in burst_rows:
        print(", ".join(f"{key} {value}" for key, value in row.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
