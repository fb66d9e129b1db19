"""Charging-gate study: atc_settle and a short burst_duty with vgc adaptive or held at a fixed level."""

import argparse
import concurrent.futures
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time as clock
import tomllib
from pathlib import Path

import numpy as np

from . import measure, post, settle, stimuli
from .wave import WaveError, read, read_raw

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "burst_la.limits.toml"
CONFIG = ROOT / "signoff" / "burst_la.toml"
BENCHES = ROOT / "benches"
GENERATOR = "python3 -m burstla.gate_study"

CORNERS = ("tt", "slow_cold", "fast_hot")
AMPLITUDES = (0.005, 0.010, 0.600)
GATES = ("adaptive", "loud", "quiet", "on")
LOUD, QUIET = 0.600, 0.010
TIMES = (2e-9, 4e-9, 8e-9)
PARALLEL = 3

# The study's burst_duty keeps the loud burst, the guard with its reset and a 32-bit quiet
# preamble, but shortens the loud burst to 16 preamble bits and 16 bits of PRBS7.
DUTY = stimuli.Sequence("gate_duty", stimuli.preamble(16) + stimuli.prbs7(16), stimuli.preamble(32),
                        "Short loud burst (16-bit preamble, 16 bits of PRBS7), guard with reset, 32-bit 1010 preamble")
DUTY_FIRST = (1, 15)  # bit 2 and bit 16
DUTY_STOP = DUTY.stop

COLUMNS = ("design", "corner", "gate", "vpp_mv", "vgc_v", "thr_err_2ns_pct", "thr_err_4ns_pct", "thr_err_8ns_pct",
           "overshoot_mv", "follower_peak_ma", "readout_least_ma", "duty_bit2_pct", "duty_bit16_pct", "bit_errors", "vce_max_v", "against_adaptive")


# measurements

def period_after(offset, bit=stimuli.BIT):
    """Start of the first whole preamble period that begins at or after `offset` from the first bit."""
    if offset < 0:
        raise ValueError(f"{offset * 1e9:.3f} ns is before the burst")
    return math.ceil(offset / bit - 1e-6) * bit


def threshold_error(time, waves, amplitude, offset, start=settle.SECOND_START):
    """Signed lap/lan threshold error (fraction of the swing) over the first period from `offset`."""
    return settle.worst(settle.limiter_errors(time, waves, start, period_after(offset), amplitude))


