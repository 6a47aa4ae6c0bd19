"""Resistor bars for the core from the kit's KLayout PCells, one cell per size.

Usage: resistors.py OUT.gds TYPE W L [TYPE W L ...], widths and lengths in um.
Magic's own resistor generator drops EXTBlock (and nSD for rhigh) from its
GDS, so the core script reads these cells read-only instead.
"""
import os
import sys

base = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [base, os.path.join(base, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library


def cell_name(kind, width, length):
    return f"{kind}_w{width}_l{length}".replace(".", "p")


out, sizes = sys.argv[1], sys.argv[2:]
if not sizes or len(sizes) % 3:
    sys.exit("usage: resistors.py OUT.gds TYPE W L [TYPE W L ...]")

layout = db.Layout()
layout.dbu = 0.001
made = []
for kind, width, length in zip(sizes[0::3], sizes[1::3], sizes[2::3]):
    name = cell_name(kind, width, length)
    if name in made:
        continue
    variant = layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{length}u"})
    if variant is None:
        sys.exit(f"no PCell {kind} in SG13_dev")
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    made.append(name)

keep = [layout.cell(name).cell_index() for name in made]
options = db.SaveLayoutOptions()
options.select_all_cells = False
for index in keep:
    options.add_cell(index)
layout.write(out, options)
print(" ".join(made))
