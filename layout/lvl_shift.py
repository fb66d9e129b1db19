#!/usr/bin/env python3
# lvl_shift layout: both legs mirrored about x = 0, p leg on the left
import sys
import tempfile

import gdstk

from draw import ACTIV, CONT, M1, M2, M3, M5, NWELL, POLY, PSD, TM1, V1, V2, V3, V4, box, contacts, make_pcells, mos_geometry, pin, top_via, via, write

SIZES = {
    "Mib": ("nmosHV", 10, 2, 2),  # also XMps, its mirror image
    "Mpd": ("pmosHV", 10, 1, 2),
    "Me": ("nmosHV", 80, 2, 8),
    "Ms": ("pmosHV", 160, 1, 32),
    "Mf": ("pmos", 120, 0.2, 12),
    "Mt": ("nmosHV", 4, 1, 1),
    "Rc": ("rppd", 1, 5),
    "Rc2": ("rppd", 8, 0.5),
    "Rb": ("rppd", 1, 9.6),
    "Rt": ("rppd", 1, 3.8),
    "Cc": ("cmim", 18, 18),
    "Qc": ("npn13G2", 2),
}

# Follower row, outward from the axis on one side, then a dummy. The own and other units' places add up
# alike (0 + 3 + 5 + 6 = 1 + 2 + 4 + 7), so mirrored with p and n swapped the row reads
# D n p p n p n n p n p p n p n n p D, common-centroid for both legs.
NPN_PITCH = 7.1
NPN_ROW = ["own", "other", "other", "own", "other", "own", "own", "other", "dummy"]

# rows and tracks (y, um); ep and en lie between ib and pbias, which are drawn equally long, so that
# both see the same neighbours
Y_IN = {"p": -4.4, "n": -5.2}
Y_PIN_LOW = -6.6
Y_COL = {"p": 4.6, "n": 5.4}
Y_NMOS = 8.8
Y_CAP = 7.5
Y_IB = 20.6
Y_E = {"p": 21.4, "n": 22.2}
Y_PBIAS = 23.0
Y_LV = 25.4
Y_CLAMP = 29.63
Y_CLAMP_VEE = 33.0
Y_BASE_RUN = 36.5
Y_HV = 39.9


