# ---------------------------------------------------------------------------
# switches.py  HV transmission gates and the HV inverter
# ---------------------------------------------------------------------------
"""Thick-oxide transmission gates and the inverter that drives them.

A transmission gate is an sg13_hv_nmos beside an sg13_hv_pmos with the same
source and drain.  The NMOS row sits at the bottom, the PMOS row above it
in its own n-well, and Metal1 columns join the contacts of both rows.  Two
gates in series share the middle column, which is how the switch and its
series dummy are drawn.  Each cell carries a substrate tie under the NMOS
row (port vss) and a well tie over the PMOS row (port vdd), so it is a
complete cell on its own.

Gates run vertically.  The NMOS gates are contacted below the NMOS row and
the PMOS gates above the PMOS row, because the Metal1 columns fill the
space between the rows.  The inverter has one poly line through both rows,
contacted below the NMOS row.

contacts() lists every contact column and tie strip with the cuts that fit
it, worked out from the row and tie sizes rather than from the painted
contacts, so a contact drawn short is not copied into the description.
"""

from dataclasses import dataclass

from ..magic import MagicScript
from ..netlist import Circuit, Instance, Port
from ..tech import GRID, RULES, on_grid

# ---------------------------------------------------------------- geometry
CUT = RULES["Cnt.a"]
END = on_grid(RULES["Cnt.c"] + CUT + RULES["Cnt.f"])      # outer source or drain
SHARED = on_grid(2 * RULES["Cnt.f"] + CUT)                 # between two gates
COLUMN_SIDE = 0.05          # Metal1 beside a contact column
ENDCAP = RULES["M1.c1"]
GATE_CUT_GAP = 0.30         # Activ to the gate contact, above Cnt.e for Metal1 room
TIE_GAP = 0.80              # Activ to the tie strip, past the gate pads
TIE_HEIGHT = 0.36
ROW_GAP = 1.40              # NMOS Activ to PMOS Activ, NW.d1 + NW.c1 with margin
WELL = RULES["NW.c1"]       # NWell around P+ Activ and the well tie
INVERTER_PAD_SHIFT = 0.28   # gate cut left of the gate, clear of the drain column
INVERTER_PAD_REACH = 0.12   # Metal1 above and below that cut, for M1.d
VIA = 0.20                  # Via1 region, one 0.19 um cut
STRAP = 0.30                # Metal2 output strap of the NAND
VIA_REACH = 0.30            # row edge to the output via


class SwitchError(ValueError):
    """Bad parameters; the message names the parameter or the rule."""


def _check_size(what, value, least):
    if not isinstance(value, (int, float)) or value < least - 1e-9:
        raise SwitchError(f"{what}: {value} um is under {least} um")
    if on_grid(value) != round(value, 4):
        raise SwitchError(f"{what}: {value} um is not on the 0.005 um grid")


def cuts_along(length):
    """Cuts that Magic places along a contact box one cut wide, at the
    Cnt.a size and Cnt.b space."""
    steps = round(length / GRID) + round(RULES["Cnt.b"] / GRID)
    return steps // round((CUT + RULES["Cnt.b"]) / GRID)


def contact_region(part, kind, box, cuts):
    """One contact column or tie strip, as the contact check reads it."""
    return {"part": part, "kind": kind, "box": [on_grid(value) for value in box],
            "cuts": cuts}


def moved_region(region, dx, dy, part=None):
    x0, y0, x1, y1 = region["box"]
    return contact_region(part or region["part"], region["kind"],
                          (x0 + dx, y0 + dy, x1 + dx, y1 + dy), region["cuts"])


def _device(name, model, drain, gate, source, body, w, l):
    return Instance(name=name, symbol=model,
                    pins={"D": drain, "G": gate, "S": source, "B": body},
                    params={"w": f"{w}u", "l": f"{l}u", "ng": "1", "m": "1"})


