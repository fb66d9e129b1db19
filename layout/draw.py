# Drawing primitives shared by the block scripts: layers, boxes, vias and the kit's devices
import json
import os
import subprocess
from pathlib import Path

import gdstk

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5, TV1, TM1 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2), M5: (67, 2), TM1: (126, 2)}
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25), M5: (67, 25), TM1: (126, 25)}
VIA_LAYERS = {V1: (M1, M2), V2: (M2, M3), V3: (M3, M4), V4: (M4, M5)}
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def grid(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((grid(min(x0, x1)), grid(min(y0, y1))), (grid(max(x0, x1)), grid(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y, pad=0.4):
    # on grid first, so that rounding each edge cannot make a cut 5 nm too wide or narrow
    x, y = grid(x), grid(y)
    box(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in VIA_LAYERS[layer]:
        box(cell, metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def top_via(cell, x, y):
    box(cell, TV1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(cell, TM1, x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    box(cell, M5, x - 0.4, y - 0.4, x + 0.4, y + 0.4)


def contacts(cell, x0, y0, x1, y1):
    count = max(1, int((x1 - x0 - 0.16) / 0.36) + 1)
    start = (x0 + x1) / 2 - (count - 1) * 0.18
    for index in range(count):
        x = start + index * 0.36
        box(cell, CONT, x - 0.08, (y0 + y1) / 2 - 0.08, x + 0.08, (y0 + y1) / 2 + 0.08)


def pin(cell, layer, net, x0, y0, x1, y1):
    """A port: the metal, its pin shape and its label."""
    box(cell, layer, x0, y0, x1, y1)
    box(cell, PIN[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(net, (grid((x0 + x1) / 2), grid((y0 + y1) / 2)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def mos_geometry(cell, w, ng):
    """A MOS PCell's finger height, the x of its diffusion stripes (M1), the right end of its gates and its width."""
    height = w / ng
    stripes = sorted({round(p.bounding_box()[0][0], 3) for p in cell.polygons if (p.layer, p.datatype) == M1
                      and abs(p.bounding_box()[1][1] - p.bounding_box()[0][1] - height) < 1e-3})
    gate_end = max(p.bounding_box()[1][0] for p in cell.polygons if (p.layer, p.datatype) == POLY)
    return height, stripes, gate_end, stripes[-1] + 0.23


def make_pcells(sizes, work):
    """{name: cell} for every entry of sizes, plus the kit's fixed npn13G2 cell (Nx=1) as 'npn'.

    An entry is (kind, w, l[, fingers]) in um for MOS, rppd and cmim, and ("npn13G2", Nx) for the kit's
    multi-emitter npn PCell (Nx=1 gives the same geometry as the fixed cell).

    The PCells come from the klayout module, which gdstk's interpreter does not have.
    """
    work = Path(work)
    request = []
    for name, (kind, *size) in sizes.items():
        params = {"w": f"{size[0]}u", "l": f"{size[1]}u"} if kind != "npn13G2" else {"Nx": size[0]}
        if kind == "npn13G2":
            pass
        elif kind == "rppd":
            params["b"] = 0
        elif kind != "cmim":
            params["ng"] = size[2]
        request.append([f"dev_{name}", kind, params])
    (work / "pcells.json").write_text(json.dumps(request))
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    script = Path(__file__).with_name("pcells.py")
    # The kit's PCell library writes its preprocessed modules into the temp dir under fixed names and
    # deletes them again, so two builds at once (the planted faults rebuild blocks side by side) break
    # each other. Each build gets its own temp dir.
    env = {**os.environ, "TMPDIR": str(work)}
    subprocess.run([python, str(script), str(work / "pcells.gds"), str(work / "pcells.json")], check=True, env=env)
    cells = {cell.name[4:]: cell for cell in gdstk.read_gds(str(work / "pcells.gds")).cells if cell.name.startswith("dev_")}
    fixed = gdstk.read_gds(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    cells["npn"] = next(cell for cell in fixed.cells if cell.name == "npn13G2")
    return cells


def write(top, output):
    """Flatten the top cell and write it alone."""
    top.flatten()
    library = gdstk.Library(top.name, unit=1e-6, precision=1e-9)
    library.add(top)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
