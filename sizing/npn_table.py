"""npn13G2 table: Vbe, gm and fT against collector current, per corner and temperature."""

import math
import re
import sys

from ngspice import run, write_table

CURRENTS = [1e-6, 3e-6, 10e-6, 30e-6, 100e-6, 200e-6, 400e-6, 700e-6, 1e-3, 1.5e-3, 2e-3, 3e-3, 4e-3, 6e-3]
TEMPS = {"tt": [-40, 27, 85], "slow_cold": [-40], "fast_hot": [85]}
SIZES = [1, 2, 4, 6, 8]

# Emitter current forced at Vcb = 0.5 V; fT where |h21| falls to 1.
DECK = """
vc c 0 1.5
vb bb 0 1.0
lb bb b 1e12
ie e 0 {ie}
ce e 0 1
ib 0 b dc 0 ac 1
xq c b e 0 npn13G2 Nx={nx}
.control
set noaskquit
op
print v(b) - v(e)
ac dec 40 1e7 2e12
let h21 = abs(vc#branch)
meas ac ft when h21=1 fall=1
print ft
.endc
"""


def rows():
    for corner, temps in TEMPS.items():
        for temp in temps:
            for nx in SIZES:
                for current in CURRENTS:
                    if current > 1.5e-3 * nx:
                        continue
                    text = run(DECK.format(ie=current, nx=nx), corner, temp)
                    vbe, ft = (float(re.search(pattern + r" = (\S+)", text)[1]) for pattern in (r"v\(b\) - v\(e\)", "ft"))
                    gm = current / (8.617e-5 * (temp + 273.15))
                    yield {"corner": corner, "temp_c": temp, "nx": nx, "ic_ua": round(current * 1e6, 3),
                           "vbe_v": round(vbe, 4), "gm_ms": round(gm * 1e3, 3), "ft_ghz": round(ft / 1e9, 2),
                           "tau_ps": round(1e12 / (2 * math.pi * ft), 3)}


if __name__ == "__main__":
    write_table(sys.argv[1] if len(sys.argv) > 1 else "sizing/tables/npn13g2.csv", list(rows()), "sizing/npn_table.py")