# ---------------------------------------------------------------- drawing
class _Drawing:
    """Shared painting of device rows, contact columns, gate pads and ties."""

    def __init__(self, name, generator):
        self.script = MagicScript(name, generator)
        self.regions = []

    def describe(self, kind, box, length):
        """A contact region, with the cuts that fit along length."""
        self.regions.append(contact_region(self.script.cell, kind, box, cuts_along(length)))

    def paint(self, layer, box):
        self.script.paint(layer, box)

    def row(self, diffusion, y0, height, gates, l):
        """One diffusion row with its gates from x = 0; gives the centre x of
        every source or drain column and the (x0, x1) of every gate."""
        columns, spans = [], []
        x = 0.0
        columns.append(RULES["Cnt.c"] + CUT / 2)
        x = END
        for index in range(gates):
            spans.append((x, x + l))
            x += l
            if index < gates - 1:
                columns.append(x + SHARED / 2)
                x += SHARED
        columns.append(x + RULES["Cnt.f"] + CUT / 2)
        x += END
        self.paint(diffusion, (0, y0, x, y0 + height))
        for x0, x1 in spans:
            self.paint("poly", (x0, y0, x1, y0 + height))
        return [on_grid(value) for value in columns], spans, on_grid(x)

    def contact_column(self, contact, x, y0, y1):
        """Cuts from y0 to y1 at x, and the Metal1 over them."""
        self.paint(contact, (x - CUT / 2, y0, x + CUT / 2, y1))
        return self.metal((x - CUT / 2 - COLUMN_SIDE, y0 - ENDCAP,
                           x + CUT / 2 + COLUMN_SIDE, y1 + ENDCAP))

    def metal(self, box):
        self.paint("metal1", box)
        return box

    def gate_pad(self, x0, x1, edge, below):
        """Poly from the row edge out to a contact; gives the Metal1 pad."""
        sign = -1 if below else 1
        near = edge + sign * GATE_CUT_GAP
        far = near + sign * CUT
        end = far + sign * RULES["Cnt.d"]
        self.paint("poly", (x0, min(edge, end), x1, max(edge, end)))
        cut = (x0 + RULES["Cnt.d"], min(near, far), x1 - RULES["Cnt.d"], max(near, far))
        self.paint("polycont", cut)
        return self.metal((cut[0] - ENDCAP, cut[1] - ENDCAP, cut[2] + ENDCAP, cut[3] + ENDCAP))

    def endcap(self, x0, x1, edge, below):
        sign = -1 if below else 1
        end = edge + sign * RULES["Gat.c"]
        self.paint("poly", (x0, min(edge, end), x1, max(edge, end)))

    def tie(self, kind, x0, x1, y0):
        """Tie strip from y0 upwards; gives its Metal1."""
        diffusion, contact = ("hvptap", "hvptapc") if kind == "p" else ("hvntap", "hvntapc")
        self.paint(diffusion, (x0, y0, x1, y0 + TIE_HEIGHT))
        inset = RULES["Cnt.c"]
        self.describe("substrate_tie" if kind == "p" else "well_tie",
                      (x0, y0, x1, y0 + TIE_HEIGHT), x1 - x0 - 2 * inset)
        middle = y0 + TIE_HEIGHT / 2
        cut = (x0 + inset, middle - CUT / 2, x1 - inset, middle + CUT / 2)
        self.paint(contact, cut)
        return self.metal((cut[0] - ENDCAP, cut[1] - COLUMN_SIDE,
                           cut[2] + ENDCAP, cut[3] + COLUMN_SIDE))


def _rows(drawing, wn, wp, gates, l, split_gates):
    """NMOS row at y = 0 and PMOS row above it, with their ties and well.

    Gives the Metal1 of every contact column as (NMOS part, PMOS part), the
    Activ edges, the gate spans, the NMOS and PMOS gate pads (split gates
    only) and the two tie metals."""
    d = drawing
    columns, spans, width = d.row("hvndiff", 0, wn, gates, l)
    p_bottom = on_grid(wn + ROW_GAP)
    p_top = on_grid(p_bottom + wp)
    d.row("hvpdiff", p_bottom, wp, gates, l)

    # contact columns
    metals = []
    for x in columns:
        lower = d.contact_column("hvndiffc", x, RULES["Cnt.c"], wn - RULES["Cnt.c"])
        upper = d.contact_column("hvpdiffc", x, p_bottom + RULES["Cnt.c"], p_top - RULES["Cnt.c"])
        metals.append((lower, upper))
        d.describe("nmos_column", (x - CUT / 2, 0, x + CUT / 2, wn), wn - 2 * RULES["Cnt.c"])
        d.describe("pmos_column", (x - CUT / 2, p_bottom, x + CUT / 2, p_top),
                   wp - 2 * RULES["Cnt.c"])

    # gates
    n_pads, p_pads = [], []
    for x0, x1 in spans:
        if split_gates:
            n_pads.append(d.gate_pad(x0, x1, 0, below=True))
            d.endcap(x0, x1, wn, below=False)
            d.endcap(x0, x1, p_bottom, below=True)
            p_pads.append(d.gate_pad(x0, x1, p_top, below=False))
        else:
            d.endcap(x0, x1, 0, below=True)
            d.paint("poly", (x0, wn, x1, p_bottom))
            d.endcap(x0, x1, p_top, below=False)

    # ties and well
    vss = d.tie("p", 0, width, on_grid(-TIE_GAP - TIE_HEIGHT))
    n_tie_y = on_grid(p_top + TIE_GAP)
    vdd = d.tie("n", 0, width, n_tie_y)
    d.paint("nwell", (-WELL, p_bottom - WELL, width + WELL, n_tie_y + TIE_HEIGHT + WELL))
    return metals, (wn, p_bottom), spans, n_pads, p_pads, vss, vdd


