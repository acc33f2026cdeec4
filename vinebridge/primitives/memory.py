# ---------------------------------------------------------------------------
# memory.py  antifuse, VREAD stack and read cascode cells
# ---------------------------------------------------------------------------
"""Cells of the trim memory's read path.

Every device is one row along x with its gate vertical and a contact
column at each end, as in switches.py.  The thin-oxide devices and the
substrate ties are painted with Magic's thin-oxide types (ndiff,
psubdiff), so no ThickGateOx is written over them.  Magic grows the
ThickGateOx 0.27 um out from every HV Activ, which sets the gap between
an HV device and any thin-oxide Activ beside it.

contacts() lists every contact column and tie strip with the cuts that fit
it, from the device and tie sizes, as the switches do.
"""

import math
from dataclasses import dataclass

from ..netlist import Circuit, Instance, Port
from ..tech import GRID, RULES, on_grid
from .switches import COLUMN_SIDE, CUT, END, ENDCAP, TIE_HEIGHT, WELL, _Drawing

# ---------------------------------------------------------------- geometry
GENERATOR = "vinebridge.primitives.memory"
PAD = on_grid(CUT + 2 * RULES["Cnt.d"])     # narrowest gate that holds a contact
TAB = 1.00                                  # widest poly tab to a gate contact
STRAP = 0.24                                # Metal1 joining the antifuse's two columns

# HV Activ to thin-oxide Activ is TGO.a + TGO.b with margin.  Every tie
# keeps the same gap from its row, which also clears an HV row.
HV_GAP = 0.60
TIE_GAP = HV_GAP
TIE_BOTTOM = on_grid(-TIE_GAP - TIE_HEIGHT)

# LV NMOS Activ to the HV PMOS Activ above it, NW.d + NW.c1 with margin
STACK_GAP = 1.00

DEVICES = {            # model -> diffusion, contact, column kind
    "sg13_lv_nmos": ("ndiff",   "ndiffc",   "nmos_column"),
    "sg13_hv_nmos": ("hvndiff", "hvndiffc", "nmos_column"),
    "sg13_hv_pmos": ("hvpdiff", "hvpdiffc", "pmos_column"),
}


class MemoryCellError(ValueError):
    """Bad parameters; the message names the parameter or the rule."""


def _check_size(what, value, least):
    if not isinstance(value, (int, float)) or value < least - 1e-9:
        raise MemoryCellError(f"{what}: {value} um is under {least} um")
    if on_grid(value) != round(value, 4):
        raise MemoryCellError(f"{what}: {value} um is not on the 0.005 um grid")


def _check_width(what, value):
    _check_size(what, value, 2 * RULES["Cnt.c"] + CUT)


def device(name, model, drain, gate, source, body, w, l, m=1):
    return Instance(name=name, symbol=model,
                    pins={"D": drain, "G": gate, "S": source, "B": body},
                    params={"w": f"{w}u", "l": f"{l}u", "ng": "1", "m": str(m)})


def row_width(l):
    return on_grid(2 * END + l)


