"""Trim bench: the offset search on the whole circuit through d_cosim, then the sine null."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from burstla import null, wave

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "sar_trim_cosim.so"

CLOCK_PERIOD = 20e-9
FIRST_EDGE = 10e-9
START_EDGE = 50e-9
VOTES = 1
BITS = 5
SINE_AMPLITUDE = 2e-3
COARSE_AMPLITUDE = 40e-3
SINE_FREQUENCY = 625e6
SINE_SETTLE_PERIODS = 2
NULL_PERIODS = 10
MINUTES = 15
# The dark search needs no fine step, and the null's edges set their own. Over ten samples at tt and ten
# at slow_cold a 200 ps limit ended on the same codes as 20 ps and moved the null by under 1 uV.
MAX_STEP = 200e-12

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"no such command|unable to open|cannot open|undefined parameter|"
                   r"too (few|many) parameters", re.I | re.M)


class BenchError(RuntimeError):
    """The run failed or a figure cannot be measured."""


def timing(coarse=False):
    """Times of the search's end, the sine's start, the null window's start and the run's end.

    The run ends after the first null, or after the coarse one when `coarse` is set.
    """
    cycles_per_bit = 2 + VOTES
    done = START_EDGE + BITS * cycles_per_bit * CLOCK_PERIOD
    sine = done + CLOCK_PERIOD
    window = sine + SINE_SETTLE_PERIODS / SINE_FREQUENCY
    last = coarse_window(window) if coarse else window
    return done, sine, window, last + NULL_PERIODS / SINE_FREQUENCY + 1e-9


def coarse_window(window):
    """Start of the second null, whose larger sine reads an offset that the trim could not cancel."""
    return window + (NULL_PERIODS + SINE_SETTLE_PERIODS) / SINE_FREQUENCY


def top_level(path=ROOT / "spice" / "burst_la.spice"):
    """The burst_la subcircuit alone; the cells come from the netlist that signoff gives."""
    text = Path(path).read_text()
    found = re.search(r"(?ims)^\.subckt\s+burst_la\b.*?^\.ends\b[^\n]*", text)
    if not found:
        raise BenchError(f"{path}: no .subckt burst_la")
    return found[0]


def front(title, header, netlist):
    """Title, the signoff header and netlist, the top level and the supplies."""
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        top_level(),
        ".param vcm={vdd - 0.6}",
        "",
        "* supplies and bias",
        "vvcc vcc 0 {vdd}",
        "vvdd vdd_dig 0 {vdd_dig}",
        "ibias vcc ibias 100u",
        "",
    ]


def source(rst="vrst rstsrc 0 0"):
    """The TIA model around a differential source at node diff, 50 ohm a side, and rst through 50 ohm."""
    return [
        "bsrcp srcp 0 v = vcm + v(diff) / 2",
        "bsrcn srcn 0 v = vcm - v(diff) / 2",
        "rsrcp srcp inp 50",
        "rsrcn srcn inn 50",
        rst,
        "rrst rstsrc rst 50",
        "",
    ]


def search(vdd_dig):
    """The tester's clock, reset and trim_start, and sar_trim through d_cosim driving the code pins."""
    half = vdd_dig / 2
    start_high = START_EDGE - CLOCK_PERIOD / 2
    return [
        "* tester",
        f"vclk clk 0 pulse(0 {vdd_dig} {FIRST_EDGE} 100p 100p {CLOCK_PERIOD / 2 - 100e-12} {CLOCK_PERIOD})",
        f"vreset reset 0 pwl(0 {vdd_dig} 25n {vdd_dig} 25.1n 0)",
        f"vstart start 0 pwl(0 0 {start_high} 0 {start_high + 100e-12} {vdd_dig} "
        f"{start_high + CLOCK_PERIOD} {vdd_dig} {start_high + CLOCK_PERIOD + 100e-12} 0)",
        f"vone one 0 {vdd_dig}",
        "vzero zero 0 0",
        "",
        "* search logic, with the vote count set to one",
        "ain [clk reset start pol zero zero zero zero zero one] [dclk dreset dstart dpol dv5 dv4 dv3 dv2 dv1 dv0] bridge_in",
        f".model bridge_in adc_bridge in_low={half} in_high={half} rise_delay=100p fall_delay=100p",
        "asearch [dclk dreset dstart dpol dv5 dv4 dv3 dv2 dv1 dv0] [ddone dthalf dt4 dt3 dt2 dt1 dt0] search",
        '.model search d_cosim simulation="./sar_trim_cosim.so"',
        "aout [ddone dthalf dt4 dt3 dt2 dt1 dt0] [done thalf_d t4_d t3_d t2_d t1_d t0_d] bridge_out",
        f".model bridge_out dac_bridge out_low=0 out_high={vdd_dig} t_rise=100p t_fall=100p",
    ]


