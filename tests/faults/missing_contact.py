# Deliberate test bug: deletes the one Cont cut that holds a given point.
# ---------------------------------------------------------------------------
# missing_contact.py  deliberate test bug, one contact cut deleted
# ---------------------------------------------------------------------------
# python3 tests/faults/missing_contact.py CELL X Y   (X, Y in um)
#
# The contact keeps its other cuts, so DRC and LVS pass with it. The GDS of
# the cell is changed in place after make, by a relative path, because
# signoff runs this in a copy of the project.
import sys

import klayout.db as db

CONT = (6, 0)

if len(sys.argv) != 4:
    sys.exit("missing_contact: expected CELL X Y")
cell = sys.argv[1]
try:
    point_um = (float(sys.argv[2]), float(sys.argv[3]))
except ValueError:
    sys.exit(f"missing_contact: '{sys.argv[2]} {sys.argv[3]}' is not a point in um")
gds = f"build/gds/{cell}.gds"

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
cuts = top.shapes(layout.layer(*CONT))
point = db.DPoint(*point_um).to_itype(layout.dbu)

found = [cut for cut in cuts.each() if cut.bbox().contains(point)]
if len(found) != 1:
    sys.exit(f"missing_contact: {len(found)} cuts hold {point_um} um in {gds}, not one")

where = found[0].dbbox()
cuts.erase(found[0])
layout.write(gds)
print(f"missing_contact: cut {where} deleted from {gds}")
