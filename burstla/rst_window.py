"""rst window sweep: row 1 (burst_duty) and row 4 (atc_settle) with the reset moved and shortened, at each corner."""

import argparse
import concurrent.futures
import csv
import dataclasses
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import stimuli

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "benches" / "rst_window" / "rst_window.toml"
LIMITS = ROOT / "signoff" / "burst_la.limits.toml"
STIM = ROOT / "build" / "rst_window" / "stim"
DECKS = ROOT / "build" / "rst_window" / "decks"
BENCHES = ROOT / "benches"
SWEPT = ("burst_duty", "atc_settle")
GENERATOR = "python3 -m burstla.rst_window"

CORNERS = ("tt", "slow_cold", "fast_hot")
PARALLEL = 3
QUIET, LOUD = 0.010, 0.600
NOMINAL_END = stimuli.RESET_END
NOMINAL_LENGTH = stimuli.RESET_START - stimuli.RESET_END

# rows of the specification that a setting must meet, and the figure each reads
ROWS = {"main_data": "bit_errors", "duty_quiet_after_loud": "duty_pct", "atc_residual": "thr_err_pct"}

COLUMNS = ("setting", "end_ns", "length_ns", "corner", "bit_errors", "duty_least_pct", "duty_greatest_pct",
           "thr_err_10mv_pct", "thr_err_600mv_pct", "vce_max_v", "row_1", "row_4", "verdict")


@dataclasses.dataclass(frozen=True)
class Setting:
    """rst falls `end` before each burst's first bit, after `length` high in the guard.

    The start-up pulse before the first burst still starts at time 0, so `end` must stay under 6 ns.
    """

    end: float
    length: float

    @property
    def name(self):
        return f"end_{self.end * 1e9:.1f}_length_{self.length * 1e9:.1f}"

    def sequence(self, bench):
        base = next(one for one in stimuli.sequences() if one.name == bench)
        about = f"{base.about}; rst falls {self.end * 1e9:.2f} ns before the first bit, {self.length * 1e9:.2f} ns long"
        return dataclasses.replace(base, about=about, reset_start=self.end + self.length, reset_end=self.end)


SETTINGS = (
    Setting(0.0, NOMINAL_LENGTH),
    Setting(NOMINAL_END, NOMINAL_LENGTH),
    Setting(1.6e-9, NOMINAL_LENGTH),
    Setting(3.2e-9, NOMINAL_LENGTH),
    Setting(4.8e-9, NOMINAL_LENGTH),
    Setting(NOMINAL_END, 2.5e-9),
    Setting(NOMINAL_END, 10e-9),
)


# limits