class Block:
    def __init__(self, cells):
        self.cells = cells
        self.top = gdstk.Cell("lvl_shift")

    def place(self, key, x, y):
        self.top.add(gdstk.Reference(self.cells[key], (x, y)))

    def rect(self, layer, s, u0, y0, u1, y1):
        box(self.top, layer, s * u0, y0, s * u1, y1)

    def via(self, layer, s, u, y):
        via(self.top, layer, s * u, y)

    def wire(self, layer, s, u0, y0, u1, y1, width=0.4):
        """A straight wire between two via centres."""
        half = width / 2
        self.rect(layer, s, min(u0, u1) - half, min(y0, y1) - half, max(u0, u1) + half, max(y0, y1) + half)

    def riser(self, s, u, y0, y1, first=V1, last=V2):
        """M2 from a via on M1 (or M2) at y0 to a via on M3 at y1."""
        if first:
            self.via(first, s, u, y0)
        self.wire(M2, s, u, y0, u, y1)
        if last:
            self.via(last, s, u, y1)

    # MOS in local coordinates: odd stripes up to the top bus, even ones down to the bottom bus,
    # gate bar below with its contact pad on the outer side (u grows outward)
    def mos(self, key, s, u0, y0, tap=None):
        kind, w, l, ng = SIZES[key]
        cell = self.cells[key]
        height, stripes, gate_end, width = mos_geometry(cell, w, ng)
        pmos = kind.startswith("pmos")
        self.place(key, s * (u0 + width / 2) - width / 2, y0)
        for index, stripe in enumerate(stripes):
            if index % 2:
                self.rect(M1, s, u0 + stripe, y0 + height, u0 + stripe + 0.16, y0 + height + 0.45)
            else:
                self.rect(M1, s, u0 + stripe, y0 - 1.0, u0 + stripe + 0.16, y0)
        high = height + (1.65 if pmos else 0.85)
        low = -2.3 if tap == "ptap" else -1.4
        self.rect(M1, s, u0 + 0.07, y0 + height + 0.45, u0 + width - 0.07, y0 + high)
        self.rect(M1, s, u0 + 0.07, y0 + low, u0 + width - 0.07, y0 - 1.0)

        self.rect(POLY, s, u0 + width - gate_end, y0 - 0.55, u0 + width + 1.25, y0 - 0.1)
        self.rect(CONT, s, u0 + width + 0.59, y0 - 0.405, u0 + width + 0.75, y0 - 0.245)
        self.rect(M1, s, u0 + width + 0.44, y0 - 0.55, u0 + width + 1.25, y0 - 0.1)

        if pmos:
            self.rect(ACTIV, s, u0, y0 + height + 1.05, u0 + width, y0 + high)
            self.contacts(s, u0 + 0.1, y0 + height + 1.05, u0 + width - 0.1, y0 + high)
        elif tap == "ptap":
            self.rect(ACTIV, s, u0, y0 - 2.3, u0 + width, y0 - 1.7)
            self.rect(PSD, s, u0 - 0.2, y0 - 2.5, u0 + width + 0.2, y0 - 1.5)
            self.contacts(s, u0 + 0.1, y0 - 2.3, u0 + width - 0.1, y0 - 1.7)
        return {"top": y0 + (height + 0.45 + high) / 2, "gate": (u0 + width + 0.845, y0 - 0.325), "high": y0 + high}

    def contacts(self, s, u0, y0, u1, y1):
        low, high = sorted((s * u0, s * u1))
        contacts(self.top, low, y0, high, y1)

    # rppd with its body along y; returns the centres of its lower and upper contact strips
    def resistor(self, key, s, u0, y0):
        w, l = SIZES[key][1:]
        self.place(key, s * (u0 + w / 2) - w / 2, y0)
        return (u0 + w / 2, y0 - 0.28), (u0 + w / 2, y0 + l + 0.28)

    # One unit of the kit's fixed npn13G2 cell. Its p+ ring has no contacts of its own, so we contact
    # the lower edge and use it as the substrate tap. Collector and base strips are drawn out so that
    # their vias clear the emitter's Metal2 pad.
    def npn(self, s, u, role, leg):
        self.place("npn", s * u, 0)
        self.contacts(s, u - 2.9, -3.13, u + 2.9, -2.63)
        if role == "dummy":
            self.rect(M1, s, u - 0.3, -2.88, u + 0.3, 1.25)
            return
        self.rect(M1, s, u, 1.02, u + 1.85, 1.26)
        self.rect(M1, s, u + 1.4, 1.02, u + 1.8, 1.55)
        self.riser(s, u + 1.6, 1.35, Y_COL[leg])
        self.rect(M1, s, u - 1.85, -1.26, u, -1.02)
        self.rect(M1, s, u - 1.8, -1.6, u - 1.4, -1.01)
        self.riser(s, u - 1.6, -1.4, Y_IN[leg])
        self.riser(s, u, 0, Y_E[leg], first=None)

    def leg(self, s):
        own, other = ("n", "p") if s > 0 else ("p", "n")

        # follower row with its substrate strip
        for index, role in enumerate(NPN_ROW):
            u = (index + 0.5) * NPN_PITCH
            self.npn(s, u, role, own if role == "own" else other)
        self.rect(M1, s, 0, -3.13, 63.25, -2.63)

        # bias pair and sink
        bias = self.mos("Mib", s, 1.5, Y_NMOS, tap="ptap")
        sink = self.mos("Me", s, 8.5, Y_NMOS, tap="ptap")
        self.rect(M1, s, 0, Y_NMOS - 2.3, 30.6, Y_NMOS - 1.0)
        self.riser(s, 5.6, bias["top"], Y_PBIAS if s > 0 else Y_IB)
        self.riser(s, bias["gate"][0], bias["gate"][1], Y_IB)
        for u in (14.3, 21.3):
            self.riser(s, u, sink["top"], Y_E[own])
        self.riser(s, sink["gate"][0], sink["gate"][1], Y_IB)
        self.riser(s, 29.6, -2.88, Y_NMOS - 1.65, last=V1)

        # lv follower, drain bus drawn out to the clamp
        # Its well (lsn) is only 1.88 um under the vcc well of the hv row, against 1.8 um for NW.b1.
        follower = self.mos("Mf", s, 1.9, Y_LV)
        self.rect(NWELL, s, 1.28, Y_LV - 0.62, 9.78, follower["high"] + 0.35)
        self.riser(s, follower["gate"][0], follower["gate"][1], Y_E[own])
        self.rect(M1, s, 8.0, Y_LV - 1.4, 12.0, Y_LV - 1.0)

        # clamp: XRc2 under the Vbe multiplier, XRb beside it, then the tracking NMOS and its XRt
        # (the Nx=2 cell is symmetric about x = 0.925 of its own)
        self.place("Rc2", s * 15.5 - 4.0, Y_LV - 0.77)
        self.place("Qc", s * 15.5 - 0.925, Y_CLAMP)
        base = Y_CLAMP
        self.contacts(s, 11.6, base + 3.08, 19.4, base + 3.58)
        self.rect(M1, s, 11.6, base + 3.08, 19.4, base + 3.58)
        self.rect(M1, s, 13.6, base + 1.02, 19.3, base + 1.46)
        self.riser(s, 19.0, Y_LV + 0.01, base + 1.24, last=V1)
        self.rect(M1, s, 18.8, Y_LV - 0.14, 21.98, Y_LV + 0.47)
        self.rect(M1, s, 12.0, base - 1.26, 13.7, base - 1.02)
        self.rect(M1, s, 12.1, base - 1.5, 12.5, base - 1.02)
        self.via(V1, s, 12.3, base - 1.3)
        self.wire(M2, s, 12.3, base - 1.3, 12.3, Y_BASE_RUN)
        self.wire(M2, s, 12.3, Y_BASE_RUN, 24.3, Y_BASE_RUN)
        self.riser(s, 15.5, base, Y_CLAMP_VEE, first=None)
        self.via(V1, s, 15.5, base + 3.33)

        _, upper = self.resistor("Rb", s, 21.0, Y_LV + 0.6)
        self.via(V1, s, upper[0], upper[1])
        self.wire(M2, s, upper[0], upper[1], upper[0], Y_BASE_RUN)

        tracker = self.mos("Mt", s, 23.5, Y_LV + 1.6)
        self.via(V1, s, 24.3, tracker["top"])
        self.wire(M2, s, 24.3, tracker["top"], 24.3, Y_BASE_RUN)
        self.riser(s, tracker["gate"][0], tracker["gate"][1], Y_E[own])
        _, upper = self.resistor("Rt", s, 27.3, Y_LV + 0.8)
        self.rect(M1, s, 25.1, Y_LV + 0.2, 28.28, Y_LV + 0.6)
        self.riser(s, upper[0], upper[1], Y_CLAMP_VEE)
        self.wire(M3, s, 15.5, Y_CLAMP_VEE, 30.4, Y_CLAMP_VEE)
        self.riser(s, 30.4, Y_NMOS - 1.65, Y_CLAMP_VEE)

        # collector load and hold capacitor
        lower, upper = self.resistor("Rc", s, 34.0, Y_NMOS + 0.2)
        self.riser(s, 34.5, lower[1], Y_COL[own])
        self.riser(s, 34.5, upper[1], Y_HV + 5.95, last=V1)
        self.place("Cc", s * 47.5 - 9.0, Y_CAP)
        # The capacitor sits over the outer followers' emitter risers. Its plate reaches vee through a
        # Metal5 strap down to the substrate strip, between two units.
        self.rect(M5, s, 42.2, -3.28, 43.0, Y_CAP)
        for layer in (V1, V2, V3, V4):
            self.via(layer, s, 42.6, -2.88)
        self.rect(TM1, s, 39.18, Y_COL[own] - 0.82, 40.82, Y_CAP + 1.0)
        top_via(self.top, s * 40.0, Y_COL[own])
        self.via(V4, s, 40.0, Y_COL[own])
        self.via(V3, s, 40.0, Y_COL[own])

        # hv source follower, its lsn bus joined to the lv follower's source
        self.mos("Ms", s, 4.0, Y_HV)
        for u in (5.0, 8.0):
            self.riser(s, u, follower["top"], Y_HV - 1.2, last=V1)
        self.wire(M2, s, 4.6, Y_HV - 1.2, 4.6, Y_HV + 8.0)
        pin(self.top, M2, "ls" + own, s * 4.3, Y_HV + 7.4, s * 4.9, Y_HV + 8.2)

        # input pin
        self.wire(M2, s, 1.0, Y_IN[own], 1.0, Y_PIN_LOW)
        self.via(V2, s, 1.0, Y_IN[own])
        pin(self.top, M2, "in" + own, s * 0.7, Y_PIN_LOW - 0.2, s * 1.3, Y_PIN_LOW + 0.4)

        # tracks of this leg
        for y, reach_own, reach_other in ((Y_IN[own], 44.55, 51.65), (Y_COL[own], 47.75, 54.85), (Y_E[own], 46.15, 53.25)):
            self.wire(M3, s, -reach_other, y, reach_own, y)

    def draw(self):
        for s in (-1, 1):
            self.leg(s)

        # Diode of the hv mirror in the middle, its gate bar shared with both followers. XMsp and XMsn
        # get pbias through that bar alone; it carries no current, so its length does not matter.
        diode = self.mos("Mpd", 1, -1.53, Y_HV)
        self.rect(POLY, 1, -4.5, Y_HV - 0.55, 4.5, Y_HV - 0.1)
        self.rect(CONT, -1, 2.12, Y_HV - 0.405, 2.28, Y_HV - 0.245)
        for s in (-1, 1):
            self.rect(M1, s, 2.0, Y_HV - 1.4, 3.56, Y_HV - 0.1)
        self.rect(M1, 1, -3.56, Y_HV - 1.4, 3.56, Y_HV - 1.0)
        self.riser(1, 0, Y_HV - 1.2, Y_PBIAS)
        self.wire(M3, 1, -28.7, Y_PBIAS, 28.7, Y_PBIAS)

        # hv row: one well, one vcc bus with its strap
        high = diode["high"]
        self.rect(NWELL, 1, -50.1, Y_HV - 0.62, 50.1, high + 0.35)
        self.rect(M1, 1, -48.4, Y_HV + 5.45, 48.4, high)
        for u in range(-45, 46, 6):
            via(self.top, V1, u, Y_HV + 5.95)
            via(self.top, V2, u, Y_HV + 5.95)
        pin(self.top, M3, "vcc", -48.4, Y_HV + 5.75, 48.4, Y_HV + 6.15)

        self.wire(M3, 1, -28.7, Y_IB, 28.7, Y_IB)
        pin(self.top, M3, "ib", -28.9, Y_IB - 0.2, 28.9, Y_IB + 0.2)
        pin(self.top, M3, "vee", 15.3, Y_CLAMP_VEE - 0.2, 30.6, Y_CLAMP_VEE + 0.2)


def build(output):
    with tempfile.TemporaryDirectory() as work:
        block = Block(make_pcells(SIZES, work))
    block.draw()
    write(block.top, output)
    return block


if __name__ == "__main__":
    block = build(sys.argv[1])
    (x0, y0), (x1, y1) = block.top.bounding_box()
    print(f"lvl_shift: {x1 - x0:.1f} x {y1 - y0:.1f} um")
