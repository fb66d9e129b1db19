#!/usr/bin/env python3
# ATC core layout: amp_det and both pk_det, flat in one cell, from the kit's device cells
import sys
import tempfile

import gdstk

from draw import ACTIV, CONT, M1, M2, M3, M4, M5, NWELL, POLY, PSD, TM1, V1, V2, V3, V4, box, contacts, grid, make_pcells, mos_geometry, top_via, via, write

# Device sizes as in spice/atc_core.spice, pk_det.spice and amp_det.spice: kind, w and l (um), fingers.
# The readout followers and the source mirrors are drawn as halves, which LVS merges back.
SIZES = {
    # atc_core
    "Mib": ("nmosHV", 10, 2, 2),
    # pk_det, drawn twice
    "Mlim": ("pmosHV", 80, 0.45, 8),
    "Rcb": ("rppd", 1, 38.5),
    "Chold": ("cmim", 12.9, 12.9),
    "Mhb": ("nmosHV", 2, 20, 1),
    "Mrst": ("nmosHV", 40, 0.45, 8),
    "Msrc_half": ("nmosHV", 10, 2, 2),
    "Mpd_half": ("pmosHV", 10, 1, 2),
    "Mps": ("pmosHV", 160, 1, 32),
    "Mro_half": ("pmos", 120, 0.4, 12),
    "Mro_dummy": ("pmos", 10, 0.4, 1),
    "Mcl": ("nmosHV", 12, 0.45, 2),
    # amp_det
    "Rc": ("rppd", 1, 38.5),
    "Cmax": ("cmim", 16, 16),
    "Mmax": ("nmosHV", 8, 2, 2),
    "Mrep": ("nmosHV", 8, 2, 2),
    "Cset": ("cmim", 18, 18),
    "Mtail": ("pmosHV", 24, 1, 4),
    "Mpa": ("pmosHV", 100, 0.45, 10),
    "Mpb": ("pmosHV", 12, 0.45, 2),
    "Msd": ("nmosHV", 4, 0.45, 1),
    "Msm": ("nmosHV", 32, 0.45, 8),
    "Mfix": ("nmosHV", 5, 2, 2),
    "Mgc": ("pmosHV", 20, 0.45, 2),
    "Mpbs": ("nmosHV", 10, 2, 2),
    "Mpbd": ("pmosHV", 10, 1, 2),
    "Rcol": ("rppd", 1, 2.31),
    "Rbd": ("rppd", 1, 3.8),
    "Mrs": ("nmosHV", 200, 2, 20),
}

# Rows from top to bottom. MOS: (size, top bus, bottom bus, gate), a gate marked ^ leaves upwards.
# npn: ("npn", collector, base, emitter). A pmos well is tied to its top bus.
# A dummy has drain, gate and source on one net, so that LVS drops it.
P1 = [
    ("Mps", "vcc", "pkp", "pbias_p"), ("Mps", "vcc", "pkn", "pbias_n"),
    ("Mgc", "vcc", "vgc", "vgc"), ("Mpbd", "vcc", "pbias", "pbias"), ("Mtail", "vcc", "tail", "pbias"),
]

# source mirror diodes interleaved, readout followers ABBA between dummies in the pkp well
P2 = [
    ("Mlim", "vcc", "lim_p", "vgc"), ("Mlim", "vcc", "lim_n", "vgc"),
    *[("Mpd_half", "vcc", f"pbias_{side}", f"pbias_{side}") for side in "pnnp"],
    ("Mro_dummy", "pkp", "pkp", "^pkp"),
    *[("Mro_half", f"pk{side}", f"clamp_{side}", f"hold_{side}") for side in "pnnp"],
    ("Mro_dummy", "pkp", "pkp", "^pkp"),
]

