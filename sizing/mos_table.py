"""sg13_hv MOS table: current density, gm/ID, fT and Vgs against gate drive, per corner and length."""

import math
import re
import sys

from ngspice import run, write_table

LENGTHS = [0.45e-6, 1e-6, 2e-6, 5e-6]
DRIVES = [round(0.35 + 0.05 * step, 2) for step in range(30)]
TEMPS = {"tt": [-40, 27, 85], "slow_cold": [-40], "fast_hot": [85]}
WIDTH = 10e-6

# |Vds| = 1 V, source at ground (PMOS mirrored); gate fed through a large inductor so an AC current can drive it.
# The gate draws no DC current, so |h21| falls as 1/f from DC, and |h21(1 MHz)| x 1 MHz is fT.
DECK = """
vd d 0 {vds}
vg gg 0 {vgs}
lg gg g 1e12
ig 0 g dc 0 ac 1
xm d g 0 0 sg13_hv_{kind} w={width} l={length} ng=1
.control
set noaskquit
foreach vgs {drives}
  alter vg dc = {sign}$vgs
  op
  let idrain = abs(vd#branch)
  print idrain
  ac lin 1 1meg 1meg
  let ft = abs(vd#branch) * 1e6
  print ft
end
.endc
"""


def rows():
    for corner, temps in TEMPS.items():
        for temp in temps:
            for kind, sign in (("nmos", ""), ("pmos", "-")):
                for length in LENGTHS:
                    deck = DECK.format(vds=f"{sign}1.0", vgs=f"{sign}0.6", kind=kind, width=WIDTH, length=length,
                                       drives=" ".join(map(str, DRIVES)), sign=sign)
                    deck = deck.replace("--", "")
                    text = run(deck, corner, temp)
                    currents = [float(value) for value in re.findall(r"idrain = (\S+)", text)]
                    speeds = [float(value) for value in re.findall(r"^ft = (\S+)", text, re.M)]
                    if len(currents) != len(DRIVES) or len(speeds) != len(DRIVES):
                        raise RuntimeError(f"{kind} {length} at {corner}: {len(currents)} currents, {len(speeds)} fT values")
                    for index, drive in enumerate(DRIVES):
                        below, above = max(index - 1, 0), min(index + 1, len(DRIVES) - 1)
                        gm_id = math.log(currents[above] / currents[below]) / (DRIVES[above] - DRIVES[below])
                        yield {"corner": corner, "temp_c": temp, "kind": kind, "l_um": round(length * 1e6, 3), "vgs_v": drive,
                               "id_ua_per_um": round(currents[index] / (WIDTH * 1e6) * 1e6, 5),
                               "gm_id": round(gm_id, 3), "ft_ghz": round(speeds[index] / 1e9, 4)}


if __name__ == "__main__":
    write_table(sys.argv[1] if len(sys.argv) > 1 else "sizing/tables/sg13_hv.csv", list(rows()), "sizing/mos_table.py")