def peak(time, values, begin, end):
    """Largest value inside [begin, end]."""
    window = (time >= begin) & (time <= end)
    if not np.any(window):
        raise WaveError(f"no samples between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
    return float(np.max(values[window]))


def settled(time, values, start, count, bit=stimuli.BIT):
    """Mean of values over the last preamble period of a burst of `count` bits."""
    end = start + count * bit
    window = (time >= end - 2 * bit) & (time <= end)
    if not np.any(window):
        raise WaveError(f"no samples in the last period before {end * 1e9:.2f} ns")
    return float(np.mean(values[window]))


def worst_duty(duties):
    """The duty cycle farthest from 50%."""
    if not duties:
        raise WaveError("no whole period")
    return max(duties, key=lambda duty: abs(duty - 50))


def better(fixed, adaptive, margin=0.1):
    """True when a fixed gate's errors at 2, 4 and 8 ns are all no larger than the adaptive gate's, and one is smaller.

    Errors are compared by magnitude, in percent of the swing, with a margin against ties.
    """
    keys = [f"thr_err_{int(at * 1e9)}ns_pct" for at in TIMES]
    gaps = [abs(adaptive[key]) - abs(fixed[key]) for key in keys]
    return all(gap > -margin for gap in gaps) and any(gap > margin for gap in gaps)


def compare(fixed, adaptive, margin=0.1):
    """better, equal, worse or mixed: a fixed gate's errors at 2, 4 and 8 ns against the adaptive gate's."""
    if better(fixed, adaptive, margin):
        return "better"
    if better(adaptive, fixed, margin):
        return "worse"
    keys = [f"thr_err_{int(at * 1e9)}ns_pct" for at in TIMES]
    if all(abs(abs(adaptive[key]) - abs(fixed[key])) <= margin for key in keys):
        return "equal"
    return "mixed"


# atc_settle

SETTLE_COUNT = len(stimuli.sent_bits("atc_settle"))


def settle_figures(folder, amplitude):
    time, waves = read(Path(folder) / settle.WAVES)
    for name in ("lim_p_ma", "lim_n_ma", "v(xatc.vgc)"):
        if name not in waves:
            raise WaveError(f"{settle.WAVES} lacks {name}")
    start = settle.SECOND_START
    figures = {f"thr_err_{int(at * 1e9)}ns_pct": 100 * threshold_error(time, waves, amplitude, at) for at in TIMES}
    figures["overshoot_mv"] = 1e3 * max(settle.overshoot(time, waves[hold], start, start + SETTLE_COUNT * stimuli.BIT) for hold in ("hold_p", "hold_n"))
    after_reset = start - stimuli.RESET_END
    figures["follower_peak_ma"] = max(peak(time, waves[name], after_reset, start + SETTLE_COUNT * stimuli.BIT)
                                      for name in ("lim_p_ma", "lim_n_ma"))
    figures["vgc_v"] = settled(time, waves["v(xatc.vgc)"], start, SETTLE_COUNT)
    figures["readout_least_ma"] = settle.measure(time, waves, amplitude)["pk_least_ma"]
    return figures


def settle_deck(amplitude, force):
    text = (BENCHES / "atc_settle.sp").read_text()
    text = replace(text, r"^\.param vpp=.*$", f".param vpp={amplitude}")
    text = replace(text, r"^\.save i\(vatc\).*$",
                   lambda found: found.group(0) + "\n.save @n.xatc.xpkp.xmlim.nsg13_hv_pmos[ids] @n.xatc.xpkn.xmlim.nsg13_hv_pmos[ids]")
    text = replace(text, r"^wrdata atc_settle\.dat .*$",
                   lambda found: "let lim_p_ma = 1e3 * @n.xatc.xpkp.xmlim.nsg13_hv_pmos[ids]\n"
                   "let lim_n_ma = 1e3 * @n.xatc.xpkn.xmlim.nsg13_hv_pmos[ids]\n" + found.group(0) + " lim_p_ma lim_n_ma")
    return text, force_line("xatc.vgc", force)


# burst_duty

def duty_figures(folder, amplitude):
    time, waves = read_raw(Path(folder) / "burst_duty.raw")
    out, bits, start = post.output(waves), DUTY.second, DUTY.second_start
    figures = {"bit_errors": post.received_errors(time, out, bits, start, DUTY_FIRST[1])}
    for first, name in zip(DUTY_FIRST, ("duty_bit2_pct", "duty_bit16_pct")):
        try:
            figures[name] = worst_duty(measure.duty_cycles(time, out, bits, start, first))
        except WaveError as error:
            print(f"no duty cycle from bit {first + 1}: {error}")
            figures[name] = float("nan")
    try:
        figures["vce_max_v"] = post.vce_table(waves)[0][1]
    except WaveError as error:
        print(f"no Vce: {error}")
    return figures


def duty_deck(amplitude, force):
    text = (BENCHES / "burst_duty.sp").read_text()
    text = replace(text, r"^\.param vq=.*$", f".param vq={amplitude}")
    text = replace(text, r"^\.include stim/burst_duty\.inc$", ".include gate_duty.inc")
    text = replace(text, r"^\.tran 5p .*$", f".tran 5p {DUTY_STOP * 1e9:.1f}n")
    return text, force_line("xdut.xatc.vgc", force)


# decks and runs

def replace(text, pattern, new):
    changed, count = re.subn(pattern, new, text, count=1, flags=re.M)
    if count != 1:
        raise RuntimeError(f"the bench has no line matching {pattern!r}")
    return changed


def force_line(node, force):
    """The element that holds vgc, or nothing for the adaptive gate."""
    if force is None:
        return ""
    # ngspice names the flattened net of a subcircuit instance by its path, so a top-level
    # source on that name drives the net inside atc_core.
    return f"Vgate {node} 0 {force:.6f}\n"


def corners():
    table = {one["name"]: one for one in tomllib.loads(LIMITS.read_text())["corner"]}
    missing = [name for name in CORNERS if name not in table]
    if missing:
        raise RuntimeError(f"{LIMITS} has no corner {missing[0]}")
    return table


def header(corner):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{corner.get('res', 'typ')}",
                "CAP": f"cap_{corner.get('cap', 'typ')}", "HBT": f"hbt_{corner.get('hbt', 'typ')}", "DIO": f"dio_{process}"}
    options = tomllib.loads(CONFIG.read_text())["spice"]["options"]
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".option seed=1 {options}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    return "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n" + "".join(f"osdi {path}\n" for path in osdi)


