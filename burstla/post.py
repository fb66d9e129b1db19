"""Figures of the whole-circuit benches, read from the raw file that each deck writes into its run folder."""

import csv
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, stimuli
from .wave import WaveError, read_raw

PROBES = Path(__file__).resolve().parent.parent / "benches" / "probes" / "npn_vce.csv"
LV_PROBES = PROBES.with_name("lv_pairs.csv")
TERMINALS = ("drain", "gate", "source", "bulk")

# Nets that swing between vee and vdd_dig. A pair of them sees vdd_dig at most, up to 1.32 V at fast_hot,
# as the trim logic's own standard cells do, so only pairs with an analog net are held to 1.2 V.
LOGIC = {"0", "vdd_dig", "t4", "t3", "t2", "t1", "t0", "thalf", "pol", "xdut.xpol.y", "xdut.xpol.z"}
QUIET_FIRST = 15  # the 16th bit of the quiet burst's preamble
PRBS_FIRST = 32  # the PRBS7 after a 32-bit preamble


def output(waves):
    if "outp" not in waves or "outn" not in waves:
        raise WaveError("the raw file holds no outp and outn")
    return waves["outp"] - waves["outn"]


def second_start(name):
    return next(one.second_start for one in stimuli.sequences() if one.name == name)


def vce_table(waves, probes=PROBES):
    """(instance, largest Vce) of every npn13G2, largest first."""
    found = []
    for instance, collector, emitter in probe_rows(probes, ("instance", "collector", "emitter")):
        vce = node_wave(waves, collector, instance) - node_wave(waves, emitter, instance)
        found.append((instance, float(np.max(vce))))
    return sorted(found, key=lambda pair: -pair[1])


def probe_rows(probes, columns):
    rows = [row for row in csv.reader(line for line in Path(probes).read_text().split("\n") if line and line[0] != "#")]
    if len(rows) < 2 or rows[0] != list(columns) or any(len(row) != len(columns) for row in rows[1:]):
        raise WaveError(f"{probes}: expected a header {','.join(columns)} and one row a device")
    return rows[1:]


def node_wave(waves, node, instance):
    if node == "0":
        return 0.0
    if node not in waves:
        raise WaveError(f"the raw file lacks {node}, a node of {instance}; rebuild benches/probes")
    return waves[node]


def lv_table(waves, probes=LV_PROBES):
    """(instance, largest voltage across a pair of its terminals, the pair) of every thin-oxide MOS, largest first.

    Pairs of two logic nets are left out (see LOGIC)."""
    found = []
    for instance, *nodes in probe_rows(probes, ("instance", *TERMINALS)):
        worst = (0.0, "none")
        for first in range(4):
            for second in range(first + 1, 4):
                if nodes[first] in LOGIC and nodes[second] in LOGIC:
                    continue
                across = node_wave(waves, nodes[first], instance) - node_wave(waves, nodes[second], instance)
                value = float(np.max(np.abs(across)))
                if value > worst[0]:
                    worst = (value, f"{TERMINALS[first]}-{TERMINALS[second]}")
        found.append((instance, *worst))
    return sorted(found, key=lambda row: -row[1])


def print_lv(waves):
    table = lv_table(waves)
    print("largest voltage across a pair of terminals of each thin-oxide MOS (V)")
    for instance, value, pair in table:
        print(f"  {instance:<40s} {value:.3f} {pair}")
    print(f"lv_max_v = {table[0][1]:.4f}")


def received_errors(time, out, bits, start, first):
    """Bit errors from index `first`; an output that does not follow the data is decided with no latency."""
    try:
        errors, delay = measure.bit_errors(time, out, bits, start, first)
        print(f"latency_ps = {delay * 1e12:.1f}")
        return errors
    except WaveError as error:
        print(f"the output does not follow the data ({error}); bits are decided with no latency")
        return measure.errors_at(time, out, bits, start, 0.0, first)


def quiet_figures(time, out, bits, start):
    """bit_errors and duty_pct of a quiet 1010 burst that starts at `start`, from its 16th bit."""
    print(f"bit_errors = {received_errors(time, out, bits, start, QUIET_FIRST)}")
    try:
        for duty in measure.duty_cycles(time, out, bits, start, QUIET_FIRST):
            print(f"duty_pct = {duty:.3f}")
    except WaveError as error:
        print(f"no duty cycle: {error}")
        print("duty_pct = nan")


def burst_duty(folder):
    time, waves = read_raw(Path(folder) / "burst_duty.raw")
    quiet_figures(time, output(waves), stimuli.sent_bits("burst_duty"), second_start("burst_duty"))
    table = vce_table(waves)
    print("largest Vce of each npn13G2 (V)")
    for instance, vce in table:
        print(f"  {instance:<40s} {vce:.3f}")
    print(f"vce_max_v = {table[0][1]:.4f}")
    print_lv(waves)


def dac_levels(folder):
    _, waves = read_raw(Path(folder) / "dac_levels.raw")
    print_lv(waves)


def prbs(folder):
    time, waves = read_raw(Path(folder) / "prbs.raw")
    out, bits, start = output(waves), stimuli.sent_bits("prbs"), second_start("prbs")
    supply = next((name for name in ("i(vvcc)", "vvcc#branch") if name in waves), None)
    if not supply:
        raise WaveError("the raw file holds no supply current i(vvcc)")
    window = (time > start) & (time < start + len(bits) * stimuli.BIT)
    print(f"icc_ma = {-1e3 * np.mean(waves[supply][window]):.3f}")
    print(f"errors = {received_errors(time, out, bits, start, PRBS_FIRST)}")
    try:
        high, low = measure.levels(time, out, bits, start, PRBS_FIRST)
        rise, fall = measure.edge_times(time, out, bits, start, PRBS_FIRST)
    except WaveError as error:
        print(f"no output levels or edges: {error}")
        print("vppd_mv = nan\nrise_ps = nan\nfall_ps = nan")
        return
    print(f"vppd_mv = {1e3 * (high - low):.2f}")
    print(f"rise_ps = {rise * 1e12:.2f}")
    print(f"fall_ps = {fall * 1e12:.2f}")


if __name__ == "__main__":
    benches = {"burst_duty": burst_duty, "prbs": prbs, "dac_levels": dac_levels}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: python3 -m burstla.post {'|'.join(benches)}")
    benches[sys.argv[1]](os.environ.get("SIGNOFF_DIR", "."))
