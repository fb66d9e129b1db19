"""Model bench: block benches of the ATC and the limiter, the model's parameters, and its settling against the transistors'."""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import model_fit, settling, wave
from .settle import SECOND_START
from .trim_bench import BenchError, cpu_time, simulate, top_level

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SETTLE_DECK = ROOT / "benches" / "atc_settle.sp"
OSDI = ROOT / "build" / "model" / "burst_la.osdi"
AMPLITUDES = (0.010, 0.600)


def deck_text(template, header, netlist, vpp=None, params=None):
    """A bench deck with the project's cell includes swapped for signoff's header and netlist.

    Relative includes are made absolute from the template's folder, and the header follows the title
    line, so that every deck runs at the corner's models, temperature and supply.
    """
    template = Path(template)
    lines = template.read_text().splitlines()
    cells = False
    body = []
    for line in lines[1:]:
        found = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if found and re.search(r"(^|/)spice/[^/]+\.spice$", found[1]):
            cells = True
            if found[1].endswith("burst_la.spice"):
                body.append(top_level())
            continue
        if found and not os.path.isabs(found[1]) and (template.parent / found[1]).exists():
            line = f".include {(template.parent / found[1]).resolve()}"
        settings = dict(params or {}, **({} if vpp is None else {"vpp": vpp}))
        name = re.match(r"(?i)^\.param\s+(\w+)\s*=", line)
        if name and name[1].lower() in settings:
            line = f".param {name[1].lower()}={settings[name[1].lower()]:g}"
        body.append(line)
    head = [lines[0], f".include {header}"] + ([f".include {netlist}"] if cells else [])
    return "\n".join(head + body) + "\n"