def limits(path=LIMITS):
    """(figure, least, greatest) of each row in ROWS, from the specification's limits file."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
    found = {}
    for name, figure in ROWS.items():
        if name not in rows:
            raise RuntimeError(f"{path} has no row {name}")
        if rows[name]["figure"].split(".")[-1] != figure:
            raise RuntimeError(f"row {name} reads {rows[name]['figure']}, not {figure}")
        found[name] = (rows[name]["figure"], rows[name].get("min", -math.inf), rows[name].get("max", math.inf))
    return found


def corner_supplies(path=LIMITS):
    table = {one["name"]: one["vdd"] for one in tomllib.loads(Path(path).read_text())["corner"]}
    missing = [name for name in CORNERS if name not in table]
    if missing:
        raise RuntimeError(f"{path} has no corner {missing[0]}")
    return table


# what signoff prints

def parse_figures(text, bench):
    """{where: {figure: (least, greatest)}} from the lines 'BENCH WHERE: name=value, name=low..high' of signoff sim."""
    found = {}
    for line in text.splitlines():
        head, colon, rest = line.partition(": ")
        if not colon or not head.startswith(bench + " ") or not re.match(r"\w+=", rest):
            continue
        figures = {}
        for item in rest.split(", "):
            name, equals, value = item.partition("=")
            if not equals:
                raise ValueError(f"unreadable figure {item!r} in: {line}")
            low, _, high = value.partition("..")
            try:
                figures[name.strip()] = (float(low), float(high or low))
            except ValueError:
                raise ValueError(f"unreadable value {value!r} of {name} in: {line}") from None
        found[head[len(bench) + 1:]] = figures
    return found


def place(text):
    """(corner, {name: value}) of a place that signoff prints, such as 'tt vdd=2.5 vq=0.01'."""
    corner, *settings = text.split()
    values = {}
    for item in settings:
        name, equals, value = item.partition("=")
        if not equals:
            raise ValueError(f"unreadable place {text!r}")
        values[name] = float(value)
    return corner, values


def figure(printed, corner, name, **at):
    """(least, greatest) of one figure at a corner and setting, or None when signoff printed none."""
    for text, figures in printed.items():
        found, values = place(text)
        same = found == corner and values.keys() == at.keys() and all(math.isclose(values[key], at[key]) for key in at)
        if same:
            value = figures.get(name)
            return None if value is None or any(math.isnan(one) for one in value) else value
    return None


# judging

def within(value, least, greatest):
    return value is not None and least <= value[0] and value[1] <= greatest


def judge(row, bounds):
    """Sets row_1, row_4 and verdict of a table row from its figures; a missing figure fails its row."""
    def read(name):
        text = row.get(name, "")
        return None if text in ("", None) else float(text)

    def both(low, high):
        return None if low is None or high is None else (low, high)

    _, least, greatest = bounds["main_data"]
    errors = read("bit_errors")
    data = within(None if errors is None else (errors, errors), least, greatest)
    _, least, greatest = bounds["duty_quiet_after_loud"]
    duty = within(both(read("duty_least_pct"), read("duty_greatest_pct")), least, greatest)
    _, least, greatest = bounds["atc_residual"]
    residual = all(within(None if read(name) is None else (read(name), read(name)), least, greatest)
                   for name in ("thr_err_10mv_pct", "thr_err_600mv_pct"))
    row["row_1"] = "pass" if data and duty else "fail"
    row["row_4"] = "pass" if residual else "fail"
    row["verdict"] = "pass" if row["row_1"] == "pass" and row["row_4"] == "pass" else "fail"
    return row


def window(rows, corner, along):
    """The run of passing settings around the nominal one, along 'end' or 'length' with the other held nominal.

    Returns (low, high, failed) in ns, with failed the nearest tested values on either side that fail, or None
    when the nominal setting fails or was not run.
    """
    fixed, held, centre = ("length_ns", NOMINAL_LENGTH, NOMINAL_END) if along == "end" else ("end_ns", NOMINAL_END, NOMINAL_LENGTH)
    points = {}
    for row in rows:
        if row["corner"] == corner and math.isclose(float(row[fixed]), held * 1e9, abs_tol=1e-6):
            value = float(row[f"{along}_ns"])
            points[value] = points.get(value, True) and row["verdict"] == "pass"
    values = sorted(points)
    middle = next((index for index, value in enumerate(values) if math.isclose(value, centre * 1e9, abs_tol=1e-6)), None)
    if middle is None or not points[values[middle]]:
        return None
    low = high = middle
    while low > 0 and points[values[low - 1]]:
        low -= 1
    while high < len(values) - 1 and points[values[high + 1]]:
        high += 1
    failed = [values[index] for index in (low - 1, high + 1) if 0 <= index < len(values)]
    return values[low], values[high], failed


def describe(span):
    if span is None:
        return "nowhere, as the nominal setting fails"
    low, high, failed = span
    text = f"{low:g} to {high:g} ns"
    if not failed:
        return text + ", every tested value"
    return text + f" ({' and '.join(f'{value:g}' for value in failed)} ns {'fails' if len(failed) == 1 else 'fail'})"


def summary(rows):
    lines = []
    for corner in dict.fromkeys(row["corner"] for row in rows):
        lines.append(f"{corner}: rst may fall {describe(window(rows, corner, 'end'))} before the first bit when "
                     f"{NOMINAL_LENGTH * 1e9:g} ns long, and may last {describe(window(rows, corner, 'length'))} "
                     f"when it falls {NOMINAL_END * 1e9:g} ns before")
    return lines


def write_table(path, rows):
    with open(path, "w", newline="") as stream:
        stream.write(f"# Generated by {GENERATOR}; do not edit.\n")
        for line in summary(rows):
            stream.write(f"# {line}\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def read_table(path):
    lines = [line for line in Path(path).read_text().split("\n") if line and not line.startswith("#")]
    return list(csv.DictReader(lines))


# runs

def inputs_key(paths, texts):
    digest = hashlib.sha256()
    for text in texts:
        digest.update(text.encode())
    for path in paths:
        digest.update(str(path).encode())
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()


def run_inputs():
    """The files that a run reads besides its stimulus."""
    found = [CONFIG, LIMITS, *(BENCHES / f"{bench}.sp" for bench in SWEPT), BENCHES / "fixture.inc",
             *sorted((ROOT / "benches" / "probes").glob("*")), *sorted((ROOT / "spice").glob("*.spice")),
             ROOT / "build" / "pex" / "atc_core.spice"]
    found += [ROOT / "burstla" / f"{name}.py" for name in ("post", "settle", "measure", "wave", "stimuli")]
    missing = [path for path in found if not path.is_file()]
    if missing:
        raise RuntimeError(f"{missing[0]} is missing" + ("; run make layout" if "pex" in str(missing[0]) else ""))
    return found


def reset_source(text):
    """The reset source of a deck or stimulus file, continuation lines joined and spacing normalized."""
    found, reading = [], False
    for line in text.splitlines():
        if line.startswith("Breset stim_reset "):
            found.append(line.split())
            reading = True
        elif reading and line.startswith("+"):
            found[-1] += line[1:].split()
        else:
            reading = False
    found = [" ".join(words) for words in found]
    if len(found) != 1:
        raise RuntimeError(f"{len(found)} reset sources where one was expected")
    return found[0]


def sweep_deck(bench, benches=BENCHES, stim=STIM):
    """The sign-off bench with its includes made absolute and its stimulus read from the sweep's folder."""
    title, *body = (Path(benches) / f"{bench}.sp").read_text().split("\n")
    stimulus = f"stim/{bench}.inc"
    found = 0
    for index, line in enumerate(body):
        words = line.split()
        if len(words) != 2 or words[0].lower() != ".include":
            continue
        if words[1] == stimulus:
            path, found = Path(stim) / f"{bench}.inc", found + 1
        else:
            path = (Path(benches) / words[1]).resolve()
        body[index] = f".include {path}"
    if found != 1:
        raise RuntimeError(f"{bench}.sp includes {stimulus} {found} times where once was expected")
    return "\n".join([f"{title} (rst window sweep)", *body])


