#!/usr/bin/env python3
# Cherry-Hooper gain stage layout, flat in one cell, from the kit's device cells
import sys
import tempfile

import gdstk

from draw import ACTIV, CONT, M1, M2, M3, M4, M5, POLY, PSD, TM1, V1, V2, V3, V4, box, contacts, make_pcells, mos_geometry, pin, top_via, via, write

# Device sizes as in spice/ch_stage.spice: kind, w and l (um), fingers. The tails are drawn as halves.
SIZES = {
    "tail_half": ("nmosHV", 150, 1, 30),
    "mirror": ("nmosHV", 10, 1, 2),
    "shift_sink": ("nmosHV", 30, 1, 6),
    "input_unit": ("npn13G2", 1),
    "tia_unit": ("npn13G2", 2),
    "cascode": ("npn13G2", 4),
    "load": ("rppd", 4, 3.62),
    "shift": ("rppd", 2, 21.5),
    "feedback": ("rppd", 1, 15),
    "output_load": ("rppd", 2, 1.81),
    "common_load": ("rppd", 4, 6.06),
    "cascode_bias": ("rppd", 1, 7),
    "bypass": ("cmim", 31, 31),
    "decoupling": ("cmim", 14, 14),
}

# length kept for the feedback resistors R7 and R8 below the output loads
FEEDBACK_ROOM = 15

# The layout is mirrored about x = 0: the p side (ip, ca, xa, sa, op) on the left.
PAIR_PITCH = 6.7
TIA_PITCH = 8.95
ROW = 8.0
Y_N2, Y_N1 = -19.7, -10.2
Y_PAIR = (0.0, ROW)
Y_CASCODE = 17.6
Y_CENTER = Y_CASCODE - 1.7
Y_CAP = Y_CASCODE + 2.8
Y_TIA = (Y_CAP + 35.2, Y_CAP + 35.2 + ROW)
Y_TOP = 73.0

# Input pair in two rows, checkerboard, dummy at each end: A is the ip side, B the in side. At this
# pitch the pSD of neighbouring units just touch, which fits fourteen units across the block.
PAIR_ROWS = ["DABABABABABABD", "DBABABABABABAD"]
TIA_ROWS = ["ABAB", "BABA"]

# Tracks relative to the row below (collectors and emitters) and above (bases). Both nets of a pair
# get the same total stub length, and the tail track keeps the two collector tracks apart.
PAIR_TRACKS = [
    {"below": {"ip": -2.0, "in": -3.2}, "above": {"ca": 2.0, "tail1": 3.0, "cb": 4.0}},
    {"below": {"ip": -3.1, "in": -1.9}, "above": {"cb": 2.0, "tail1": 3.0, "ca": 4.0}},
]
TIA_TRACKS = [
    {"below": {"sa": -2.9, "sb": -2.1}, "above": {"op": 2.0, "tail2": 3.0, "on": 4.0}},
    {"below": {"sa": -1.7, "sb": -2.5}, "above": {"on": 2.0, "tail2": 3.0, "op": 4.0}},
]
WIDE = {"tail1": 0.8, "tail2": 0.8}

# Stub offsets towards a unit's outer side, by Nx: collector, emitter, base
STUBS = {1: (0.7, -0.7, 0.1), 2: (1.4, -1.2, 0.1)}

LEFT_VEE, LEFT_VCC = -45.5, -47.5
X_IB, X_IP, X_VEE, X_TAIL2 = -3.5, -1.5, 3.5, 5.0
X_CA, X_TAIL1, X_SA, X_OP = -21.0, -30.0, -15.5, -20.5


