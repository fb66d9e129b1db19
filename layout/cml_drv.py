#!/usr/bin/env python3
# CML output driver layout, flat in one cell
import sys
import tempfile

import gdstk

from draw import ACTIV, CONT, M1, M2, M3, M4, M5, POLY, PSD, V1, V2, V3, V4, VIA_LAYERS, box, contacts, grid, make_pcells, mos_geometry, pin, via, write

# Each Nx=10 transistor is drawn as two Nx=5 units, and the tail XM1 as four quarters, two on each side
# of the pair. LVS merges both back into the schematic's devices.
SIZES = {
    "unit": ("npn13G2", 5),
    "load": ("rppd", 4, 1.27),
    "quarter": ("nmosHV", 400, 1, 40),
    "diode": ("nmosHV", 10, 1, 2),
}

# output pair, A B B A: (collector, base)
UNITS = [("outn", "ip"), ("outp", "in"), ("outp", "in"), ("outn", "ip")]
UNIT_PITCH = 14.5
UNIT_LEFT, UNIT_RIGHT = -3.35, 10.75
EMITTERS = [1.85 * index for index in range(5)]
STRIP_LEFT, STRIP_RIGHT = -0.925, 8.325

# emitter strip of the units, and the tail strap at the same height
TAIL = (-0.785, 0.77)

# tracks and rows (y, um)
OUTP_TRACK = (5.6, 8.0)
OUTN_TRACK = (8.6, 11.0)
IP_TRACK = (-4.9, -3.9)
IN_TRACK = (-6.4, -5.4)
IB_TRACK = (-15.4, -14.6)
PAIR_TAP = (4.3, 4.9)
LOAD_Y = 15.9
VCC_BUS = (17.3, 19.2)
TOP = 19.2

HALF_GAP = 3.0
VIA_PITCH = 0.48


def finger(key):
    _, w, _, ng = SIZES[key]
    return w / ng


# source edge of the lower quarters and of the diode, whose vee buses line up
LOWER_EDGE = TAIL[0] - 0.45 - finger("quarter")


