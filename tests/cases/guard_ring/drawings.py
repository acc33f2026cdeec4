# ---------------------------------------------------------------------------
# drawings.py  guard ring cases drawn with klayout.db
# ---------------------------------------------------------------------------
"""Each case draws one top cell.  Coordinates are in um and are turned into
whole database units before they are drawn, so that 0.001 um is exactly one
unit.  Layer numbers are written out here rather than taken from the
package, so that a wrong entry in vinebridge.tech shows up in the tests.
"""

import klayout.db as db

DBU = 0.001

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 25),
    "pSD":        (14, 0),
    "NWell":      (31, 0),
}

HOLE = (0.0, 0.0, 20.0, 10.0)    # inside of the ring, as in the ring cells
WIDTH = 0.6                      # diffusion band, equal to the described width
IMPLANT = 0.03                   # pSD beyond the band on both edges
WELL = 0.62                      # NWell beyond the band
CUT = 0.16
CUT_PITCH = 0.5
METAL_INSET = 0.07

CASES = {}


def case(function):
    CASES[function.__name__] = function
    return function


# ---------------------------------------------------------------- drawing
class Sheet:
    def __init__(self, cell):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(cell)

    def _shapes(self, layer):
        return self.top.shapes(self.layout.layer(*LAYERS[layer]))

    def box(self, layer, box):
        self._shapes(layer).insert(db.Box(*(round(value / DBU) for value in box)))

    def text(self, layer, string, x, y):
        self._shapes(layer).insert(db.Text(string, db.Trans(db.Vector(round(x / DBU),
                                                                      round(y / DBU)))))


def band(hole, width):
    """Four sides around the hole; bottom and top hold the corners."""
    x0, y0, x1, y1 = hole
    return {"bottom": (x0 - width, y0 - width, x1 + width, y0),
            "top":    (x0 - width, y1, x1 + width, y1 + width),
            "left":   (x0 - width, y0, x0, y1),
            "right":  (x1, y0, x1 + width, y1)}


def grow(box, by):
    x0, y0, x1, y1 = box
    return (x0 - by, y0 - by, x1 + by, y1 + by)


def diffusion(sheet, kind, hole=HOLE, sides=None):
    """The ring's Activ with its pSD band or its NWell."""
    sides = band(hole, WIDTH) if sides is None else sides
    for box in sides.values():
        sheet.box("Activ", box)
    if kind == "substrate":
        for box in band(grow(hole, -IMPLANT), WIDTH + 2 * IMPLANT).values():
            sheet.box("pSD", box)
    else:
        sheet.box("NWell", grow(hole, WIDTH + WELL))


def cuts(sheet, hole=HOLE):
    """A row of Cont along the middle of the bottom side."""
    x0, y0, x1, _ = hole
    y = y0 - (WIDTH + CUT) / 2
    x = x0 + CUT_PITCH
    while x + CUT < x1:
        sheet.box("Cont", (x, y, x + CUT, y + CUT))
        x += CUT_PITCH


def strap(sheet, net, hole=HOLE):
    """Metal1 over the bottom side, with the port label."""
    x0, y0, x1, _ = hole
    sheet.box("Metal1", (x0 - WIDTH + METAL_INSET, y0 - WIDTH + METAL_INSET,
                         x1 + WIDTH - METAL_INSET, y0 - METAL_INSET))
    sheet.text("Metal1.pin", net, (x0 + x1) / 2, y0 - WIDTH / 2)


def devices(sheet, hole=HOLE):
    """A gate and a p+ tap inside, which must not count as the ring."""
    x0, y0, _, _ = hole
    sheet.box("Activ", (x0 + 2.0, y0 + 2.0, x0 + 6.0, y0 + 4.0))
    sheet.box("GatPoly", (x0 + 3.9, y0 + 1.5, x0 + 4.3, y0 + 4.5))
    sheet.box("Activ", (x0 + 8.0, y0 + 2.0, x0 + 9.0, y0 + 3.0))
    sheet.box("pSD", (x0 + 7.97, y0 + 1.97, x0 + 9.03, y0 + 3.03))


def ring(cell, kind="substrate", sides=None, net=None):
    sheet = Sheet(cell)
    devices(sheet)
    diffusion(sheet, kind, sides=sides)
    cuts(sheet)
    strap(sheet, net or ("vss" if kind == "substrate" else "vdd"))
    return sheet


def split_right(gap):
    """The right side in two pieces, gap um apart at mid height."""
    sides = band(HOLE, WIDTH)
    x0, y0, x1, y1 = sides.pop("right")
    middle = (y0 + y1) / 2
    sides["right_low"] = (x0, y0, x1, middle)
    sides["right_high"] = (x0, middle + gap, x1, y1)
    return sides


def narrow_top(width):
    sides = band(HOLE, WIDTH)
    x0, y0, x1, _ = sides["top"]
    sides["top"] = (x0, y0, x1, y0 + width)
    return sides


# ---------------------------------------------------------------- good rings
@case
def substrate_good():
    return ring("substrate_ring")


@case
def nwell_good():
    return ring("nwell_ring", "nwell")


@case
def substrate_abutting():
    return ring("substrate_ring", sides=split_right(0.0))


