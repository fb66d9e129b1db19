"""Trim DAC step at the input, read by the same sine null as the trim bench."""

import sys
import time

from burstla import null, trim_bench, wave
from burstla.trim_bench import NULL_PERIODS, SINE_AMPLITUDE, SINE_FREQUENCY, SINE_SETTLE_PERIODS, BenchError

SINE_START = 1e-9
# The chain's npn13G2 self-heat with a time constant of about 5 ns, so the second code is held
# 30 ns (six time constants) before its null is read.
CODE_SETTLE = 30e-9


def timing():
    """Start of the null window at code 10000, the code step, the window at 10001, and the run's end."""
    period = 1 / SINE_FREQUENCY
    first = SINE_START + SINE_SETTLE_PERIODS * period
    step = first + NULL_PERIODS * period
    second = step + CODE_SETTLE
    return first, step, second, second + NULL_PERIODS * period + 1e-9


def deck(header, netlist, vdd_dig):
    _, step, _, stop = timing()
    lines = trim_bench.front("* ovalo-burst trim DAC step by the sine null", header, netlist)
    lines += [
        "* TIA model, the null sine from the start, 50 ohm a side",
        f"vsig unit 0 sin(0 1 {SINE_FREQUENCY} {SINE_START} 0 0)",
        f"bsig diff 0 v = {SINE_AMPLITUDE} * v(unit)",
    ]
    lines += trim_bench.source()

    # thalf stays high, so the two codes null at -1/2 and +1/2 LSB, where the null reads best
    lines += [
        "* tester: code 10000, then 10001, thalf high",
        f"vt4 t4s 0 {vdd_dig}",
        "vt3 t3s 0 0",
        "vt2 t2s 0 0",
        "vt1 t1s 0 0",
        f"vt0 t0s 0 pwl(0 0 {step:.4g} 0 {step + 100e-12:.4g} {vdd_dig})",
        f"vthalf thalfs 0 {vdd_dig}",
    ]
    lines += [f"rdrive_{name} {name}s {name} 100" for name in ("t4", "t3", "t2", "t1", "t0", "thalf")]
    lines += trim_bench.device()
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save outp outn t0",
        f"tran 20p {stop:.4g} 0 20p",
        "wrdata dac_step.txt v(outp) v(outn) v(t0)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def step_offsets(path):
    """Input-referred offsets at code 10000 and at 10001, both with thalf high."""
    first, _, second, _ = timing()
    low = null.read_null(path, SINE_AMPLITUDE, SINE_FREQUENCY, first, NULL_PERIODS)
    high = null.read_null(path, SINE_AMPLITUDE, SINE_FREQUENCY, second, NULL_PERIODS)
    return low, high


def main():
    started = time.time()
    try:
        header, netlist, folder, vdd_dig = trim_bench.signoff_environment()
        trim_bench.simulate(folder, "dac_step", deck(header, netlist, vdd_dig))
        low, high = step_offsets(folder / "dac_step.txt")
    except (BenchError, wave.WaveError, null.NullError) as error:
        print(f"dac_step: {error}", file=sys.stderr)
        return 1

    print(f"offset_low_mv = {low * 1e3:.4f}")
    print(f"offset_high_mv = {high * 1e3:.4f}")
    print(f"dac_step_mv = {(high - low) * 1e3:.4f}")
    print(trim_bench.cpu_time(started))
    return 0


if __name__ == "__main__":
    sys.exit(main())