# charging followers ABBA over both detectors, inside their cascodes, with a dummy at each end
DUMMY_NPN = ("npn", "vee", "vee", "vee")
CASCODE = {side: ("npn", f"lim_{side}", f"cb_{side}", f"col_{side}") for side in "pn"}
NPN = [
    DUMMY_NPN, CASCODE["p"], CASCODE["n"],
    *[("npn", f"col_{side}", f"in{side}", f"hold_{side}") for side in "pnnppnnp"],
    CASCODE["n"], CASCODE["p"], DUMMY_NPN,
]

# amp_det: the replica units around the max followers, the collector drop diode at the ends
REPLICA = ("npn", "cold", "cm", "set")
DROP = ("npn", "vcc", "bd", "cold")
NPN_MAX = [DROP, *[REPLICA] * 4, ("npn", "cold", "inp", "emax"), ("npn", "cold", "inn", "emax"), *[REPLICA] * 4, DROP]
NPN_REPLICA = [*[REPLICA] * 4, ("npn", "crst", "cm", "vrst"), *[REPLICA] * 4,
               ("Mpa", "tail", "vee", "emax"), ("Mpb", "tail", "steer", "set")]

N1 = [
    ("Mhb", "hold_p", "vee", "ib"), ("Mhb", "hold_n", "vee", "ib"),
    ("Mrst", "hold_p", "vrst", "rst"), ("Mrst", "hold_n", "vrst", "rst"),
    ("Mcl", "clamp_p", "vee", "^clamp_p"), ("Mcl", "clamp_n", "vee", "^clamp_n"),
    *[("Msrc_half", f"pbias_{side}", "vee", "ib") for side in "pnnp"],
    ("Mib", "ib", "vee", "^ib"),
]
N2 = [
    ("Mmax", "emax", "vee", "ib"), ("Mrep", "set", "vee", "ib"), ("Msd", "steer", "vee", "^steer"),
    ("Msm", "vgc", "vee", "steer"), ("Mfix", "vgc", "vee", "ib"), ("Mpbs", "pbias", "vee", "ib"),
    ("Mrs", "vrst", "vee", "ib"),
]
N3 = [
    ("bank", ("Rc", "inp", "cm"), ("Rc", "inn", "cm"), ("Rcb", "cb_p", "vcc"), ("Rcb", "cb_n", "vcc"),
     ("Rcol", "vcc", "crst"), ("Rbd", "vcc", "bd")),
    ("cap", "Cmax", "emax"), ("cap", "Cset", "set"),
]
# hold capacitor units, ABBA over BAAB, with a shorted dummy at each end of both rows
CAPS_TOP = ["dummy", "hold_p", "hold_n", "hold_n", "hold_p", "dummy"]
CAPS_BOTTOM = ["dummy", "hold_n", "hold_p", "hold_p", "hold_n", "dummy"]

PORTS = "inp inn rst pkp pkn ib vcc vee hold_p hold_n col_p col_n clamp_p clamp_n vgc vrst".split()
WIDE = {"vcc": 1.0, "vee": 1.0}

M3_PIN, M3_TEXT = (30, 2), (30, 25)

GAP, GROUP_GAP, MARGIN = 1.6, 4.0, 0.8
CAP_GAP, TAB_OFFSET = 3.0, 3.0