class Stage:
    def __init__(self, cells):
        self.cells = cells
        self.top = gdstk.Cell("ch_stage")
        self.tracks = {}

    def place(self, name, x, y):
        self.top.add(gdstk.Reference(self.cells[name], (x, y)))

    def box(self, layer, x0, y0, x1, y1):
        box(self.top, layer, x0, y0, x1, y1)

    def vertical(self, layer, x, y0, y1, width=0.4):
        self.box(layer, x - width / 2, min(y0, y1) - 0.2, x + width / 2, max(y0, y1) + 0.2)

    def stack(self, x, y, low, high):
        """Vias from metal `low` up to metal `high` (1 to 5, 6 for TopMetal1)."""
        for level, layer in zip(range(1, 5), (V1, V2, V3, V4)):
            if low <= level < high:
                via(self.top, layer, x, y)
        if high == 6:
            top_via(self.top, x, y)

    def stub(self, net, y_track, x, y_from):
        """A vertical M2 wire from a device to a horizontal M3 track."""
        self.vertical(M2, x, y_from, y_track)
        via(self.top, V2, x, y_track)
        self.reach(net, y_track, x)

    def reach(self, net, y_track, x):
        self.tracks.setdefault((net, y_track), []).append(x)

    def draw_tracks(self):
        for (net, y), xs in self.tracks.items():
            half = WIDE.get(net, 0.4) / 2
            self.box(M3, min(xs) - 0.2, y - half, max(xs) + 0.2, y + half)

    # NMOS with its drain bus above, source bus and substrate tap below, gate to an ib track
    def nmos(self, key, x, y, gate_track):
        _, w, _, ng = SIZES[key]
        height, stripes, gate_end, width = mos_geometry(self.cells[key], w, ng)
        self.place(key, x, y)
        for index, stripe in enumerate(stripes):
            if index % 2:
                self.box(M1, x + stripe, y + height, x + stripe + 0.16, y + height + 0.45)
            else:
                self.box(M1, x + stripe, y - 1.0, x + stripe + 0.16, y)
        self.box(M1, x + 0.07, y + height + 0.45, x + width - 0.07, y + height + 1.05)
        self.box(M1, x + 0.07, y - 2.3, x + width - 0.07, y - 1.0)

        self.box(POLY, x - 1.25, y - 0.55, x + gate_end, y - 0.1)
        self.box(CONT, x - 0.75, y - 0.405, x - 0.59, y - 0.245)
        self.box(M1, x - 1.25, y - 0.55, x - 0.44, y - 0.1)
        via(self.top, V1, x - 0.845, y - 0.325)
        self.stub("ib", gate_track, x - 0.845, y - 0.325)

        self.box(ACTIV, x, y - 2.3, x + width, y - 1.7)
        self.box(PSD, x - 0.2, y - 2.5, x + width + 0.2, y - 1.5)
        contacts(self.top, x + 0.1, y - 2.3, x + width - 0.1, y - 1.7)
        return {"drain": y + height + 0.75, "source": y - 1.65, "x0": x + 0.07, "x1": x + width - 0.07}

    def drain_strap(self, x0, x1, y):
        self.box(M2, x0, y - 0.3, x1, y + 0.3)
        count = int((x1 - x0 - 0.4) / 2.0) + 1
        for index in range(count):
            via(self.top, V1, x0 + 0.2 + index * (x1 - x0 - 0.4) / max(count - 1, 1), y)

    # npn13G2 with its substrate ring contacted along the bottom; (x, y) is the emitter centre
    def npn(self, key, x, y):
        nx = SIZES[key][1]
        centre = 0.925 * (nx - 1)
        self.place(key, x - centre, y)
        left, right = x - centre - 3.15, x - centre + 1.85 * (nx - 1) + 3.15
        contacts(self.top, left + 0.1, y - 3.13, right - 0.1, y - 2.63)
        self.box(M1, left + 0.05, y - 3.06, right - 0.05, y - 2.70)

    def unit(self, key, x, y, letter, nets, tracks):
        """One unit of a matched pair; the stubs sit on the outer side of the unit on both halves."""
        self.npn(key, x, y)
        side = -1 if x < 0 else 1
        if letter == "D":
            # One M1 strip puts collector, emitter and base on vee, so that LVS drops the dummy. It
            # meets all three only in an Nx=1 unit.
            self.box(M1, x - 0.3, y - 2.88, x + 0.3, y + 1.25)
            return
        collector, base, emitter = nets[letter]
        to_collector, to_emitter, to_base = (side * offset for offset in STUBS[SIZES[key][1]])
        via(self.top, V1, x + to_collector, y + 1.24)
        self.stub(collector, y + tracks["above"][collector], x + to_collector, y + 1.24)
        self.stub(emitter, y + tracks["above"][emitter], x + to_emitter, y + 0.4)
        self.box(M1, x + to_base - 0.15, y - 1.6, x + to_base + 0.15, y - 1.1)
        via(self.top, V1, x + to_base, y - 1.4)
        self.stub(base, y + tracks["below"][base], x + to_base, y - 1.4)

    def array(self, key, pitch, rows, ys, nets, tracks):
        for pattern, y, row_tracks in zip(rows, ys, tracks):
            for index, letter in enumerate(pattern):
                self.unit(key, (index - (len(pattern) - 1) / 2) * pitch, y, letter, nets, row_tracks)

    def resistor(self, key, x, y):
        """A vertical rppd with its left edge at x and the centre of its lower contact at y; returns the upper contact's y."""
        _, w, l = SIZES[key]
        self.place(key, x, y + 0.28)
        return y + l + 0.56

    def draw(self):
        self.tails()
        self.pair()
        self.cascodes()
        self.caps()
        self.tia()
        self.loads()
        self.supplies()
        self.draw_tracks()

    # N2 (tail2) at the bottom, N1 (tail1) above it; each tail split into halves on one gate line
    def tails(self):
        for y in (Y_N2, Y_N1):
            gate_track = y - 2.0
            left = self.nmos("tail_half", -42.55, y, gate_track)
            right = self.nmos("tail_half", 2.0, y, gate_track)
            self.box(M1, left["x0"], y + 5.45, right["x1"], y + 6.05)
            self.drain_strap(left["x0"], right["x1"], left["drain"])
            self.box(M1, -45.7, y - 2.3, 45.7, y - 1.0)
            for x in (LEFT_VEE, X_VEE, -LEFT_VEE):
                self.stack(x, left["source"], 1, 4)
            self.reach("ib", gate_track, X_IB)
            via(self.top, V3, X_IB, gate_track)

        # tail1 up to both channels of the pair, tail2 up the middle to the TIA pair
        for x in (X_TAIL1, -X_TAIL1):
            self.stack(x, Y_N1 + 5.75, 2, 4)
            self.vertical(M4, x, Y_N1 + 5.75, Y_PAIR[1] + PAIR_TRACKS[1]["above"]["tail1"], 0.8)
        self.stack(X_TAIL2, Y_N2 + 5.75, 2, 4)
        self.vertical(M4, X_TAIL2, Y_N2 + 5.75, Y_TIA[1] + TIA_TRACKS[1]["above"]["tail2"])

    def pair(self):
        nets = {"A": ("ca", "ip", "tail1"), "B": ("cb", "in", "tail1")}
        self.array("input_unit", PAIR_PITCH, PAIR_ROWS, Y_PAIR, nets, PAIR_TRACKS)
        for y in (row + tracks["above"]["tail1"] for row, tracks in zip(Y_PAIR, PAIR_TRACKS)):
            for x in (X_TAIL1, -X_TAIL1):
                self.reach("tail1", y, x)
                via(self.top, V3, x, y)

        # inputs from the bottom edge, on both base tracks
        bottom = Y_N2 - 2.5
        for x, net in ((X_IP, "ip"), (-X_IP, "in")):
            rows = [Y_PAIR[0] + PAIR_TRACKS[0]["below"][net], Y_PAIR[1] + PAIR_TRACKS[1]["below"][net]]
            self.vertical(M4, x, bottom, max(rows))
            for y in rows:
                self.reach(net, y, x)
                via(self.top, V3, x, y)
            pin(self.top, M4, net, x - 0.2, bottom, x + 0.2, bottom + 0.8)

        # collectors up to the cascode emitters
        for x, net in ((X_CA, "ca"), (-X_CA, "cb")):
            rows = [Y_PAIR[0] + PAIR_TRACKS[0]["above"][net], Y_PAIR[1] + PAIR_TRACKS[1]["above"][net]]
            for y in rows:
                self.reach(net, y, x)
                via(self.top, V3, x, y)
            self.vertical(M4, x, min(rows), Y_CASCODE)
            self.stack(x, Y_CASCODE, 2, 4)

        # substrate rings out to the vee risers
        for y in Y_PAIR:
            self.box(M1, -45.7, y - 3.06, 45.7, y - 2.70)
            for x in (LEFT_VEE, -LEFT_VEE):
                self.stack(x, y - 2.88, 1, 4)
        for x in (LEFT_VEE, -LEFT_VEE):
            self.vertical(M4, x, Y_N2 - 1.65, Y_PAIR[1] - 2.88, 1.0)

    # cascodes, their loads and level-shift resistors, and the bias row between them
    def cascodes(self):
        y = Y_CASCODE
        for side in (-1, 1):
            x = side * 24.0
            self.npn("cascode", x, y)
            self.box(M1, x - 0.15, y - 1.6, x + 0.15, y - 1.1)
            via(self.top, V1, x, y - 1.4)
            self.stub("cas", y - 2.2, x, y - 1.4)

            # collector straight up into the bypass capacitor's top plate
            collector_x = x + side * 2.0
            self.stack(collector_x, y + 1.24, 1, 6)
            self.box(TM1, collector_x - 0.82, y + 1.24, collector_x + 0.82, Y_CAP + 1.0)

            # R1 and R10 beside the cascode, on the collector's M1
            load_x = x + side * 7.3 - (4.0 if side < 0 else 0.0)
            shift_x = x + side * 12.5 - (2.0 if side < 0 else 0.0)
            self.resistor("load", load_x, y + 1.24 - 4.18)
            top_shift = self.resistor("shift", shift_x, y + 1.24)
            shift_end = shift_x + (2.0 if side > 0 else 0.0)
            self.box(M1, min(x + side * 3.7, shift_end), y + 1.04, max(x + side * 3.7, shift_end), y + 1.44)
            self.stack(shift_x + 1.0, top_shift, 1, 5)

            # R1 to vcc along M2
            vcc_x = load_x + 2.0
            self.box(M1, vcc_x - 0.2, y - 3.4, vcc_x + 0.2, y + 1.24 - 4.18)
            via(self.top, V1, vcc_x, y - 3.4)
            self.box(M2, min(vcc_x, side * -LEFT_VCC), y - 3.6, max(vcc_x, side * -LEFT_VCC), y - 3.2)
            self.stack(side * -LEFT_VCC, y - 3.4, 2, 4)

        # cascode rings and the bias row's taps on one M1 strip
        self.box(M1, -29.9, y - 3.1, 29.9, y - 2.7)

        # XR9 from vcc down to the cascode bases
        bias_x = -41.0
        top_bias = self.resistor("cascode_bias", bias_x, y - 2.2)
        self.stack(bias_x + 0.5, y - 2.2, 1, 2)
        self.reach("cas", y - 2.2, bias_x + 0.5)
        via(self.top, V2, bias_x + 0.5, y - 2.2)
        via(self.top, V1, bias_x + 0.5, top_bias)
        self.box(M2, LEFT_VCC, top_bias - 0.2, bias_x + 0.5, top_bias + 0.2)
        self.stack(LEFT_VCC, top_bias, 2, 4)

        # bias row: XM4, XM0, XM3, XM5
        ib_track = y - 4.7
        row = {}
        for name, key, x in (("XM4", "shift_sink", -14.7), ("XM0", "mirror", -3.67),
                             ("XM3", "mirror", 1.84), ("XM5", "shift_sink", 7.35)):
            row[name] = self.nmos(key, x, Y_CENTER, ib_track)
        for name, x in (("XM4", -13.0), ("XM5", 13.0)):
            self.stack(x, row[name]["drain"], 1, 5)
        via(self.top, V1, -1.2, row["XM0"]["drain"])
        self.stub("ib", ib_track, -1.2, row["XM0"]["drain"])
        via(self.top, V1, 4.2, row["XM3"]["drain"])
        self.stub("cas", y - 2.2, 4.2, row["XM3"]["drain"])
        self.vertical(M4, X_IB, Y_N2 - 2.5, ib_track)
        self.reach("ib", ib_track, X_IB)
        via(self.top, V3, X_IB, ib_track)
        pin(self.top, M4, "ib", X_IB - 0.2, Y_N2 - 2.5, X_IB + 0.2, Y_N2 - 1.7)

        # vee up the middle to the bias row and the decoupling capacitor
        self.vertical(M4, X_VEE, Y_N2 - 2.5, y - 2.9, 0.6)
        self.stack(X_VEE, y - 2.9, 1, 5)
        self.box(M5, X_VEE - 0.4, y - 3.3, X_VEE + 0.4, Y_CAP)
        pin(self.top, M4, "vee", X_VEE - 0.3, Y_N2 - 2.5, X_VEE + 0.3, Y_N2 - 1.7)

    def caps(self):
        for side in (-1, 1):
            self.place("bypass", -40.2 if side < 0 else 9.2, Y_CAP)
        self.place("decoupling", -7.0, Y_CAP)

        # decoupling top plate up and over to the cascode base line
        self.box(TM1, -4.32, Y_CAP + 13.5, -2.68, Y_CAP + 15.4)
        self.stack(-3.5, Y_CAP + 15.4, 4, 6)
        self.vertical(M4, -3.5, Y_CAP + 15.4, Y_CASCODE - 2.2)
        self.reach("cas", Y_CASCODE - 2.2, -3.5)
        via(self.top, V3, -3.5, Y_CASCODE - 2.2)

    def tia(self):
        nets = {"A": ("op", "sa", "tail2"), "B": ("on", "sb", "tail2")}
        self.array("tia_unit", TIA_PITCH, TIA_ROWS, Y_TIA, nets, TIA_TRACKS)
        for y, tracks in zip(Y_TIA, TIA_TRACKS):
            self.reach("tail2", y + tracks["above"]["tail2"], X_TAIL2)
            via(self.top, V3, X_TAIL2, y + tracks["above"]["tail2"])
            self.box(M1, -17.7, y - 3.06, 17.7, y - 2.70)

        # TIA substrate rings to the decoupling capacitor's bottom plate on M2
        self.stack(0.0, Y_CAP + 13.8, 2, 5)
        self.vertical(M2, 0.0, Y_CAP + 13.8, Y_TIA[1] - 2.88)
        for y in Y_TIA:
            via(self.top, V1, 0.0, y - 2.88)

        cap_top = Y_CAP + 31.6
        for side, (base, collector) in ((-1, ("sa", "op")), (1, ("sb", "on"))):
            # bases: a strap from the bottom plate, a riser between the two base tracks
            x = side * -X_SA
            rows = [Y_TIA[0] + TIA_TRACKS[0]["below"][base], Y_TIA[1] + TIA_TRACKS[1]["below"][base]]
            self.box(M5, x - 0.4, cap_top - 0.4, x + 0.4, rows[0] + 0.4)
            self.stack(x, rows[0], 3, 5)
            self.vertical(M4, x, rows[0], rows[1])
            via(self.top, V3, x, rows[1])
            for y in rows:
                self.reach(base, y, x)

            # R7 from the top plate of the bypass capacitor up to the output
            x = side * -X_OP
            feedback_y = cap_top + 0.8
            self.box(TM1, x - 0.82, cap_top - 1.0, x + 0.82, feedback_y)
            self.stack(x, feedback_y, 1, 6)
            top_feedback = self.resistor("feedback", x - 0.5, feedback_y)
            rows = [Y_TIA[0] + TIA_TRACKS[0]["above"][collector], Y_TIA[1] + TIA_TRACKS[1]["above"][collector]]
            for y in rows:
                self.reach(collector, y, x)
                via(self.top, V3, x, y)
            joint = feedback_y + FEEDBACK_ROOM + 0.56
            self.stack(x, joint, 1, 4)
            self.vertical(M4, x, rows[0], Y_TOP + 0.4)
            pin(self.top, M4, collector, x - 0.2, Y_TOP - 0.4, x + 0.2, Y_TOP + 0.4)

            # R4 above R7, joined on M1; R4 keeps its place if R7 is drawn shorter
            bottom_load = joint + 1.1
            self.box(M1, x - 0.48, top_feedback, x + 0.48, bottom_load)
            top_load = self.resistor("output_load", x - 1.0, bottom_load)
            self.stack(x, top_load, 1, 3)
            self.reach("top2", top_load, x)
            self.y_top2 = top_load

    # R6 from vcc to the common node of the output loads
    def loads(self):
        y_top2 = self.y_top2
        bottom = y_top2 - 6.62
        self.resistor("common_load", -27.0, bottom)
        self.stack(-25.0, y_top2, 1, 3)
        self.reach("top2", y_top2, -25.0)
        self.stack(-25.0, bottom, 1, 3)
        self.box(M3, LEFT_VCC, bottom - 0.4, -25.0, bottom + 0.4)
        via(self.top, V3, LEFT_VCC, bottom)

    def supplies(self):
        for x in (LEFT_VCC, -LEFT_VCC):
            self.vertical(M4, x, Y_CASCODE - 3.4, Y_TOP, 1.0)
            via(self.top, V3, x, Y_TOP)
        pin(self.top, M3, "vcc", LEFT_VCC - 0.5, Y_TOP - 0.4, -LEFT_VCC + 0.5, Y_TOP + 0.4)


def build(output):
    with tempfile.TemporaryDirectory() as work:
        stage = Stage(make_pcells(SIZES, work))
    stage.draw()
    (x0, y0), (x1, y1) = stage.top.bounding_box()
    write(stage.top, output)
    return x1 - x0, y1 - y0


if __name__ == "__main__":
    width, height = build(sys.argv[1])
    print(f"ch_stage: {width:.1f} x {height:.1f} um")