# ---------------------------------------------------------------- drawing
class _CellDrawing(_Drawing):
    """Single devices placed anywhere, and the thin-oxide substrate tie."""

    def device(self, model, x0, y0, w, l):
        """Activ, gate and both contact columns from (x0, y0); gives the
        source and drain Metal1 and the gate's (x0, x1)."""
        diffusion, contact, kind = DEVICES[model]
        x1 = x0 + row_width(l)
        gate = (on_grid(x0 + END), on_grid(x0 + END + l))
        self.paint(diffusion, (x0, y0, x1, y0 + w))
        self.paint("poly", (gate[0], y0, gate[1], y0 + w))
        metals = []
        for x in (x0 + RULES["Cnt.c"] + CUT / 2, x1 - RULES["Cnt.c"] - CUT / 2):
            x = on_grid(x)
            metals.append(self.contact_column(contact, x, y0 + RULES["Cnt.c"],
                                              y0 + w - RULES["Cnt.c"]))
            self.describe(kind, (x - CUT / 2, y0, x + CUT / 2, y0 + w), w - 2 * RULES["Cnt.c"])
        return metals[0], metals[1], gate

    def gate_tab(self, x0, x1, edge, below):
        """Gate contact on a tab of at most TAB at the gate's left end; a
        short gate's pad is lengthened outwards for M1.d."""
        pad = self.gate_pad(x0, min(x1, on_grid(x0 + TAB)), edge, below)
        height = math.ceil(RULES["M1.d"] / (pad[2] - pad[0]) / GRID - 1e-6) * GRID
        if height > pad[3] - pad[1]:
            pad = self.metal((pad[0], pad[3] - height, pad[2], pad[3]) if below
                             else (pad[0], pad[1], pad[2], pad[1] + height))
        return pad

    def thin_tie(self, x0, x1, y0):
        """Thin-oxide p+ substrate tie from y0 upwards; gives its Metal1."""
        self.paint("ptap", (x0, y0, x1, y0 + TIE_HEIGHT))
        inset = RULES["Cnt.c"]
        self.describe("substrate_tie", (x0, y0, x1, y0 + TIE_HEIGHT), x1 - x0 - 2 * inset)
        middle = y0 + TIE_HEIGHT / 2
        cut = (x0 + inset, middle - CUT / 2, x1 - inset, middle + CUT / 2)
        self.paint("ptapc", cut)
        return self.metal((cut[0] - ENDCAP, cut[1] - COLUMN_SIDE,
                           cut[2] + ENDCAP, cut[3] + COLUMN_SIDE))


# ---------------------------------------------------------------- antifuse
class _Drawn:
    """A cell's views from its draw()."""

    def layout(self):
        return self.draw().script

    def contacts(self):
        return self.draw().regions


@dataclass
class Antifuse(_Drawn):
    name: str = "antifuse"
    w: float = 1.0
    l: float = 1.0
    description: str = "gate-oxide antifuse, plate to bit node"

    def __post_init__(self):
        _check_width("w", self.w)
        _check_size("l", self.l, PAD)

    def ports(self):
        return ["plate", "x", "vss"]

    def circuit(self):
        instances = [device("MAF", "sg13_lv_nmos", "x", "plate", "x", "vss", self.w, self.l)]
        ports = [Port("plate"), Port("x"), Port("vss")]
        return Circuit(self.name, ports, instances, self.description)

    def draw(self):
        d = _CellDrawing(self.name, GENERATOR)
        source, drain, gate = d.device("sg13_lv_nmos", 0, 0, self.w, self.l)
        plate = d.gate_tab(*gate, self.w, below=False)
        d.endcap(*gate, self.w, below=False)
        d.endcap(*gate, 0, below=True)

        # source and drain joined under the row
        x = d.metal((source[0], source[1] - STRAP, drain[2], source[1]))
        vss = d.thin_tie(0, row_width(self.l), TIE_BOTTOM)

        script = d.script
        script.label("plate", "metal1", plate)
        script.label("x", "metal1", x)
        script.label("vss", "metal1", vss)
        return d


