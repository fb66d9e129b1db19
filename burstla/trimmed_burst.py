"""Main function after the circuit's own trim: search in the dark, then a loud burst, the guard and a quiet preamble."""

import sys
import time

import numpy as np

from burstla import post, stimuli, trim_bench, wave
from burstla.trim_bench import BenchError

LOUD_VPP = 0.6
QUIET_VPP = 0.010
LOUD_BITS = stimuli.preamble(32) + stimuli.prbs7(32)
QUIET_BITS = stimuli.preamble(32)
DARK_AFTER_SEARCH = 30e-9
# The dark search needs no fine step. At tt a 100 ps limit gave the same duty cycles as 10 ps
# within 0.01 points, in 201 s of CPU time against 318 s at 20 ps.
MAX_STEP = 100e-12


def timing():
    """End of the search, starts of the loud and the quiet burst, and the run's end."""
    done, _, _, _ = trim_bench.timing()
    loud = done + DARK_AFTER_SEARCH
    quiet = loud + len(LOUD_BITS) * stimuli.BIT + stimuli.GUARD
    return done, loud, quiet, quiet + len(QUIET_BITS) * stimuli.BIT + 1e-9


def resets():
    """rst windows: the guard's timing before each burst, and low through the search."""
    _, loud, quiet, _ = timing()
    return [(start - stimuli.RESET_START, start - stimuli.RESET_END) for start in (loud, quiet)]


def stimulus():
    _, loud, quiet, _ = timing()
    return [
        stimuli.source("first", "stim_first", stimuli.pattern_steps(LOUD_BITS, loud)),
        stimuli.source("second", "stim_second", stimuli.pattern_steps(QUIET_BITS, quiet)),
        stimuli.source("reset", "stim_reset", stimuli.pulse_steps(resets()), stimuli.RESET_EDGE),
    ]


def deck(header, netlist, vdd_dig):
    _, _, _, stop = timing()
    lines = trim_bench.front("* ovalo-burst trimmed burst: search, loud burst, guard, quiet preamble", header, netlist)
    lines += ["* TIA model, dark during the search, 50 ohm a side", *stimulus(),
              f"bdiff diff 0 v = {LOUD_VPP} * v(stim_first) + {QUIET_VPP} * v(stim_second)"]
    lines += trim_bench.source(rst="brst rstsrc 0 v = {vdd} * v(stim_reset)")
    lines += trim_bench.search(vdd_dig)
    lines += [f"rdrive_{name} {name}_d {name} 100" for name in ("thalf", "t4", "t3", "t2", "t1", "t0")]
    lines += trim_bench.device()
    lines += [
        ".control",
        "set filetype=binary",
        "save outp outn t4 t3 t2 t1 t0 thalf done",
        f"tran {MAX_STEP:.3g} {stop:.4g} 0 {MAX_STEP:.3g}",
        "write trimmed_burst.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def held_code(moments, waves, vdd_dig, after):
    """The code on the DAC pins from `after` to the end. It fails if the code moves, done falls or thalf rises."""
    names = [f"t{bit}" for bit in range(trim_bench.BITS)] + ["thalf", "done"]
    missing = [name for name in names if name not in waves]
    if missing:
        raise BenchError(f"the raw file holds no {', '.join(missing)}")
    window = moments >= after
    if not window.any():
        raise BenchError("the run ends before the search does")
    high = {name: waves[name][window] > vdd_dig / 2 for name in names}
    codes = sum(high[f"t{bit}"].astype(int) << bit for bit in range(trim_bench.BITS))
    if np.any(codes != codes[0]):
        raise BenchError(f"the code moved from {codes[0]} after the search ended (seen {sorted(set(codes.tolist()))})")
    if not high["done"].all() or high["thalf"].any():
        raise BenchError("done fell or thalf rose after the search ended")
    return int(codes[0])


def main():
    started = time.time()
    try:
        header, netlist, folder, vdd_dig = trim_bench.signoff_environment()
        trim_bench.link_library(folder)
        trim_bench.simulate(folder, "trimmed_burst", deck(header, netlist, vdd_dig))
        moments, waves = wave.read_raw(folder / "trimmed_burst.raw")
        done, _, quiet, _ = timing()
        # the last decision reaches the pins about 1.2 ns after done, so the check starts half a clock later
        code = held_code(moments, waves, vdd_dig, done + trim_bench.CLOCK_PERIOD / 2)
        print(f"code = {code}")
        post.quiet_figures(moments, post.output(waves), QUIET_BITS, quiet)
    except (BenchError, wave.WaveError) as error:
        print(f"trimmed_burst: {error}", file=sys.stderr)
        return 1
    print(trim_bench.cpu_time(started))
    return 0


if __name__ == "__main__":
    sys.exit(main())