class Row:
    """One row of devices in its own coordinates, with the stubs that it needs in the channels above and below."""

    def __init__(self, core, index):
        self.core, self.index = core, index
        self.cell = gdstk.Cell(f"row{index}")
        self.stubs = []     # (channel, net, xmin, xmax, y, start, layer)
        self.wells = []     # ((net, kind), x0, x1, top)
        self.x, self.bottom, self.top = 0.0, 0.0, 0.0

    def place(self, name, x, y, rotation=0):
        self.cell.add(gdstk.Reference(self.core.cells[name], (x, y), rotation=rotation * 1.5707963267948966))

    # start is the layer at the device end of the stub, or the y span of an M1 pad to draw there
    def stub(self, channel, net, xmin, xmax, y, start=M1, layer=M2):
        self.stubs.append((self.index + channel, net, xmin, xmax, y, start, layer))

    def extent(self, low, high):
        self.bottom, self.top = min(self.bottom, low), max(self.top, high)

    # MOS with its buses, gate bar and pad, and a well or substrate tap strip
    def mos(self, key, top_net, bottom_net, gate):
        kind, w, l, ng = SIZES[key]
        cell = self.core.cells[key]
        height, stripes, gate_end, width = mos_geometry(cell, w, ng)
        pmos = kind.startswith("pmos")
        substrate_tap = not pmos and bottom_net == "vee"
        x = self.x + 1.3
        self.place(key, x, 0)
        c = self.cell

        # odd stripes up to the top bus, even ones down to the bottom bus
        for index, stripe in enumerate(stripes):
            if index % 2:
                box(c, M1, x + stripe, height, x + stripe + 0.16, height + 0.45)
            else:
                box(c, M1, x + stripe, -1.0, x + stripe + 0.16, 0)
        high = height + (1.65 if pmos else 0.85)
        low = -2.3 if substrate_tap else -1.4
        box(c, M1, x + 0.07, height + 0.45, x + width - 0.07, high)
        box(c, M1, x + 0.07, low, x + width - 0.07, -1.0)

        box(c, POLY, x - 1.25, -0.55, x + gate_end, -0.1)
        box(c, CONT, x - 0.75, -0.405, x - 0.59, -0.245)
        box(c, M1, x - 1.25, -0.55, x - 0.44, -0.1)

        if pmos:
            box(c, ACTIV, x, height + 1.05, x + width, high)
            contacts(c, x + 0.1, height + 1.05, x + width - 0.1, high)
            self.wells.append(((top_net, kind), self.x, x + width + 0.62, high + 0.35))
        elif substrate_tap:
            box(c, ACTIV, x, -2.3, x + width, -1.7)
            box(c, PSD, x - 0.2, -2.5, x + width + 0.2, -1.5)
            contacts(c, x + 0.1, -2.3, x + width - 0.1, -1.7)

        self.stub(0, top_net, x + 0.27, x + width - 0.27, height + 0.65)
        self.stub(1, bottom_net, x + 0.27, x + width - 0.27, -1.2)
        if gate.startswith("^"):
            self.stub(0, gate[1:], x - 1.05, x - 0.64, -0.325)
        else:
            self.stub(1, gate, x - 1.05, x - 0.64, -0.325)
        self.extent(-2.5 if substrate_tap else low, high)
        self.x = x + width + GAP

    # The collector and base strips are drawn out across the cell, so that their vias can dodge other stubs.
    def npn(self, collector, base, emitter):
        x = self.x + 3.35
        self.place("npn", x, 0)
        box(self.cell, M1, x - 3.0, 1.02, x + 3.0, 1.26)
        box(self.cell, M1, x - 3.0, -1.25, x + 3.0, -1.01)
        self.stub(0, collector, x - 2.8, x + 2.8, 1.35, start=(1.02, 1.55))
        self.stub(0, emitter, x - 0.7, x + 0.7, 0.6, start=M2)
        self.stub(1, base, x - 2.8, x + 2.8, -1.4, start=(-1.6, -1.01))
        self.extent(-3.33, 3.78)
        self.x += 7.1

    # rppd bank, each resistor along x, ends staggered so that their stubs pass each other
    def bank(self, *resistors):
        x = self.x + GROUP_GAP - GAP
        for index, (key, right, left) in enumerate(resistors):
            body = SIZES[key][2]
            x0, y = x + 1.45 + index * 1.7, index * 2.0
            self.place(key, x0 + body, y, rotation=1)
            box(self.cell, M1, x0 + body + 0.13, y + 0.02, x0 + body + 1.43, y + 0.98)
            box(self.cell, M1, x0 - 1.43, y + 0.02, x0 - 0.13, y + 0.98)
            self.stub(0, right, x0 + body + 0.28, x0 + body + 1.28, y + 0.5)
            self.stub(0, left, x0 - 1.28, x0 - 0.28, y + 0.5)
        length = max(SIZES[key][2] for key, _, _ in resistors)
        self.extent(-0.6, 2.0 * len(resistors) - 0.8)
        self.x = x + length + 2.9 + 1.7 * len(resistors) + GROUP_GAP

    # MIM whose top plate goes to a via stack down to M3; a dummy's top plate goes to its own M5 plate
    def mim(self, key, x, net, upward, offset=0.0):
        _, w, l = SIZES[key]
        self.place(key, x, 0)
        if net == "dummy":
            edge = x - 2.5 if offset < 0 else x + w + 2.5
            box(self.cell, TM1, min(edge, x + w / 2), l / 2 - 0.82, max(edge, x + w / 2), l / 2 + 0.82)
            box(self.cell, M5, min(edge, x) - 1.0, -0.6, max(edge, x + w) + 1.0, l + 0.6)
            top_via(self.cell, edge, l / 2)
        else:
            tab = x + w / 2 + offset
            self.stub(0 if upward else 1, net, tab, tab, l - 1.0 if upward else 1.0, start=TM1, layer=TM1)
        return w, l

    def plate_to_vee(self, x, y, channel):
        via(self.cell, V4, x, y)
        self.stub(channel, "vee", x, x, y, start=M4, layer=M4)

    def cap(self, key, net):
        x = self.x + GROUP_GAP
        w, l = self.mim(key, x, net, True)
        box(self.cell, M5, x - 0.6, -1.2, x + w + 0.6, l + 0.6)
        self.plate_to_vee(x + w / 2, -0.8, 1)
        self.extent(-1.2, l + 0.6)
        self.x = x + w + GAP

    # A row of hold units on one M5 plate; the tabs of the two rows meet in the channel between them.
    def caps(self, nets, upward):
        w, l = SIZES["Chold"][1:]
        pitch = w + CAP_GAP
        for index, net in enumerate(nets):
            offset = (-TAB_OFFSET if upward else TAB_OFFSET) if net != "dummy" else (-1 if index == 0 else 1)
            self.mim("Chold", 3.5 + index * pitch, net, upward, offset)
        x1 = 3.5 + len(nets) * pitch - CAP_GAP
        box(self.cell, M5, 3.5 - 0.6, -0.6, x1 + 0.6, l + 0.6)
        for x in (3.5 + w + CAP_GAP / 2, x1 - w - CAP_GAP / 2):
            self.plate_to_vee(x, -0.3 if upward else l + 0.3, 1 if upward else 0)
        self.extent(-0.6, l + 0.6)
        self.x = x1 + 3.5

    def add(self, item):
        kind = item[0]
        if kind == "npn":
            self.npn(*item[1:])
        elif kind == "bank":
            self.bank(*item[1:])
        elif kind == "cap":
            self.cap(*item[1:])
        else:
            if self.wells and SIZES[kind][0].startswith("pmos") and self.wells[-1][0] != (item[1], SIZES[kind][0]):
                self.x += GROUP_GAP
            self.mos(*item)