# ---------------------------------------------------------------- open rings
@case
def substrate_none():
    sheet = Sheet("substrate_ring")
    devices(sheet)
    return sheet


@case
def substrate_three_sides():
    sides = band(HOLE, WIDTH)
    del sides["right"]
    return ring("substrate_ring", sides=sides)


@case
def substrate_gap():
    return ring("substrate_ring", sides=split_right(0.001))


@case
def substrate_corner():
    # the top side starts at the hole's corner, so it meets the left side at a point only
    sides = band(HOLE, WIDTH)
    x0, y0, x1, y1 = sides["top"]
    sides["top"] = (HOLE[0], y0, x1, y1)
    return ring("substrate_ring", sides=sides)


# ---------------------------------------------------------------- cut rings
def gate_across_top(sheet):
    sheet.box("GatPoly", (12.0, HOLE[3] - 0.2, 12.45, HOLE[3] + WIDTH + 0.2))


def well_across_left(sheet):
    sheet.box("NWell", (HOLE[0] - WIDTH - 1.0, 4.0, HOLE[0] + 0.5, 6.0))


@case
def substrate_gatpoly():
    sheet = ring("substrate_ring")
    gate_across_top(sheet)
    return sheet


@case
def substrate_nwell_strip():
    sheet = ring("substrate_ring")
    well_across_left(sheet)
    return sheet


@case
def substrate_gatpoly_and_nwell():
    sheet = ring("substrate_ring")
    gate_across_top(sheet)
    well_across_left(sheet)
    return sheet


@case
def substrate_psd_gap():
    sheet = Sheet("substrate_ring")
    devices(sheet)
    for box in band(HOLE, WIDTH).values():
        sheet.box("Activ", box)
    pieces = band(grow(HOLE, -IMPLANT), WIDTH + 2 * IMPLANT)
    x0, y0, x1, y1 = pieces.pop("top")
    pieces["top_left"] = (x0, y0, 10.0, y1)
    pieces["top_right"] = (10.5, y0, x1, y1)
    for box in pieces.values():
        sheet.box("pSD", box)
    cuts(sheet)
    strap(sheet, "vss")
    return sheet


@case
def nwell_psd_strip():
    sheet = ring("nwell_ring", "nwell")
    sheet.box("pSD", (HOLE[2] - 0.5, 3.0, HOLE[2] + WIDTH + 0.5, 3.5))
    return sheet


# ---------------------------------------------------------------- width
@case
def substrate_narrow():
    return ring("substrate_ring", sides=narrow_top(WIDTH - 0.001))


@case
def substrate_gatpoly_notch():
    # GatPoly over the outer half of the top side leaves a closed but thin ring
    sheet = ring("substrate_ring")
    sheet.box("GatPoly", (12.0, HOLE[3] + WIDTH / 2, 12.45, HOLE[3] + WIDTH + 0.2))
    return sheet


# ---------------------------------------------------------------- tie
@case
def substrate_label_off():
    # the label sits on a Metal1 island outside the ring, with no Cont under it
    sheet = Sheet("substrate_ring")
    devices(sheet)
    diffusion(sheet, "substrate")
    cuts(sheet)
    sheet.box("Metal1", (-0.53, -0.53, 20.53, -0.07))
    sheet.box("Metal1", (-4.0, -2.0, -2.0, -1.0))
    sheet.text("Metal1.pin", "vss", -3.0, -1.5)
    return sheet


@case
def substrate_wrong_label():
    return ring("substrate_ring", net="vdd")


@case
def substrate_no_cont():
    sheet = Sheet("substrate_ring")
    devices(sheet)
    diffusion(sheet, "substrate")
    strap(sheet, "vss")
    return sheet


@case
def substrate_label_on_metal():
    # a plain Metal1 text is accepted as well as a pin text
    sheet = Sheet("substrate_ring")
    devices(sheet)
    diffusion(sheet, "substrate")
    cuts(sheet)
    sheet.box("Metal1", (-0.53, -0.53, 20.53, -0.07))
    sheet.text("Metal1", "vss", 10.0, -0.3)
    return sheet


@case
def substrate_narrow_untied():
    return ring("substrate_ring", sides=narrow_top(WIDTH - 0.001), net="vdd")


# ---------------------------------------------------------------- two rings
@case
def twin_rings():
    # left ring closed, right ring open by one database unit
    sheet = Sheet("twin_rings")
    for offset, gap in ((0.0, None), (30.0, 0.001)):
        hole = (HOLE[0] + offset, HOLE[1], HOLE[2] + offset, HOLE[3])
        sides = band(hole, WIDTH)
        if gap is not None:
            x0, y0, x1, y1 = sides.pop("right")
            sides["right_low"] = (x0, y0, x1, 5.0)
            sides["right_high"] = (x0, 5.0 + gap, x1, y1)
        diffusion(sheet, "substrate", hole, sides)
        cuts(sheet, hole)
        strap(sheet, "vss", hole)
    return sheet


def write(name, folder):
    """Draw one case into folder/<name>.gds and return the path."""
    path = folder / f"{name}.gds"
    CASES[name]().layout.write(str(path))
    return path