def write_run(folder, bench, corner, amplitude, force, spice):
    """Writes the deck of one run into its folder; returns the key that names its inputs."""
    body, element = (settle_deck if bench == "atc_settle" else duty_deck)(amplitude, force)
    title, rest = body.split("\n", 1)
    rest = rest.replace("../spice/", f"{spice}/").replace(".include stim/", f".include {BENCHES}/stim/")
    rest = re.sub(r"^\.include (probes/|fixture\.inc)", lambda found: f".include {BENCHES}/{found.group(1)}", rest, flags=re.M)
    rest = replace(rest, r"^\.control$", element + ".control") if element else rest
    deck = f"{title}\n{header(corner)}{rest}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit())
    inputs = [deck]
    if bench == "burst_duty":
        (folder / "gate_duty.inc").write_text(DUTY.text())
        inputs.append(DUTY.text())
    for path in sorted(Path(spice).glob("*.spice")) + sorted(BENCHES.glob("**/*.inc")):
        inputs.append(path.read_text())
    return hashlib.sha256("\n".join(inputs).encode()).hexdigest()


def simulate(folder, key):
    """Runs ngspice in the folder unless a result with the same key is there; returns the CPU seconds."""
    done = folder / "done.json"
    if done.is_file() and json.loads(done.read_text()).get("key") == key:
        return json.loads(done.read_text())["cpu_s"]
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "run.log").read_text(errors="replace")
    if process.returncode or re.search(r"^Error|timestep too small|simulation\(s\) aborted", text, flags=re.M | re.I):
        raise RuntimeError(f"ngspice failed in {folder}: see run.log")
    cpu = usage.ru_utime + usage.ru_stime
    done.write_text(json.dumps({"key": key, "cpu_s": cpu}))
    return cpu


def run_one(folder, bench, corner, amplitude, force, spice, reuse_only=False):
    # An earlier run is taken as it is, even if a bench or a circuit has changed since.
    if reuse_only:
        done = folder / "done.json"
        if not done.is_file():
            raise RuntimeError(f"{folder} holds no finished run")
        cpu = json.loads(done.read_text())["cpu_s"]
    else:
        cpu = simulate(folder, write_run(folder, bench, corner, amplitude, force, spice))
    figures = (settle_figures if bench == "atc_settle" else duty_figures)(folder, amplitude)
    return figures, cpu


# the study