def free_x(taken, xmin, xmax, spacing):
    """The place nearest the middle of [xmin, xmax] that keeps `spacing` from every taken place."""
    middle = grid((xmin + xmax) / 2)
    steps = int((xmax - xmin) / 0.05) + 1
    for step in sorted(range(steps), key=lambda s: abs(xmin + s * 0.05 - middle)):
        x = grid(xmin + step * 0.05)
        if all(abs(x - other) >= spacing - 1e-6 for other in taken):
            return x
    return None


# narrow stubs first; stubs on different layers may share a place
def place_stubs(channel, report=False):
    taken = {}
    for stub in sorted(channel, key=lambda s: s[2] - s[1]):
        layer = stub[5]
        stub[7] = free_x(taken.setdefault(layer, []), stub[1], stub[2], 2.5 if layer == TM1 else 0.8)
        if stub[7] is None:
            return f"no room for the {stub[0]} stub at {stub[1]:.2f}..{stub[2]:.2f}" if report else False
        taken[layer].append(stub[7])
    return True


# The holds get tracks of their own at the bottom of a channel, side by side and away from the inputs.
HOLDS = ["hold_p", "hold_n"]


def pack_tracks(spans):
    """Left-edge packing of one channel: tracks of (net, left, right), bottom first."""
    own = [[(net, min(xs) - 0.3, max(xs) + 0.3)] for net in HOLDS + list(WIDE) for xs in [spans.get(net)] if xs]
    shared = []
    for net, xs in sorted(spans.items(), key=lambda item: min(item[1])):
        if net in HOLDS or net in WIDE:
            continue
        left, right = min(xs) - 0.3, max(xs) + 0.3
        for track in shared:
            if all(end + 0.6 < left for _, _, end in track):
                track.append((net, left, right))
                break
        else:
            shared.append([(net, left, right)])
    return own + shared