# ---------------------------------------------------------------- vread stack
@dataclass
class VreadStack(_Drawn):
    name: str = "vread_stack"
    wp: float = 3.0
    lp: float = 1.0
    wn: float = 1.0
    ln: float = 4.0
    description: str = "VREAD diode stack, HV PMOS over thin-oxide NMOS"

    def __post_init__(self):
        _check_width("wp", self.wp)
        _check_width("wn", self.wn)
        _check_size("lp", self.lp, RULES["Gat.a4"])
        _check_size("ln", self.ln, PAD)

    def ports(self):
        return ["top", "vss"]

    def circuit(self):
        instances = [
            device("MSP", "sg13_hv_pmos", "mid", "mid", "top", "top", self.wp, self.lp),
            device("MSN", "sg13_lv_nmos", "mid", "mid", "vss", "vss", self.wn, self.ln),
        ]
        ports = [Port("top"), Port("vss")]
        return Circuit(self.name, ports, instances, self.description)

    def draw(self):
        d = _CellDrawing(self.name, GENERATOR)
        n_width, p_width = row_width(self.ln), row_width(self.lp)

        # drain columns in line on the right
        p_left = on_grid(n_width - p_width)
        p_bottom = on_grid(self.wn + STACK_GAP)
        p_top = on_grid(p_bottom + self.wp)
        n_source, n_drain, n_gate = d.device("sg13_lv_nmos", 0, 0, self.wn, self.ln)
        p_source, p_drain, p_gate = d.device("sg13_hv_pmos", p_left, p_bottom, self.wp, self.lp)

        # both gates on one poly bridge, contacted in the gap
        d.endcap(*n_gate, 0, below=True)
        d.endcap(*n_gate, self.wn, below=False)
        d.endcap(*p_gate, p_bottom, below=True)
        d.endcap(*p_gate, p_top, below=False)
        x0, x1 = max(n_gate[0], p_gate[0]), n_gate[1]
        d.paint("poly", (x0, self.wn, x1, p_bottom))
        middle = (self.wn + p_bottom) / 2
        cut = (x0 + RULES["Cnt.d"], middle - CUT / 2, x1 - RULES["Cnt.d"], middle + CUT / 2)
        d.paint("polycont", cut)
        d.metal((cut[0] - ENDCAP, cut[1] - ENDCAP, n_drain[2], cut[3] + ENDCAP))
        d.metal((n_drain[0], n_drain[1], n_drain[2], p_drain[3]))

        # supplies, the well tied to top alone
        vss = d.thin_tie(0, n_width, TIE_BOTTOM)
        d.metal((n_source[0], vss[1], n_source[2], n_source[3]))
        tie_bottom = on_grid(p_top + TIE_GAP)
        top = d.tie("n", p_left, p_left + p_width, tie_bottom)
        d.metal((p_source[0], p_source[1], p_source[2], top[3]))
        d.paint("nwell", (p_left - WELL, p_bottom - WELL,
                          p_left + p_width + WELL, tie_bottom + TIE_HEIGHT + WELL))

        script = d.script
        script.label("top", "metal1", top)
        script.label("vss", "metal1", vss)
        return d


# ---------------------------------------------------------------- read cascode
@dataclass
class ReadCascode(_Drawn):
    name: str = "read_cascode"
    w_det: float = 0.5
    l_det: float = 25.0
    w_cascode: float = 1.0
    l_cascode: float = 1.0
    description: str = "thin-oxide read detector under an HV cascode"

    def __post_init__(self):
        _check_width("w_det", self.w_det)
        _check_width("w_cascode", self.w_cascode)
        _check_size("l_det", self.l_det, PAD)
        _check_size("l_cascode", self.l_cascode, RULES["Gat.a3"])

    def ports(self):
        return ["sn", "vread", "out", "vss"]

    def circuit(self):
        instances = [
            device("MDET", "sg13_lv_nmos", "dd", "sn", "vss", "vss", self.w_det, self.l_det),
            device("MC", "sg13_hv_nmos", "out", "vread", "dd", "vss",
                   self.w_cascode, self.l_cascode),
        ]
        ports = [Port("sn", "in"), Port("vread", "in"), Port("out", "out"), Port("vss")]
        return Circuit(self.name, ports, instances, self.description)

    def draw(self):
        d = _CellDrawing(self.name, GENERATOR)
        det_source, det_drain, det_gate = d.device("sg13_lv_nmos", 0, 0, self.w_det, self.l_det)
        left = on_grid(row_width(self.l_det) + HV_GAP)
        cascode_source, cascode_drain, cascode_gate = d.device(
            "sg13_hv_nmos", left, 0, self.w_cascode, self.l_cascode)

        # gates, contacted above the row
        sn = d.gate_tab(*det_gate, self.w_det, below=False)
        d.endcap(*det_gate, self.w_det, below=False)
        d.endcap(*det_gate, 0, below=True)
        vread = d.gate_tab(*cascode_gate, self.w_cascode, below=False)
        d.endcap(*cascode_gate, self.w_cascode, below=False)
        d.endcap(*cascode_gate, 0, below=True)

        # dd across the gap, and the detector's source down to the tie
        d.metal((det_drain[0], det_drain[1], cascode_source[2],
                 min(det_drain[3], cascode_source[3])))
        vss = d.thin_tie(0, left + row_width(self.l_cascode), TIE_BOTTOM)
        d.metal((det_source[0], vss[1], det_source[2], det_source[3]))

        script = d.script
        script.label("sn", "metal1", sn)
        script.label("vread", "metal1", vread)
        script.label("out", "metal1", cascode_drain)
        script.label("vss", "metal1", vss)
        return d