def _join(drawing, lower, upper):
    return drawing.metal((lower[0], lower[1], upper[2], upper[3]))


# ---------------------------------------------------------------- cells
@dataclass
class MosCell:
    """Sizes shared by every cell of one NMOS row and one PMOS row."""

    name: str
    wn: float = 1.0
    wp: float = 2.0
    l: float = 0.45
    description: str = ""

    def __post_init__(self):
        _check_size("wn", self.wn, 2 * RULES["Cnt.c"] + CUT)
        _check_size("wp", self.wp, 2 * RULES["Cnt.c"] + CUT)
        _check_size("l", self.l, RULES["Gat.a3"])

    def layout(self):
        return self.draw().script

    def contacts(self):
        """Every contact column and tie strip, for the contact check."""
        return self.draw().regions


# ---------------------------------------------------------------- transmission gate
@dataclass
class TransmissionGate(MosCell):
    """One transmission gate, or two in series (gates = 2) for a switch with
    its series dummy."""

    wn: float = 5.0
    wp: float = 10.0
    gates: int = 1

    CONTROLS = (("on", "on_b"), ("enable", "enable_b"))

    def __post_init__(self):
        super().__post_init__()
        if self.gates not in (1, 2):
            raise SwitchError(f"gates: {self.gates}, a cell holds one gate or a gate and its dummy")

    def ports(self):
        names = ["a", "b"]
        for gate in range(self.gates):
            names += list(self.CONTROLS[gate])
        return names + ["vdd", "vss"]

    def nodes(self):
        """Source or drain net of every column, left to right."""
        return ["a"] + ["mid"] * (self.gates - 1) + ["b"]

    def circuit(self):
        nodes = self.nodes()
        instances = []
        for gate in range(self.gates):
            on, on_b = self.CONTROLS[gate]
            instances.append(_device(f"MN{gate + 1}", "sg13_hv_nmos", nodes[gate], on,
                                     nodes[gate + 1], "vss", self.wn, self.l))
            instances.append(_device(f"MP{gate + 1}", "sg13_hv_pmos", nodes[gate], on_b,
                                     nodes[gate + 1], "vdd", self.wp, self.l))
        ports = ([Port("a"), Port("b")]
                 + [Port(name, "in") for name in self.ports()[2:-2]]
                 + [Port("vdd"), Port("vss")])
        return Circuit(self.name, ports, instances, self.description)

    def draw(self):
        drawing = _Drawing(self.name, "vinebridge.primitives.switches")
        metals, _, _, n_pads, p_pads, vss, vdd = _rows(drawing, self.wn, self.wp, self.gates,
                                                       self.l, split_gates=True)
        columns = [_join(drawing, lower, upper) for lower, upper in metals]
        script = drawing.script
        script.label("a", "metal1", columns[0])
        script.label("b", "metal1", columns[-1])
        for gate in range(self.gates):
            on, on_b = self.CONTROLS[gate]
            script.label(on, "metal1", n_pads[gate])
            script.label(on_b, "metal1", p_pads[gate])
        script.label("vdd", "metal1", vdd)
        script.label("vss", "metal1", vss)
        return drawing


# ---------------------------------------------------------------- inverter
@dataclass
class Inverter(MosCell):
    def ports(self):
        return ["in", "out", "vdd", "vss"]

    def circuit(self):
        instances = [
            _device("MN1", "sg13_hv_nmos", "out", "in", "vss", "vss", self.wn, self.l),
            _device("MP1", "sg13_hv_pmos", "out", "in", "vdd", "vdd", self.wp, self.l),
        ]
        ports = [Port("in", "in"), Port("out", "out"), Port("vdd"), Port("vss")]
        return Circuit(self.name, ports, instances, self.description)

    def draw(self):
        drawing = _Drawing(self.name, "vinebridge.primitives.switches")
        metals, (n_top, p_bottom), spans, _, _, vss, vdd = _rows(
            drawing, self.wn, self.wp, 1, self.l, split_gates=False)
        d = drawing
        (n_source, p_source), (n_drain, p_drain) = metals
        drain = _join(d, n_drain, p_drain)

        # sources run out to their ties
        d.metal((n_source[0], vss[1], n_source[2], n_source[3]))
        d.metal((p_source[0], p_source[1], p_source[2], vdd[3]))

        # gate contact in the row gap, on the source side, clear of the drain
        x0, x1 = spans[0]
        middle = (n_top + p_bottom) / 2
        cut = (x0 - INVERTER_PAD_SHIFT, middle - CUT / 2,
               x0 - INVERTER_PAD_SHIFT + CUT, middle + CUT / 2)
        d.paint("poly", (cut[0] - RULES["Cnt.d"], cut[1] - RULES["Cnt.d"],
                         x1, cut[3] + RULES["Cnt.d"]))
        d.paint("polycont", cut)
        pad = d.metal((cut[0] - ENDCAP, cut[1] - INVERTER_PAD_REACH,
                       cut[2] + ENDCAP, cut[3] + INVERTER_PAD_REACH))

        script = d.script
        script.label("in", "metal1", pad)
        script.label("out", "metal1", drain)
        script.label("vdd", "metal1", vdd)
        script.label("vss", "metal1", vss)
        return drawing


