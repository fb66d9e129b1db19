# Kit PCells to GDS, one cell per device; runs under the klayout module ($PYTHON_EXE)
import json
import os
import sys

import klayout.db as db

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
# The kit's PCell code imports pya, which the standalone module calls klayout.db.
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

output, request = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.dbu = 0.001

# one PCell at a time, each flattened into a plain cell that gdstk can read
for name, pcell, params in json.load(open(request)):
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        sys.exit(f"no PCell {pcell}")
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    cell.flatten(True)
    if cell.bbox().empty():
        sys.exit(f"PCell {pcell} {params} drew nothing")

for index in [cell.cell_index() for cell in layout.each_cell() if not cell.name.startswith("dev_")]:
    layout.delete_cell(index)
layout.write(output)