def via_array(cell, layer, x0, y0, x1, y1, offset=0.0):
    """Both metals over the rectangle and as many vias as fit, 0.29 apart (V*.b1)."""
    for metal in VIA_LAYERS[layer]:
        box(cell, metal, x0, y0, x1, y1)
    columns = int((x1 - x0 - 0.2 - 0.19 - offset) / VIA_PITCH) + 1
    rows = int((y1 - y0 - 0.2 - 0.19) / VIA_PITCH) + 1
    left = (x0 + x1) / 2 - (columns - 1) * VIA_PITCH / 2 + offset / 2
    bottom = (y0 + y1) / 2 - (rows - 1) * VIA_PITCH / 2
    for column in range(columns):
        for row in range(rows):
            x, y = grid(left + column * VIA_PITCH), grid(bottom + row * VIA_PITCH)
            box(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# V2 and V4 arrays sit half a pitch off those below, so that no via lands on the one under it
def stack(cell, x0, y0, x1, y1, layers):
    for layer in layers:
        via_array(cell, layer, x0, y0, x1, y1, offset=VIA_PITCH / 2 if layer in (V2, V4) else 0.0)


def span(edge, near, far, outward):
    """A y range from `near` to `far` um beyond a device edge, outward being +1 (up) or -1 (down)."""
    a, b = edge + outward * near, edge + outward * far
    return min(a, b), max(a, b)


def mos(top, cells, key, x, y, drain_up, gate_left, drain_bus):
    """A MOS PCell at (x, y) with its drain stripes to a bus on one side, and source stripes, gate bar and
    substrate tap on the other. Returns the source bus, the part of it clear of the tap, the gate pad
    centre and the width."""
    _, w, _, ng = SIZES[key]
    height, stripes, gate_end, width = mos_geometry(cells[key], w, ng)
    top.add(gdstk.Reference(cells[key], (x, y)))
    drain_edge, source_edge = (y + height, y) if drain_up else (y, y + height)
    out = 1 if drain_up else -1

    # drain stripes to their bus
    low, high = span(drain_edge, 0, drain_bus[0], out)
    for stripe in stripes[1::2]:
        box(top, M1, x + stripe, low, x + stripe + 0.16, high)
    low, high = span(drain_edge, *drain_bus, out)
    box(top, M1, x + 0.07, low, x + width - 0.07, high)

    # source stripes, bus and substrate tap
    low, high = span(source_edge, 0, 1.0, -out)
    for stripe in stripes[0::2]:
        box(top, M1, x + stripe, low, x + stripe + 0.16, high)
    bus = span(source_edge, 1.0, 2.3, -out)
    box(top, M1, x + 0.07, bus[0], x + width - 0.07, bus[1])
    tap = span(source_edge, 1.7, 2.3, -out)
    box(top, ACTIV, x, tap[0], x + width, tap[1])
    low, high = span(source_edge, 1.5, 2.5, -out)
    box(top, PSD, x - 0.2, low, x + width + 0.2, high)
    contacts(top, x + 0.1, tap[0], x + width - 0.1, tap[1])

    # gate bar with its contact at one end
    bar = span(source_edge, 0.1, 0.55, -out)
    middle = (bar[0] + bar[1]) / 2
    if gate_left:
        box(top, POLY, x - 1.25, bar[0], x + gate_end, bar[1])
        box(top, CONT, x - 0.75, middle - 0.08, x - 0.59, middle + 0.08)
        box(top, M1, x - 1.25, bar[0], x - 0.44, bar[1])
        pad = x - 0.845
    else:
        box(top, POLY, x + 0.34, bar[0], x + width + 1.25, bar[1])
        box(top, CONT, x + width + 0.59, middle - 0.08, x + width + 0.75, middle + 0.08)
        box(top, M1, x + width + 0.44, bar[0], x + width + 1.25, bar[1])
        pad = x + width + 0.845
    clear = span(source_edge, 1.05, 1.6, -out)
    return bus, clear, (pad, middle), width


def tail_half(top, cells, x, inner_left):
    """Two quarters of XM1 around a shared drain bus on the tail strap, their gates tied at the outer end."""
    drain_bus = (0.45, 0.45 + TAIL[1] - TAIL[0])
    lower, lower_clear, lower_pad, width = mos(top, cells, "quarter", x, LOWER_EDGE, True, not inner_left, drain_bus)
    upper, upper_clear, upper_pad, _ = mos(top, cells, "quarter", x, TAIL[1] + 0.45, False, not inner_left, drain_bus)

    # tail strap over the drain bus
    box(top, M1, x + 0.07, TAIL[0], x + width - 0.07, TAIL[1])
    stack(top, x + 0.07, TAIL[0], x + width - 0.07, TAIL[1], [V1, V2])

    # vee buses, strapped to M3 and joined at the outer end
    joiner = (x - 4.0, x - 2.0) if not inner_left else (x + width + 2.0, x + width + 4.0)
    reach = (min(joiner[0], x + 0.07), max(joiner[1], x + width - 0.07))
    for bus, clear in ((lower, lower_clear), (upper, upper_clear)):
        box(top, M1, reach[0], bus[0], reach[1], bus[1])
        stack(top, x + 0.07, clear[0], x + width - 0.07, clear[1], [V1])
        stack(top, x + 0.07, bus[0], x + width - 0.07, bus[1], [V2])
        stack(top, joiner[0], bus[0], joiner[1], bus[1], [V1, V2])
        box(top, M3, reach[0], bus[0], reach[1], bus[1])
    box(top, M3, joiner[0], lower[0], joiner[1], upper[1])

    # ib down to its track
    pad_x = lower_pad[0]
    for _, y in (lower_pad, upper_pad):
        via(top, V1, pad_x, y)
    box(top, M2, pad_x - 0.2, IB_TRACK[0], pad_x + 0.2, upper_pad[1] + 0.2)
    return joiner, upper


def pair(top, cells):
    for index, (collector, base) in enumerate(UNITS):
        x = index * UNIT_PITCH
        top.add(gdstk.Reference(cells["unit"], (x, 0)))

        # collector strip up to its plate on M3
        box(top, M1, x + STRIP_LEFT, 1.02, x + STRIP_RIGHT, 2.3)
        via_array(top, V1, x + STRIP_LEFT, 1.5, x + STRIP_RIGHT, 2.0)
        box(top, M2, x + STRIP_LEFT, 1.02, x + STRIP_RIGHT, 3.3)
        via_array(top, V2, x + STRIP_LEFT, 2.3, x + STRIP_RIGHT, 3.3, offset=VIA_PITCH / 2)
        track = OUTP_TRACK if collector == "outp" else OUTN_TRACK
        box(top, M3, x + STRIP_LEFT, 1.02, x + STRIP_RIGHT, track[1])
        via_array(top, V3, x + STRIP_LEFT, track[0], x + STRIP_RIGHT, track[1])

        # base strip down to its track
        middle = x + EMITTERS[2]
        track = IP_TRACK if base == "ip" else IN_TRACK
        box(top, M1, middle - 1.0, track[0], middle + 1.0, -1.02)
        via_array(top, V1, middle - 1.0, track[0], middle + 1.0, track[1])

        # tail: V2 between the emitters' own V1
        for emitter in EMITTERS[:-1]:
            for y in (-0.25, 0.235):
                box(top, V2, x + emitter + 0.925 - 0.095, y - 0.095, x + emitter + 0.925 + 0.095, y + 0.095)
        if index:
            stack(top, x - UNIT_PITCH + STRIP_RIGHT, TAIL[0], x + STRIP_LEFT, TAIL[1], [V2])
    right = (len(UNITS) - 1) * UNIT_PITCH
    box(top, M3, STRIP_LEFT, TAIL[0], right + STRIP_RIGHT, TAIL[1])

    # output and input tracks across the pair
    for track in (OUTP_TRACK, OUTN_TRACK):
        box(top, M4, STRIP_LEFT, track[0], right + STRIP_RIGHT, track[1])
    for track in (IP_TRACK, IN_TRACK):
        box(top, M2, EMITTERS[2] - 1.0, track[0], right + EMITTERS[2] + 1.0, track[1])

    # substrate tap above the pair
    box(top, ACTIV, UNIT_LEFT, PAIR_TAP[0], right + UNIT_RIGHT, PAIR_TAP[1])
    box(top, PSD, UNIT_LEFT - 0.2, PAIR_TAP[0] - 0.2, right + UNIT_RIGHT + 0.2, PAIR_TAP[1] + 0.2)
    box(top, M1, UNIT_LEFT, PAIR_TAP[0], right + UNIT_RIGHT, PAIR_TAP[1])
    contacts(top, UNIT_LEFT + 0.1, PAIR_TAP[0], right + UNIT_RIGHT - 0.1, PAIR_TAP[1])
    return UNIT_LEFT, right + UNIT_RIGHT


def build(output):
    with tempfile.TemporaryDirectory() as work:
        cells = make_pcells(SIZES, work)
    top = gdstk.Cell("cml_drv")

    left, right = pair(top, cells)
    centre = (left + right) / 2

    # tail halves either side, joined by the strap through the emitters
    _, w, _, ng = SIZES["quarter"]
    width = mos_geometry(cells["quarter"], w, ng)[3]
    left_x = left - HALF_GAP - width
    right_x = right + HALF_GAP
    left_joiner, upper = tail_half(top, cells, left_x, False)
    right_joiner, _ = tail_half(top, cells, right_x, True)
    box(top, M2, left_x + width - 0.07, TAIL[0], right_x + 0.07, TAIL[1])
    box(top, M3, left_x + width - 0.07, TAIL[0], right_x + 0.07, TAIL[1])
    stack(top, left_x + width, TAIL[0], STRIP_LEFT, TAIL[1], [V2])
    stack(top, (len(UNITS) - 1) * UNIT_PITCH + STRIP_RIGHT, TAIL[0], right_x, TAIL[1], [V2])

    # vee across the top, and the pair's tap up to it
    box(top, M3, left_joiner[0], upper[0], right_joiner[1], upper[1])
    stack(top, centre - 0.75, PAIR_TAP[0], centre + 0.75, PAIR_TAP[1], [V1, V2])
    box(top, M3, centre - 0.75, PAIR_TAP[0], centre + 0.75, upper[0])
    pin(top, M3, "vee", left_joiner[0], upper[0], left_joiner[1], upper[1])

    # diode XM0 under the pair, between the bases of the first two units
    diode_x = 9.5
    diode_bus = (0.45, 0.95)
    bus, _, pad, _ = mos(top, cells, "diode", diode_x, LOWER_EDGE, True, True, diode_bus)
    drain = span(LOWER_EDGE + finger("diode"), *diode_bus, 1)
    box(top, M1, diode_x - 1.25, pad[1] - 0.2, diode_x - 0.85, drain[1])
    box(top, M1, diode_x - 1.25, drain[0], diode_x + 0.5, drain[1])
    box(top, M1, left_x + width - 0.07, bus[0], diode_x + 0.07, bus[1])
    via(top, V1, pad[0], pad[1])
    box(top, M2, pad[0] - 0.2, IB_TRACK[0], pad[0] + 0.2, pad[1] + 0.2)

    # ib along the bottom to the gate ends of both halves
    box(top, M2, left_x - 1.045, IB_TRACK[0], right_x + width + 1.045, IB_TRACK[1])
    pin(top, M2, "ib", pad[0] - 0.6, IB_TRACK[0], pad[0] + 0.6, IB_TRACK[1])

    # inputs to the bottom edge
    for net, track, x in (("ip", IP_TRACK, centre - 3.0), ("in", IN_TRACK, centre + 3.0)):
        via_array(top, V2, x - 0.6, track[0], x + 0.6, track[1])
        box(top, M3, x - 0.6, IB_TRACK[0], x + 0.6, track[1])
        pin(top, M3, net, x - 0.6, IB_TRACK[0], x + 0.6, IB_TRACK[0] + 1.2)

    # loads side by side above the pair, each output on M5 from its track up through its load's pad
    load_width = SIZES["load"][1]
    for net, track, x in (("outp", OUTP_TRACK, centre - 1.0 - load_width), ("outn", OUTN_TRACK, centre + 1.0)):
        top.add(gdstk.Reference(cells["load"], (x, LOAD_Y)))
        box(top, M1, x + 0.02, LOAD_Y - 1.6, x + load_width - 0.02, LOAD_Y - 0.13)
        stack(top, x, LOAD_Y - 1.6, x + load_width, LOAD_Y - 0.6, [V1, V2, V3, V4])
        box(top, M1, x + 0.02, LOAD_Y + 1.4, x + load_width - 0.02, LOAD_Y + 2.9)
        stack(top, x, LOAD_Y + 1.9, x + load_width, LOAD_Y + 2.9, [V1, V2])
        via_array(top, V4, x, track[0], x + load_width, track[1], offset=VIA_PITCH / 2)
        box(top, M5, x, track[0], x + load_width, TOP)
        pin(top, M5, net, x, TOP - 0.8, x + load_width, TOP)
    box(top, M3, centre - 7.0, VCC_BUS[0], centre + 7.0, VCC_BUS[1])
    pin(top, M3, "vcc", centre - 7.0, VCC_BUS[1] - 0.8, centre - 5.5, VCC_BUS[1])

    write(top, output)
    return (right_joiner[1] - left_joiner[0]), TOP - IB_TRACK[0]


if __name__ == "__main__":
    width, height = build(sys.argv[1])
    print(f"cml_drv: {width:.1f} x {height:.1f} um")