def study(out, spice, design, corner_names=CORNERS, amplitudes=AMPLITUDES, gates=GATES, benches=("atc_settle", "burst_duty"),
          jobs=PARALLEL, reuse_only=False):
    """Runs every case, at most `jobs` at a time; returns (rows, CPU seconds)."""
    table = corners()
    results, cpu, levels = {}, 0.0, {}
    pool = concurrent.futures.ThreadPoolExecutor(jobs)
    pending = {}

    def submit(bench, corner, gate, amplitude):
        force = {"adaptive": None, "on": 0.0}.get(gate)
        if force is None and gate != "adaptive":
            force = levels[corner][gate]
        folder = Path(out) / design / corner / f"{bench}_{gate}_{round(amplitude * 1e3)}mv"
        future = pool.submit(run_one, folder, bench, table[corner], amplitude, force, spice, reuse_only)
        pending[future] = (bench, corner, gate, amplitude)

    # vgc's loud and quiet levels come from the adaptive atc_settle runs, so those go first
    fixed = [gate for gate in gates if gate != "adaptive"]
    waiting = list(corner_names) if fixed else []
    for corner in waiting:
        for amplitude in (LOUD, QUIET):
            submit("atc_settle", corner, "adaptive", amplitude)
    ready = [corner for corner in corner_names if corner not in waiting]

    while ready or pending:
        for corner in ready:
            for gate in gates:
                for amplitude in amplitudes:
                    for bench in benches:
                        case = (bench, corner, gate, amplitude)
                        if case not in results and case not in pending.values():
                            submit(*case)
        ready = []
        finished, _ = concurrent.futures.wait(pending, return_when=concurrent.futures.FIRST_COMPLETED)
        for future in finished:
            case = pending.pop(future)
            try:
                figures, seconds = future.result()
            except (RuntimeError, WaveError, ValueError) as error:
                pool.shutdown(cancel_futures=True)
                raise RuntimeError(f"{'/'.join(map(str, case))}: {error}") from error
            cpu += seconds
            results[case] = figures
            print(f"{case[0]:<10s} {case[1]:<9s} {case[2]:<8s} {case[3] * 1e3:5.0f} mVpp  {seconds:6.0f} s", flush=True)
        for corner in list(waiting):
            if all(("atc_settle", corner, "adaptive", one) in results for one in (LOUD, QUIET)):
                levels[corner] = {name: results[("atc_settle", corner, "adaptive", one)]["vgc_v"]
                                  for name, one in (("loud", LOUD), ("quiet", QUIET))}
                waiting.remove(corner)
                ready.append(corner)
    pool.shutdown()
    rows = []
    for corner in corner_names:
        for gate in gates:
            for amplitude in amplitudes:
                row = {"design": design, "corner": corner, "gate": gate, "vpp_mv": f"{amplitude * 1e3:g}"}
                figures = {}
                for bench in benches:
                    figures.update(results.get((bench, corner, gate, amplitude), {}))
                force = {"adaptive": None, "on": 0.0}.get(gate, levels.get(corner, {}).get(gate))
                figures["vgc_v"] = figures.get("vgc_v") if gate == "adaptive" else force
                for name in COLUMNS[4:]:
                    value = figures.get(name)
                    row[name] = "" if value is None else (str(value) if isinstance(value, int) else f"{value:.3f}")
                rows.append(row)
    return rows, cpu


def figures_of(row):
    return {key: float(row[key]) for key in row if key.startswith("thr_err_")}


def mark(rows):
    """Sets against_adaptive on each fixed gate's row, from the adaptive row of the same amplitude."""
    index = {(row["design"], row["corner"], row["gate"], row["vpp_mv"]): row for row in rows}
    for row in rows:
        adaptive = index.get((row["design"], row["corner"], "adaptive", row["vpp_mv"]))
        complete = adaptive and all(row.get(key) and adaptive.get(key) for key in COLUMNS if key.startswith("thr_err_"))
        row["against_adaptive"] = compare(figures_of(row), figures_of(adaptive)) if complete and row["gate"] != "adaptive" else ""
    return rows