def device():
    """The circuit and its output load."""
    return [
        "",
        "xdut inp inn outp outn rst ibias t4 t3 t2 t1 t0 thalf pol vcc vdd_dig 0 burst_la",
        "",
        "* load",
        "rload outp outn 100",
        "cloadp outp 0 0.2p",
        "cloadn outn 0 0.2p",
        "",
    ]


def deck(header, netlist, vdd_dig, sweep=False, coarse=False):
    done, sine, window, stop = timing(coarse)
    lines = front("* ovalo-burst trim search and null", header, netlist)
    lines += [
        "* TIA model, dark during the search, then the null sine, 50 ohm a side",
        f"vsig unit 0 sin(0 1 {SINE_FREQUENCY} {sine} 0 0)",
        f"bsig diff 0 v = v(unit) * (time < {coarse_window(window) - SINE_SETTLE_PERIODS / SINE_FREQUENCY} "
        f"? {SINE_AMPLITUDE} : {COARSE_AMPLITUDE})",
    ]
    lines += source()
    lines += search(vdd_dig)
    names = ["thalf", "t4", "t3", "t2", "t1", "t0"]
    if sweep:
        # code sweep: a selector that the control section switches from the logic to fixed levels
        lines += ["vselect select 0 0"] + [f"vsweep_{name} sweep_{name} 0 0" for name in names]
        lines += [f"bmux_{name} {name}_m 0 v = v(select) > 0.5 ? v(sweep_{name}) : v({name}_d)" for name in names]
        lines += [f"rdrive_{name} {name}_m {name} 100" for name in names]
    else:
        lines += [f"rdrive_{name} {name}_d {name} 100" for name in names]
    lines += device()
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save outp outn pol t4 t3 t2 t1 t0 thalf done",
        f"tran 20p {stop:.4g} 0 {MAX_STEP:.3g}",
        "wrdata trim.txt v(outp) v(outn) v(pol) v(t4) v(t3) v(t2) v(t1) v(t0) v(thalf) v(done)",
    ]
    if sweep:
        lines += ["save outp outn", "alter vselect dc=1", f"alter vsweep_thalf dc={vdd_dig}"]
        for code in range(32):
            lines += [f"alter vsweep_t{bit} dc={vdd_dig if code >> bit & 1 else 0}" for bit in range(BITS)]
            lines += ["op", f"echo sweep {code} $&v(outp) $&v(outn)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_code(path, vdd_dig):
    """Final code, and thalf and done at the end of the run."""
    _, columns = wave.read(path)
    try:
        level = {name: columns[f"v({name})"][-1] > vdd_dig / 2 for name in ("t4", "t3", "t2", "t1", "t0", "thalf", "done")}
    except KeyError as error:
        raise BenchError(f"{path}: no column {error}") from None
    code = sum(level[f"t{bit}"] << bit for bit in range(BITS))
    return code, level["thalf"], level["done"]


def read_sweep(log):
    """{code: v(outp) - v(outn)} from the sweep lines of the log."""
    found = {int(code): float(outp) - float(outn)
             for code, outp, outn in re.findall(r"(?m)^sweep (\d+) (\S+) (\S+)\s*$", log)}
    if sorted(found) != list(range(32)):
        raise BenchError(f"the code sweep gave {len(found)} of 32 points")
    return found


def sweep_best(outputs):
    """The code nearest the chain's DC null, from outputs taken with thalf high.

    With thalf high each code sits half an LSB low, so the last code whose output is still
    below zero is the one nearest the null; the chain limits too hard to compare magnitudes.
    """
    below = [code for code, output in outputs.items() if output < 0]
    return max(below, default=0)


def link_library(folder):
    """Link the d_cosim library into the run folder, where the deck looks for it."""
    if not LIBRARY.is_file():
        raise BenchError(f"{LIBRARY} is missing; build it with make cosim")
    link = Path(folder) / "sar_trim_cosim.so"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(LIBRARY)


def simulate(folder, name, text, minutes=MINUTES):
    """Write name.sp into folder, run ngspice on it and return the log, which is kept as name.log."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problem = ERROR.search(log)
    if done.returncode != 0 or problem:
        reason = problem[0].strip() if problem else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed ({reason}); see {folder / f'{name}.log'}")
    return log


def run(folder, header, netlist, vdd_dig, sweep=False, coarse=False):
    """Simulate in folder; returns the log text."""
    link_library(folder)
    return simulate(folder, "trim", deck(header, netlist, vdd_dig, sweep, coarse))


def signoff_environment():
    """(header, netlist, folder, vdd_dig) from the variables that signoff sets."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise BenchError(f"{error} is not set; run it through signoff") from None
    return header, netlist, folder, float(os.environ.get("SIGNOFF_VDD_DIG", "1.2"))


def cpu_time(started):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return f"run time {usage.ru_utime + usage.ru_stime:.1f} s CPU, {time.time() - started:.1f} s wall"


def main():
    try:
        header, netlist, folder, vdd_dig = signoff_environment()
    except BenchError as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 2
    # make trim-cover sets this to compare the search with a DC sweep of all 32 codes in the same run
    sweep = os.environ.get("BURSTLA_TRIM_SWEEP") == "1"
    started = time.time()

    try:
        log = run(folder, header, netlist, vdd_dig, sweep)
        code, thalf, done = read_code(folder / "trim.txt", vdd_dig)
        if thalf or not done:
            raise BenchError(f"the search did not finish (thalf {int(thalf)}, done {int(done)})")
        print(f"code = {code}")

        if sweep:
            outputs = read_sweep(log)
            best = sweep_best(outputs)
            for key in sorted(outputs):
                print(f"sweep code {key:2d} with thalf: output {outputs[key] * 1e3:9.3f} mV")
            print(f"sweep_best_code = {best}")
            print(f"sweep_match = {int(best == code)}")

        _, _, window, _ = timing()
        try:
            offset = null.read_null(folder / "trim.txt", SINE_AMPLITUDE, SINE_FREQUENCY, window, NULL_PERIODS)
        except null.NullError as error:
            # The first run stops after the fine null, so the search is run again up to the coarse one.
            # Its deck is the same up to there, so it ends on the same code.
            print(f"the {SINE_AMPLITUDE * 1e3:g} mV null saturates ({error}); the {COARSE_AMPLITUDE * 1e3:g} mV null gives the offset")
            run(folder, header, netlist, vdd_dig, coarse=True)
            again, _, _ = read_code(folder / "trim.txt", vdd_dig)
            if again != code:
                raise BenchError(f"the run with the coarse null ended on code {again}, the first on {code}")
            offset = null.read_null(folder / "trim.txt", COARSE_AMPLITUDE, SINE_FREQUENCY, coarse_window(window), NULL_PERIODS)
    except (BenchError, wave.WaveError, null.NullError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1

    print(f"offset_mv = {abs(offset) * 1e3:.4f}")
    print(f"offset_signed_mv = {offset * 1e3:.4f}")
    print(cpu_time(started))
    return 0


if __name__ == "__main__":
    sys.exit(main())
