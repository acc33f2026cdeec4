# ---------------------------------------------------------------------------
# gdsfix.py  adds the resistor layers Magic leaves out
# ---------------------------------------------------------------------------
"""KLayout step after Magic's GDS output.

Magic writes rppd and rhigh bars without EXTBlock (111/0), and rhigh bars
without nSD (7/0), so the kit's extraction would not see them as devices.
The bodies are given by the layout writer, because rppd and rhigh look
the same in the GDS until these layers are added.
"""

import klayout.db as db

from .checks.layout import read_top, region
from .tech import GDS, RESISTORS, RULES

EXTBLOCK_MERGE = 0.155         # closes notches, as Magic does for rsil
NEEDS_EXTBLOCK = ("rppd", "rhigh")


class GdsFixError(RuntimeError):
    pass


def _um(layout, value):
    return int(round(value / layout.dbu))


def fix(gds_in, gds_out, bodies):
    """bodies maps a model name to its body boxes (x0, y0, x1, y1) in um."""
    layout, top = read_top(gds_in, GdsFixError)
    for model in bodies:
        if model not in RESISTORS:
            raise GdsFixError(f"unknown resistor model '{model}'")

    poly = region(layout, top, "GatPoly")
    psd = region(layout, top, "pSD")
    active = region(layout, top, "Activ")
    added = {"EXTBlock": db.Region(), "nSD": db.Region()}

    for model, boxes in bodies.items():
        if model not in NEEDS_EXTBLOCK or not boxes:
            continue
        body = db.Region()
        for x0, y0, x1, y1 in boxes:
            body.insert(db.Box(_um(layout, x0), _um(layout, y0),
                               _um(layout, x1), _um(layout, y1)))
        # Magic draws the body on the resistor marker only, and the heads
        # on GatPoly, so the heads are found by touching the bodies.
        heads = poly.interacting(body.sized(1))
        if heads.count() < 2 * body.count():
            raise GdsFixError(f"{gds_in}: the {model} bodies lack GatPoly heads")
        bars = heads + body
        merge = _um(layout, EXTBLOCK_MERGE)
        added["EXTBlock"] += (bars.sized(_um(layout, RULES["Rhi.e" if model == "rhigh" else "Rppd.d"]))
                              .sized(merge).sized(-merge))
        if model == "rhigh":
            implant = psd.interacting(body)
            if implant.is_empty():
                raise GdsFixError(f"{gds_in}: no pSD over the rhigh bodies")
            if not implant.interacting(active).is_empty():
                raise GdsFixError(f"{gds_in}: the pSD over rhigh also covers Activ, "
                                  "so nSD cannot copy it")
            added["nSD"] += implant

    for name, extra in added.items():
        if extra.is_empty():
            continue
        extra.merge()
        top.shapes(layout.layer(*GDS[name])).insert(extra)
    layout.write(str(gds_out))
    return {name: extra.count() for name, extra in added.items()}