def check_decks(runs, bench, stimulus):
    """Every run of the bench in a signoff sim folder must have simulated the stimulus's reset."""
    decks = sorted(Path(runs).glob(f"spec/{bench}/*/run.sp"))
    if not decks:
        raise RuntimeError(f"{runs} holds no deck of {bench}")
    for deck in decks:
        if reset_source(deck.read_text()) != reset_source(stimulus):
            raise RuntimeError(f"{deck} holds another reset than the setting's")


def job(out, setting, bench, corner, vdd, stimulus, key):
    """One signoff sim of one bench at one corner; returns (printed figures, CPU seconds, taken from an earlier run)."""
    folder = out / setting.name
    folder.mkdir(parents=True, exist_ok=True)
    done = folder / f"{bench}_{corner}.json"
    if done.is_file():
        record = json.loads(done.read_text())
        if record.get("key") == key:
            return record["printed"], record["cpu_s"], True
    if bench == "burst_duty":
        # Naming vdd keeps the npn_vce row's 2.625 V run out, and vq the 5 mVpp stretch row's
        at = ["--at", f"vdd={vdd}", "--at", f"vq={QUIET}"]
    else:
        at = ["--at", f"vpp={QUIET},{LOUD}"]
    runs = folder / f"{bench}_{corner}"
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner, *at, "-j", "1",
               "--out", str(runs)]
    log = folder / f"{bench}_{corner}.log"
    with open(log, "w") as stream:
        stream.write(" ".join(command) + "\n")
        stream.flush()
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")

    check_decks(runs, bench, stimulus)
    printed = parse_figures(text, bench)
    record = {"key": key, "printed": printed, "cpu_s": cpu, "status": os.waitstatus_to_exitcode(status)}
    done.write_text(json.dumps(record, indent=1))
    return printed, cpu, False


