# Deliberate test bug: deletes one Cont cut from a multi-cut rhigh head.
# ---------------------------------------------------------------------------
# missing_head_contact.py  deliberate test bug, one head cut deleted
# ---------------------------------------------------------------------------
# The head still conducts through its other cuts, so DRC, LVS and the
# arrays bench pass with it. The GDS is changed in place after make, by a
# relative path, because signoff runs this in a copy of the project.
import sys

import klayout.db as db

GDS_PATH = "build/gds/rhigh_array.gds"
GATPOLY = (5, 0)
CONT = (6, 0)

layout = db.Layout()
layout.read(GDS_PATH)
top = layout.top_cell()
cuts = top.shapes(layout.layer(*CONT))

# first GatPoly shape that holds more than one cut
target = None
for poly in top.shapes(layout.layer(*GATPOLY)).each():
    inside = [cut for cut in cuts.each() if cut.bbox().inside(poly.bbox())]
    if len(inside) > 1:
        target = (poly.bbox(), inside[0])
        break
if target is None:
    sys.exit(f"missing_head_contact: no GatPoly shape with more than one cut in {GDS_PATH}")

head, cut = target
where = cut.bbox()
cuts.erase(cut)
layout.write(GDS_PATH)
print(f"missing_head_contact: cut {where} deleted from the head {head} of {GDS_PATH}")