def verdicts(rows):
    """For each design and corner, the fixed gates that are worse than the adaptive one neither at 10 nor at 600 mVpp.

    The adaptive gate earns its place at a corner only when this list is empty.
    """
    mark(rows)
    found = {}
    for design, corner in dict.fromkeys((row["design"], row["corner"]) for row in rows):
        found[(design, corner)] = []
        for gate in GATES[1:]:
            marks = [row["against_adaptive"] for row in rows
                     if (row["design"], row["corner"], row["gate"]) == (design, corner, gate) and row["vpp_mv"] in ("10", "600")]
            if len(marks) == 2 and "" not in marks and "worse" not in marks:
                found[(design, corner)].append(gate)
    return found


def read_table(path):
    lines = [line for line in Path(path).read_text().split("\n") if line and not line.startswith("#")]
    return list(csv.DictReader(lines))


def write_table(path, rows):
    """Replaces the rows of each design and corner in `rows`, keeping all others."""
    path = Path(path)
    kept = []
    if path.is_file():
        lines = [line for line in path.read_text().split("\n") if line and not line.startswith("#")]
        replaced = {(row["design"], row["corner"]) for row in rows}
        kept = [row for row in csv.DictReader(lines) if (row["design"], row["corner"]) not in replaced]
    rows = mark(kept + rows)
    with open(path, "w", newline="") as stream:
        stream.write(f"# Generated by {GENERATOR}; do not edit.\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def checkout(revision, folder):
    """The spice folder of a git revision, copied into the build folder."""
    folder = Path(folder) / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    names = subprocess.run(["git", "ls-tree", "--name-only", revision, "spice/"], cwd=ROOT, check=True,
                           capture_output=True, text=True).stdout.split()
    if not names:
        raise RuntimeError(f"revision {revision} has no spice folder")
    for name in names:
        text = subprocess.run(["git", "show", f"{revision}:{name}"], cwd=ROOT, check=True, capture_output=True, text=True).stdout
        (folder / Path(name).name).write_text(text)
    return folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gate")
    parser.add_argument("--table", default="doc/gate_study.csv")
    parser.add_argument("--design", default="current", help="the circuit's name in the table and in the build folder")
    parser.add_argument("--label", help="its name in the table, if that differs")
    parser.add_argument("--revision", help="take the circuits from this git revision instead of the working tree")
    parser.add_argument("--spice", help="take the circuits from this folder instead of the working tree")
    parser.add_argument("--jobs", type=int, default=PARALLEL, choices=range(1, PARALLEL + 1))
    parser.add_argument("--reuse-only", action="store_true", help="tabulate the runs in the build folder as they are, and start none")
    parser.add_argument("--corner", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--vpp", nargs="+", type=float, default=list(AMPLITUDES))
    parser.add_argument("--gate", nargs="+", default=list(GATES), choices=GATES)
    parser.add_argument("--bench", nargs="+", default=["atc_settle", "burst_duty"], choices=["atc_settle", "burst_duty"])
    options = parser.parse_args()
    out = Path(options.out).resolve()
    spice = ROOT / "spice"
    if options.revision:
        spice = checkout(options.revision, out / options.design)
    elif options.spice:
        spice = Path(options.spice).resolve()
    began = clock.time()
    rows, cpu = study(out, spice, options.design, options.corner, options.vpp, options.gate, options.bench, options.jobs,
                      options.reuse_only)
    print(f"{len(rows)} rows, {cpu:.0f} CPU seconds, {clock.time() - began:.0f} s")
    print(" | ".join(COLUMNS))
    for row in rows:
        print(" | ".join(row[name] for name in COLUMNS))
    if options.label:
        rows = [dict(row, design=options.label) for row in rows]
    if options.table:
        write_table(options.table, rows)
        rows = read_table(options.table)
    for (design, corner), beaten in verdicts(rows).items():
        print(f"{design} {corner}: fixed gates no worse than the adaptive one at 10 and at 600 mVpp: {', '.join(beaten) or 'none'}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, WaveError) as error:
        sys.exit(f"gate_study: {error}")