def run_deck(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    return simulate(folder, name, text)


def echoed(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log)
    if len(found) != 1:
        raise BenchError(f"the log gives {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]} is not a number") from None


def hold_bench(folder, header, netlist):
    """Vbe law, hold capacitance and sink, and the reset switch's gate transition (dark input)."""
    run_deck(folder, "hold", deck_text(DECKS / "hold.sp", header, netlist))
    moments, pulse = wave.read(folder / "hold_pulse.dat")
    c_hold, i_sink = model_fit.hold_and_sink(moments, pulse["hold"])
    pulled, vbe = wave.read(folder / "hold_vbe.dat", scale="i-sweep")
    vbe_1u, n_vt = model_fit.follower(pulled, vbe["vbe"], i_sink)
    gate, reset = wave.read(folder / "hold_reset.dat", scale="v-sweep")
    return {"c_hold": c_hold, "i_sink": i_sink, "vbe_1u": vbe_1u, "n_vt": n_vt}, (gate, reset["vbe"], reset["drop"])


def acquire_bench(folder, header, netlist):
    """Charging limits, amplitude steering and its time constants, and the reset level."""
    run_deck(folder, "acquire", deck_text(DECKS / "acquire.sp", header, netlist))
    moments, waves = wave.read(folder / "acquire.dat")
    common = (waves["v(inp)"] + waves["v(inn)"]) / 2
    bit = model_fit.stimuli.BIT

    # vgc over the last two bits of each steady segment, and before the reset in the 10 and 600 mVpp ones
    levels = {}
    for start, end, amplitude in model_fit.segments():
        if amplitude in model_fit.RESET_ENDS:
            end = model_fit.RESET_ENDS[amplitude] - model_fit.RESET_LENGTH
        levels[amplitude] = model_fit.mean(moments, waves["v(xatc.vgc)"], end - 2 * bit, end)

    # collector late in the dark segment, and the reset level in the dark reset
    dark_end = model_fit.segments()[2][1]
    v_col = model_fit.mean(moments, waves["col_p"], dark_end - 2 * bit, dark_end)
    reset_end = model_fit.RESET_ENDS["dark"]
    drop = model_fit.mean(moments, common - waves["v(xatc.vrst)"], reset_end - 1e-9, reset_end - 0.2e-9)
    return moments, waves, levels, v_col, drop


def fit(folder, header, netlist, temp, vdd):
    """All the model's parameters at this corner."""
    vt = model_fit.thermal_voltage(temp)
    found, reset_sweep = hold_bench(folder / "hold", header, netlist)
    moments, waves, levels, v_col, drop = acquire_bench(folder / "acquire", header, netlist)
    hold, col, vgc = waves["hold_p"], waves["col_p"], waves["v(xatc.vgc)"]
    bit = model_fit.stimuli.BIT

    # Quiet limit and collector capacitance from the first bit at 600 mVpp after 10 mVpp, with vgc's
    # mean over the limited samples. With vgc loud the collector stays out of saturation, so the loud
    # limit is the largest current in the first bit after the loud reset.
    loud_start = model_fit.segments()[1][0]
    first_bit = (loud_start, loud_start + bit)
    quiet, c_col = model_fit.collector(moments, hold, col, found["c_hold"], found["i_sink"], v_col, *first_bit)
    gate_quiet = float(np.mean(vgc[model_fit.limited_window(moments, col, v_col, *first_bit)]))
    loud_release = model_fit.RESET_ENDS[0.600] + model_fit.stimuli.RESET_EDGE / 2
    loud = model_fit.peak_charging(moments, hold, col, found["c_hold"], found["i_sink"], c_col, loud_release, loud_release + bit)
    if not loud > quiet > 0:
        raise model_fit.FitError(f"charging limits of {quiet * 1e6:.1f} uA quiet and {loud * 1e6:.1f} uA loud")

    # each steady amplitude's limit from its vgc
    limits = model_fit.limits_from_gate(levels, vdd, gate_quiet, levels[0.600], quiet, loud)
    i_quiet, i_loud, knee, width = model_fit.steering(limits, vt)

    # time constants from vgc's half-way crossings after the steps to 600 mVpp and to the dark
    def half_way(start, before, after, rising):
        middle_vgc = (levels[before] + levels[after]) / 2
        crossing = model_fit.crossing_after(moments, vgc, middle_vgc, start, rising=not rising)
        middle_limit = (limits[before] + limits[after]) / 2
        target = knee + width * np.arctanh(np.clip(2 * (middle_limit - i_quiet) / (i_loud - i_quiet) - 1, -0.999, 0.999))
        start_average = model_fit.preamble_average(before, vt)
        end_average = model_fit.preamble_average(after, vt)
        return model_fit.time_constant(crossing - start - model_fit.stimuli.EDGE / 2, start_average, end_average, target)

    tau_rise = half_way(loud_start, 0.010, 0.600, rising=True)
    tau_fall = half_way(model_fit.segments()[2][0], 0.600, 0.0, rising=False)

    gate, hold_vbe, drops = reset_sweep
    r_on, rst_on, rst_width = model_fit.reset_switch(gate, hold_vbe, drops, found["vbe_1u"], found["n_vt"],
                                                     model_fit.steered(0.0, i_quiet, i_loud, knee, width), found["i_sink"], vdd)
    c_inject = model_fit.injection(moments, hold, model_fit.RESET_ENDS["dark"] + model_fit.stimuli.RESET_EDGE / 2,
                                   found["c_hold"], rst_on)
    parameters = model_fit.Parameters(**found, i_quiet=i_quiet, i_loud=i_loud, knee=knee, knee_width=width,
                                      tau_rise=tau_rise, tau_fall=tau_fall, v_col=v_col, c_col=c_col, reset_drop=drop,
                                      r_on=r_on, rst_on=rst_on, rst_width=rst_width, c_inject=c_inject,
                                      gain=1, v_limit=1, f_pole=1e9)

    log = run_deck(folder / "limiter", "limiter", deck_text(DECKS / "limiter.sp", header, netlist))
    swept, transfer = wave.read(folder / "limiter" / "limiter_dc.dat", scale="v-sweep")
    gain, v_limit, f_pole = model_fit.limiter(echoed(log, "limiter_gain_625"), echoed(log, "limiter_f3db"),
                                              transfer["vin"], transfer["vout"])
    parameters.gain, parameters.v_limit, parameters.f_pole = gain, v_limit, f_pole
    return parameters, {"limit_10_ua": quiet * 1e6, "limit_600_ua": loud * 1e6}


def link_model(folder):
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; build it with make model")
    link = folder / OSDI.name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(OSDI)


def model_settle(folder, header, parameters, amplitude):
    """Settling time of the model on the atc_settle sequence."""
    folder.mkdir(parents=True, exist_ok=True)
    link_model(folder)
    (folder / "model_card.inc").write_text(parameters.model_card() + "\n")
    run_deck(folder, "model_settle", deck_text(DECKS / "model_settle.sp", header, None, vpp=amplitude))
    moments, waves = wave.read(folder / "model_settle.dat")
    return settling.from_waves(moments, waves, amplitude, SECOND_START, ("v(hold_p)", "v(hold_n)"))


def transistor_settle(folder, header, netlist, amplitude):
    """Settling time of the transistor atc_settle run."""
    run_deck(folder, "atc_settle", deck_text(SETTLE_DECK, header, netlist, vpp=amplitude))
    moments, waves = wave.read(folder / "atc_settle.dat")
    return settling.from_waves(moments, waves, amplitude, SECOND_START)


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model_bench: {error} is not set; run it through signoff", file=sys.stderr)
        return 2
    started = time.time()
    try:
        parameters, limits = fit(folder, header, netlist, temp, vdd)
        print("model parameters at this corner")
        print("  " + parameters.model_card())
        if "--fit" in sys.argv[1:]:
            print(f"model_gain_db = {20 * np.log10(parameters.gain):.3f}")
            print(cpu_time(started))
            return 0
        pairs = {}
        for amplitude in AMPLITUDES:
            tag = f"{amplitude * 1e3:g}mv"
            model = model_settle(folder / f"model_{tag}", header, parameters, amplitude)
            transistors = transistor_settle(folder / f"transistors_{tag}", header, netlist, amplitude)
            pairs[tag] = (model, transistors)
            print(f"settling to 15% at {amplitude * 1e3:g} mVpp: model {model * 1e9:.3f} ns, transistors {transistors * 1e9:.3f} ns")
        worst_name, worst = settling.worst_difference(pairs)
    except (BenchError, wave.WaveError, model_fit.FitError, settling.SettleError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print(f"worst at {worst_name}")
    for tag, (model, transistors) in pairs.items():
        print(f"settle_model_{tag}_ns = {model * 1e9:.4f}")
        print(f"settle_transistors_{tag}_ns = {transistors * 1e9:.4f}")
    print(f"hold_cap_pf = {parameters.c_hold * 1e12:.4f}")
    print(f"hold_sink_ua = {parameters.i_sink * 1e6:.4f}")
    print(f"limit_quiet_ua = {limits['limit_10_ua']:.2f}")
    print(f"limit_loud_ua = {limits['limit_600_ua']:.2f}")
    print(f"model_gain_db = {20 * np.log10(parameters.gain):.3f}")
    print(f"settle_err_pct = {100 * worst:.3f}")
    print(cpu_time(started))
    return 0


if __name__ == "__main__":
    sys.exit(main())