# ---------------------------------------------------------------- nand
@dataclass
class Nand2(MosCell):
    """Two-input NAND: series NMOS, parallel PMOS.  The output joins the
    NMOS drain at the left end to the middle PMOS column on Metal2, round
    the left of the cell, so the gate contacts sit in the row gap with no
    Metal1 column and no Metal2 beside them."""

    wp: float = 1.0

    def __post_init__(self):
        super().__post_init__()
        if self.wn < 2 * VIA_REACH or self.wp < 2 * VIA_REACH:
            raise SwitchError(f"wn, wp: the output via needs rows of at least "
                              f"{2 * VIA_REACH} um")

    def ports(self):
        return ["a", "b", "out", "vdd", "vss"]

    def circuit(self):
        instances = [
            _device("MN1", "sg13_hv_nmos", "out", "a", "mid", "vss", self.wn, self.l),
            _device("MN2", "sg13_hv_nmos", "mid", "b", "vss", "vss", self.wn, self.l),
            _device("MP1", "sg13_hv_pmos", "out", "a", "vdd", "vdd", self.wp, self.l),
            _device("MP2", "sg13_hv_pmos", "out", "b", "vdd", "vdd", self.wp, self.l),
        ]
        ports = [Port("a", "in"), Port("b", "in"), Port("out", "out"),
                 Port("vdd"), Port("vss")]
        return Circuit(self.name, ports, instances, self.description)

    def draw(self):
        drawing = _Drawing(self.name, "vinebridge.primitives.switches")
        metals, (n_top, p_bottom), spans, _, _, vss, vdd = _rows(
            drawing, self.wn, self.wp, 2, self.l, split_gates=False)
        d = drawing
        (n_out, p_vdd_left), (_, p_out), (n_vss, p_vdd_right) = metals

        # supplies out to their ties
        d.metal((n_vss[0], vss[1], n_vss[2], n_vss[3]))
        for column in (p_vdd_left, p_vdd_right):
            d.metal((column[0], column[1], column[2], vdd[3]))

        # gate contacts in the middle of the row gap
        middle = (n_top + p_bottom) / 2
        pads = []
        for x0, x1 in spans:
            cut = (x0 + RULES["Cnt.d"], middle - CUT / 2, x1 - RULES["Cnt.d"], middle + CUT / 2)
            d.paint("polycont", cut)
            pads.append(d.metal((cut[0] - ENDCAP, cut[1] - ENDCAP,
                                 cut[2] + ENDCAP, cut[3] + ENDCAP)))

        # output on Metal2, from the NMOS drain out to the left of the cell,
        # up and over to the PMOS middle, clear of the gate contacts
        x_n = (n_out[0] + n_out[2]) / 2
        x_p = (p_out[0] + p_out[2]) / 2
        x_out = on_grid(-WELL + STRAP / 2)
        y_n = n_top - VIA_REACH
        y_p = p_bottom + VIA_REACH
        for x, y in ((x_n, y_n), (x_p, y_p)):
            d.paint("via1", (x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))
        d.paint("metal2", (x_out - STRAP / 2, y_n - STRAP / 2, x_n + STRAP / 2, y_n + STRAP / 2))
        d.paint("metal2", (x_out - STRAP / 2, y_n - STRAP / 2, x_out + STRAP / 2, y_p + STRAP / 2))
        d.paint("metal2", (x_out - STRAP / 2, y_p - STRAP / 2, x_p + STRAP / 2, y_p + STRAP / 2))

        script = d.script
        script.label("a", "metal1", pads[0])
        script.label("b", "metal1", pads[1])
        script.label("out", "metal1", p_out)
        script.label("vdd", "metal1", vdd)
        script.label("vss", "metal1", vss)
        return drawing
