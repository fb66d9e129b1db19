#!/usr/bin/env python3
# sub_net layout: the four 930 ohm rppd in one common-centroid row
import sys
import tempfile

import gdstk

from draw import ACTIV, M1, M2, M3, PSD, V1, V2, box, contacts, make_pcells, pin, via, write

# Each resistor of spice/sub_net.spice (w=2u l=6.9u) is drawn as two w=1u halves in parallel, which
# LVS merges back and which keep the width's end resistance, so the extracted value equals the schematic's.
SIZES = {"half": ("rppd", 1, 6.9)}

# ABCD DCBA between dummies: (resistor, bottom net, top net)
RESISTORS = {"A": ("R1", "lsp", "lap"), "B": ("R2", "pkn", "lap"), "C": ("R3", "lsn", "lan"), "D": ("R4", "pkp", "lan")}
ORDER = "ABCDDCBA"

# Every input and output track runs the full row, so each net sees the same wire whichever units it reaches.
# Each input track lies next to the other input of its own output, and the two peaks next to each other.
INPUTS = ["lsp", "pkn", "pkp", "lsn"]
OUTPUTS = ["lap", "lan"]

PITCH, BODY = 2.2, 6.9
TRACK, TRACK_PITCH = 0.5, 1.0
BOTTOM_PAD, TOP_PAD = (-0.43, -0.13), (BODY + 0.13, BODY + 0.43)


def build(output):
    with tempfile.TemporaryDirectory() as work:
        cells = make_pcells(SIZES, work)
    top = gdstk.Cell("sub_net")
    units = ["dummy", *ORDER, "dummy"]
    right = (len(units) - 1) * PITCH + 1.0
    west, east = -3.0, right + 3.0

    # tracks on Metal3, inputs below the row and outputs above it
    bottom = {net: BOTTOM_PAD[0] - 1.5 - index * TRACK_PITCH for index, net in enumerate(INPUTS)}
    upper = {net: TOP_PAD[1] + 1.5 + index * TRACK_PITCH for index, net in enumerate(OUTPUTS)}
    for net, y in bottom.items():
        box(top, M3, west, y - TRACK / 2, right, y + TRACK / 2)
        pin(top, M3, net, west, y - TRACK / 2, west + 1.0, y + TRACK / 2)
    for net, y in upper.items():
        box(top, M3, 0.0, y - TRACK / 2, east, y + TRACK / 2)
        pin(top, M3, net, east - 1.0, y - TRACK / 2, east, y + TRACK / 2)

    # units, each end dropped on Metal2 to its track
    for index, unit in enumerate(units):
        x = index * PITCH
        top.add(gdstk.Reference(cells["half"], (x, 0)))
        if unit == "dummy":
            continue
        _, low_net, high_net = RESISTORS[unit]
        for (y0, y1), y in ((BOTTOM_PAD, bottom[low_net]), (TOP_PAD, upper[high_net])):
            pad = (y0 + y1) / 2
            via(top, V1, x + 0.5, pad, pad=0.3)
            box(top, M2, x + 0.35, min(pad, y) - 0.15, x + 0.65, max(pad, y) + 0.15)
            via(top, V2, x + 0.5, y, pad=0.3)

    # substrate contact along the row; the dummies' ends tie to it
    tap = bottom[INPUTS[-1]] - 1.6
    box(top, ACTIV, 0.0, tap - 0.3, right, tap + 0.3)
    box(top, PSD, -0.2, tap - 0.5, right + 0.2, tap + 0.5)
    contacts(top, 0.1, tap - 0.3, right - 0.1, tap + 0.3)
    box(top, M1, 0.0, tap - 0.3, right, tap + 0.3)
    pin(top, M1, "vee", 0.0, tap - 0.3, 2.0, tap + 0.3)
    for x in (0.0, (len(units) - 1) * PITCH):
        box(top, M1, x + 0.02, tap, x + 0.98, TOP_PAD[1])
        box(top, M1, x + 0.02, TOP_PAD[0], x + 0.98, TOP_PAD[1])

    write(top, output)
    return east - west, upper[OUTPUTS[-1]] + TRACK / 2 - (tap - 0.5)


if __name__ == "__main__":
    width, height = build(sys.argv[1])
    print(f"sub_net: {width:.1f} x {height:.1f} um")