class Core:
    def __init__(self, cells):
        self.cells = cells
        self.top = gdstk.Cell("atc_core")
        self.rows = []
        for index, items in enumerate([P1, P2, NPN, NPN_MAX, NPN_REPLICA, N1, N2, N3]):
            row = Row(self, index)
            for item in items:
                row.add(item)
            self.rows.append(row)
        for nets, upward in [(CAPS_TOP, False), (CAPS_BOTTOM, True)]:
            row = Row(self, len(self.rows))
            row.caps(nets, upward)
            self.rows.append(row)
        self.width = max(row.x for row in self.rows)
        for row in self.rows:
            row.center = grid((self.width - row.x) / 2)

    def draw(self):
        channels = [self.resolve(index) for index in range(len(self.rows) + 1)]
        risers = self.risers(channels)

        tracks = []
        for index, channel in enumerate(channels):
            spans = {}
            for stub in channel:
                spans.setdefault(stub[0], []).append(stub[7])
            for net, (first, last, x) in risers.items():
                if net in spans:
                    spans[net].append(x)
            for net, xs in spans.items():
                if len(xs) < 2:
                    sys.exit(f"{net} ends in channel {index}")
            tracks.append(pack_tracks(spans))

        # from the bottom channel up
        y = 0.0
        track_y = {}
        for index in reversed(range(len(channels))):
            margin = 2.6 if any(stub[5] == TM1 for stub in channels[index]) else MARGIN
            y += margin
            for track in tracks[index]:
                height = max(WIDE.get(net, 0.4) for net, _, _ in track)
                for net, left, right in track:
                    track_y[(index, net)] = y + height / 2
                y += height + 0.45
            y += margin - 0.45 if tracks[index] else 0
            if index > 0:
                row = self.rows[index - 1]
                row.y = y - row.bottom
                y = row.y + row.top
        self.height = y

        for row in self.rows:
            self.top.add(gdstk.Reference(row.cell, (row.shift, row.y)))
            for _, x0, x1, top in merge_wells(row.wells):
                box(self.top, NWELL, row.shift + x0, row.y - 0.62, row.shift + x1, row.y + top)

        labelled = set()
        for index, channel_tracks in enumerate(tracks):
            for track in channel_tracks:
                for net, left, right in track:
                    y, half = track_y[(index, net)], WIDE.get(net, 0.4) / 2
                    box(self.top, M3, left, y - half, right, y + half)
                    if net in PORTS and net not in labelled:
                        labelled.add(net)
                        box(self.top, M3_PIN, left, y - half, right, y + half)
                        self.top.add(gdstk.Label(net, ((left + right) / 2, y), layer=M3_TEXT[0], texttype=M3_TEXT[1]))
        if set(PORTS) - labelled:
            sys.exit(f"no track to label for {sorted(set(PORTS) - labelled)}")

        for index, channel in enumerate(channels):
            for net, _, _, y0, start, layer, row, x in channel:
                y0, y1 = y0 + row.y, track_y[(index, net)]
                if layer == M2:
                    box(self.top, M2, x - 0.2, min(y0, y1) - 0.2, x + 0.2, max(y0, y1) + 0.2)
                    if start != M2:
                        via(self.top, V1, x, y0)
                    if isinstance(start[0], float):
                        box(self.top, M1, x - 0.15, start[0] + row.y, x + 0.15, start[1] + row.y)
                    via(self.top, V2, x, y1)
                elif layer == M4:
                    box(self.top, M4, x - 0.2, min(y0, y1) - 0.2, x + 0.2, max(y0, y1) + 0.2)
                    via(self.top, V3, x, y1)
                else:
                    box(self.top, TM1, x - 0.82, min(y0, y1), x + 0.82, max(y0, y1))
                    top_via(self.top, x, y1)
                    via(self.top, V4, x, y1)
                    via(self.top, V3, x, y1)

        for net, (first, last, x) in risers.items():
            y0, y1 = track_y[(first, net)], track_y[(last, net)]
            box(self.top, M4, x - 0.2, min(y0, y1) - 0.2, x + 0.2, max(y0, y1) + 0.2)
            for index in range(first, last + 1):
                if (index, net) in track_y:
                    via(self.top, V3, x, track_y[(index, net)])

    # Stub places in the channel above row `index`; the row moves sideways until they all fit.
    def resolve(self, index):
        row = self.rows[index] if index < len(self.rows) else None
        for nudge in sorted((0.35 * step for step in range(-20, 21)), key=abs) if row else [0]:
            if row:
                row.shift = grid(row.center + nudge)
            channel = [[net, xmin + r.shift, xmax + r.shift, y, start, layer, r, None]
                       for r in self.rows for c, net, xmin, xmax, y, start, layer in r.stubs if c == index]
            if place_stubs(channel):
                return channel
        sys.exit(f"channel {index} cannot be resolved: {place_stubs(channel, report=True)}")

    # M4 risers join a net's tracks in different channels; levels count channel c as 2c and row r as 2r + 1.
    def risers(self, channels):
        obstacles = [(min(2 * row.index + 1, 2 * index), max(2 * row.index + 1, 2 * index), x)
                     for index, channel in enumerate(channels) for net, _, _, _, _, layer, row, x in channel if layer in (M4, TM1)]
        reach = {}
        for index, channel in enumerate(channels):
            for stub in channel:
                reach.setdefault(stub[0], []).append((index, stub[7]))
        risers = {}
        for net in sorted(reach, key=lambda n: -len(reach[n])):
            first, last = min(c for c, _ in reach[net]), max(c for c, _ in reach[net])
            if first == last:
                continue
            middle = sum(x for _, x in reach[net]) / len(reach[net])
            blocked = [x for low, high, x in obstacles if low <= 2 * last and high >= 2 * first]
            x = free_x(blocked, middle - 40, middle + 40, 1.0)
            risers[net] = (first, last, x)
            obstacles.append((2 * first, 2 * last, x))
        return risers


def merge_wells(wells):
    merged = []
    for well, x0, x1, top in wells:
        if merged and merged[-1][0] == well:
            merged[-1] = (well, merged[-1][1], x1, max(merged[-1][3], top))
        else:
            merged.append((well, x0, x1, top))
    return merged


def build(output):
    with tempfile.TemporaryDirectory() as work:
        core = Core(make_pcells(SIZES, work))
    core.draw()
    write(core.top, output)
    return core


if __name__ == "__main__":
    core = build(sys.argv[1])
    print(f"atc_core: {core.width:.1f} x {core.height:.1f} um")