def row_of(setting, corner, vdd, printed):
    duty_bench, settle_bench = printed.get("burst_duty", {}), printed.get("atc_settle", {})
    errors = figure(duty_bench, corner, "bit_errors", vdd=vdd, vq=QUIET)
    duty = figure(duty_bench, corner, "duty_pct", vdd=vdd, vq=QUIET)
    row = {"setting": setting.name, "end_ns": f"{setting.end * 1e9:g}", "length_ns": f"{setting.length * 1e9:g}",
           "corner": corner, "bit_errors": "" if errors is None else f"{errors[1]:g}",
           "duty_least_pct": "" if duty is None else f"{duty[0]:.3f}",
           "duty_greatest_pct": "" if duty is None else f"{duty[1]:.3f}"}
    for amplitude, column in ((QUIET, "thr_err_10mv_pct"), (LOUD, "thr_err_600mv_pct")):
        error = figure(settle_bench, corner, "thr_err_pct", vpp=amplitude)
        row[column] = "" if error is None else f"{error[1]:.3f}"
    # at the corner's own supply, so it is shown but judges nothing: the device limit's row is at 2.625 V
    vce = figure(duty_bench, corner, "vce_max_v", vdd=vdd, vq=QUIET)
    row["vce_max_v"] = "" if vce is None else f"{vce[1]:.3f}"
    return row


def sweep(out, settings=SETTINGS, corners=CORNERS, jobs=PARALLEL):
    """Runs every setting, one after the other, because the decks include one stimulus folder; returns (rows, CPU s)."""
    supplies = corner_supplies()
    others = run_inputs()
    DECKS.mkdir(parents=True, exist_ok=True)
    for bench in SWEPT:
        (DECKS / f"{bench}.sp").write_text(sweep_deck(bench))
    rows, cpu = [], 0.0
    for setting in settings:
        texts = {}
        STIM.mkdir(parents=True, exist_ok=True)
        for bench in SWEPT:
            texts[bench] = setting.sequence(bench).text()
            (STIM / f"{bench}.inc").write_text(texts[bench])
        printed = {}
        # burst_duty first, as it takes several times longer than atc_settle
        cases = [(bench, corner) for bench in SWEPT for corner in corners]
        with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
            futures = {pool.submit(job, out, setting, bench, corner, supplies[corner], texts[bench],
                                   inputs_key(others, [texts[bench], bench, corner])): (bench, corner)
                       for bench, corner in cases}
            for future in concurrent.futures.as_completed(futures):
                bench, corner = futures[future]
                found, seconds, reused = future.result()
                printed.setdefault(bench, {}).update(found)
                cpu += 0 if reused else seconds
                print(f"{setting.name:<24s} {bench:<10s} {corner:<9s} {seconds:6.0f} CPU s{' (earlier run)' if reused else ''}",
                      flush=True)
        rows += [row_of(setting, corner, supplies[corner], printed) for corner in corners]
    return rows, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/rst_window")
    parser.add_argument("--table", default="doc/rst_window.csv")
    parser.add_argument("--jobs", type=int, default=PARALLEL, choices=range(1, PARALLEL + 1))
    options = parser.parse_args()
    bounds = limits()
    rows, cpu = sweep(Path(options.out).resolve(), jobs=options.jobs)
    rows = [judge(row, bounds) for row in rows]
    write_table(options.table, rows)
    print(f"{cpu / 60:.1f} CPU-minutes in new runs")
    print(" | ".join(COLUMNS))
    for row in rows:
        print(" | ".join(row[name] for name in COLUMNS))
    for line in summary(rows):
        print(line)
    missing = [f"{row['setting']} {row['corner']}" for row in rows
               if "" in (row["bit_errors"], row["duty_least_pct"], row["thr_err_10mv_pct"], row["thr_err_600mv_pct"])]
    if missing:
        sys.exit(f"rst_window: figures missing at {', '.join(missing)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"rst_window: {error}")
