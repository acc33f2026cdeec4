# Deliberate test bug: deletes one Cont cut from an HV PMOS column of XIT17.
# ---------------------------------------------------------------------------
# missing_column_contact.py  deliberate test bug, one column cut deleted
# ---------------------------------------------------------------------------
# The contact keeps its other cuts, so DRC and LVS pass with it. The GDS is
# changed in place after make, by a relative path, because signoff runs
# this in a copy of the project.
import sys

import klayout.db as db

GDS_PATH = "build/gds/wheatstone_bridge.gds"
CONT     = (6, 0)
POINT    = (52.93, 3.91)       # um, inside the cut to delete

layout = db.Layout()
layout.read(GDS_PATH)
top = layout.top_cell()
cuts = top.shapes(layout.layer(*CONT))
point = db.DPoint(*POINT).to_itype(layout.dbu)

found = [cut for cut in cuts.each() if cut.bbox().contains(point)]
if len(found) != 1:
    sys.exit(f"missing_column_contact: {len(found)} cuts hold {POINT} um in {GDS_PATH}, not one")

where = found[0].dbbox()
cuts.erase(found[0])
layout.write(GDS_PATH)
print(f"missing_column_contact: cut {where} deleted from {GDS_PATH}")
