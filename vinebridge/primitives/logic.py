# ---------------------------------------------------------------------------
# logic.py  HV NAND3 and HV D-latch
# ---------------------------------------------------------------------------
"""Static HV logic cells beside the inverter and NAND2 of switches.py.

The latch is transparent while en is high: d passes a transmission gate
to n1, two inverters give qb and q, and a second transmission gate closes
the loop from q to n1 while en is low.  The cell makes en's complement.

Both cells keep the rows of switches.py: NMOS at the bottom over the
substrate tie, PMOS above in one n-well under the well tie.  The NAND3
is the NAND2 with a third gate, its output joined on Metal2 round the
left of the cell.

From the left, the latch's source and drain columns carry qb, vss, q, n1
and d, between the gates of the two inverters, the feedback gate and the
input gate.  A second piece of row holds the en inverter.  Both rows have
the same net in every column.  The transmission gates have split gates,
contacted below the NMOS row and above the PMOS row, because en and en_b
swap places between the rows.  The input gate's NMOS gate is joined to
the en inverter's gate in poly under the NMOS row, and a Metal2 jumper
takes en up to the feedback gate's PMOS gate.  The inverter gates are
contacted on two Metal1 tracks in the row gap, so the qb and q columns
are joined on Metal2 over them.
"""

from dataclasses import dataclass

from ..netlist import Circuit, Port
from ..tech import RULES, on_grid
from .memory import device
from .switches import (COLUMN_SIDE, CUT, END, ENDCAP, GATE_CUT_GAP, INVERTER_PAD_REACH,
                       INVERTER_PAD_SHIFT, ROW_GAP, SHARED, STRAP, TIE_GAP, TIE_HEIGHT, VIA,
                       VIA_REACH, WELL, MosCell, SwitchError, _Drawing, _join, _rows)

GENERATOR = "vinebridge.primitives.logic"
BAR = 0.20                  # poly from the input gate to the en inverter


def _check_vias(wn, wp):
    if wn < 2 * VIA_REACH or wp < 2 * VIA_REACH:
        raise SwitchError(f"wn, wp: the Metal2 joins need rows of at least {2 * VIA_REACH} um")


def _gate_contact(drawing, span, y):
    """Contact across a gate's poly at height y; gives its Metal1."""
    x0, x1 = span
    cut = (x0 + RULES["Cnt.d"], y - CUT / 2, x1 - RULES["Cnt.d"], y + CUT / 2)
    drawing.paint("polycont", cut)
    return drawing.metal((cut[0] - ENDCAP, cut[1] - ENDCAP, cut[2] + ENDCAP, cut[3] + ENDCAP))


def _via(drawing, x, y):
    drawing.paint("via1", (x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))


def _landing(drawing, x, y):
    """Via with Metal1 as wide as a contact column under it."""
    reach = VIA / 2 + RULES["V1.c1"]
    drawing.metal((x - CUT / 2 - COLUMN_SIDE, y - reach, x + CUT / 2 + COLUMN_SIDE, y + reach))
    _via(drawing, x, y)


def _strap(drawing, x0, y0, x1, y1):
    """Metal2 between two via centres, in line."""
    drawing.paint("metal2", (min(x0, x1) - STRAP / 2, min(y0, y1) - STRAP / 2,
                             max(x0, x1) + STRAP / 2, max(y0, y1) + STRAP / 2))


def _centre(box):
    return on_grid((box[0] + box[2]) / 2)


# ---------------------------------------------------------------- nand3
@dataclass
class Nand3(MosCell):
    name: str = "hv_nand3"
    wn: float = 1.0
    wp: float = 2.0
    l: float = 0.45
    description: str = "HV three-input NAND"

    def __post_init__(self):
        super().__post_init__()
        _check_vias(self.wn, self.wp)

    def ports(self):
        return ["a", "b", "c", "out", "vdd", "vss"]

    def circuit(self):
        instances = [
            device("MN1", "sg13_hv_nmos", "out", "a", "m1", "vss", self.wn, self.l),
            device("MN2", "sg13_hv_nmos", "m1", "b", "m2", "vss", self.wn, self.l),
            device("MN3", "sg13_hv_nmos", "m2", "c", "vss", "vss", self.wn, self.l),
            device("MP1", "sg13_hv_pmos", "out", "a", "vdd", "vdd", self.wp, self.l),
            device("MP2", "sg13_hv_pmos", "out", "b", "vdd", "vdd", self.wp, self.l),
            device("MP3", "sg13_hv_pmos", "out", "c", "vdd", "vdd", self.wp, self.l),
        ]
        ports = [Port("a", "in"), Port("b", "in"), Port("c", "in"), Port("out", "out"),
                 Port("vdd"), Port("vss")]
        return Circuit(self.name, ports, instances, self.description)

    def draw(self):
        d = _Drawing(self.name, GENERATOR)
        metals, (n_top, p_bottom), spans, _, _, vss, vdd = _rows(
            d, self.wn, self.wp, 3, self.l, split_gates=False)
        (n_out, p_vdd_left), (_, p_out_left), (_, p_vdd_right), (n_vss, p_out_right) = metals

        # supplies out to their ties
        d.metal((n_vss[0], vss[1], n_vss[2], n_vss[3]))
        for column in (p_vdd_left, p_vdd_right):
            d.metal((column[0], column[1], column[2], vdd[3]))

        # gate contacts in the middle of the row gap
        middle = (n_top + p_bottom) / 2
        pads = [_gate_contact(d, span, middle) for span in spans]

        # output on Metal2, from the NMOS drain round the left of the cell
        # and along the PMOS row to both PMOS drains
        x_out = on_grid(-WELL + STRAP / 2)
        y_n = n_top - VIA_REACH
        y_p = p_bottom + VIA_REACH
        _via(d, _centre(n_out), y_n)
        for column in (p_out_left, p_out_right):
            _via(d, _centre(column), y_p)
        _strap(d, x_out, y_n, _centre(n_out), y_n)
        _strap(d, x_out, y_n, x_out, y_p)
        _strap(d, x_out, y_p, _centre(p_out_right), y_p)

        script = d.script
        for name, pad in zip("abc", pads):
            script.label(name, "metal1", pad)
        script.label("out", "metal1", p_out_left)
        script.label("vdd", "metal1", vdd)
        script.label("vss", "metal1", vss)
        return d


# ---------------------------------------------------------------- latch
def _row_piece(drawing, diffusion, x, y0, height, gates, l):
    """Diffusion from x with its gates; gives the centre x of every source
    or drain column, the (x0, x1) of every gate and the end x."""
    start = x
    columns = [x + RULES["Cnt.c"] + CUT / 2]
    spans = []
    x += END
    for index in range(gates):
        spans.append((on_grid(x), on_grid(x + l)))
        x += l
        if index < gates - 1:
            columns.append(x + SHARED / 2)
            x += SHARED
    columns.append(x + RULES["Cnt.f"] + CUT / 2)
    x += END
    drawing.paint(diffusion, (start, y0, x, y0 + height))
    for x0, x1 in spans:
        drawing.paint("poly", (x0, y0, x1, y0 + height))
    return [on_grid(value) for value in columns], spans, on_grid(x)


@dataclass
class Latch(MosCell):
    name: str = "hv_latch"
    wn: float = 1.0
    wp: float = 2.0
    l: float = 0.45
    description: str = "HV D-latch, transparent while en is high"

    def __post_init__(self):
        super().__post_init__()
        _check_vias(self.wn, self.wp)

    def ports(self):
        return ["d", "en", "q", "qb", "vdd", "vss"]

    def circuit(self):
        n, p, w, wp, l = "sg13_hv_nmos", "sg13_hv_pmos", self.wn, self.wp, self.l
        instances = [
            # en complement
            device("MNE", n, "en_b", "en", "vss", "vss", w, l),
            device("MPE", p, "en_b", "en", "vdd", "vdd", wp, l),

            # input gate
            device("MN1", n, "d", "en", "n1", "vss", w, l),
            device("MP1", p, "d", "en_b", "n1", "vdd", wp, l),

            # forward inverters
            device("MN2", n, "qb", "n1", "vss", "vss", w, l),
            device("MP2", p, "qb", "n1", "vdd", "vdd", wp, l),
            device("MN3", n, "q", "qb", "vss", "vss", w, l),
            device("MP3", p, "q", "qb", "vdd", "vdd", wp, l),

            # feedback gate
            device("MN4", n, "q", "en_b", "n1", "vss", w, l),
            device("MP4", p, "q", "en", "n1", "vdd", wp, l),
        ]
        ports = [Port("d", "in"), Port("en", "in"), Port("q", "out"), Port("qb", "out"),
                 Port("vdd"), Port("vss")]
        return Circuit(self.name, ports, instances, self.description)

    def draw(self):
        d = _Drawing(self.name, GENERATOR)
        wn, wp, l = self.wn, self.wp, self.l
        p_bottom = on_grid(wn + ROW_GAP)
        p_top = on_grid(p_bottom + wp)

        # rows: two pieces each, the en inverter on the right
        columns, spans, end = [], [], 0.0
        for gates in (4, 1):
            start = on_grid(end + RULES["Act.b"]) if spans else 0.0
            found, gate_spans, end = _row_piece(d, "hvndiff", start, 0, wn, gates, l)
            _row_piece(d, "hvpdiff", start, p_bottom, wp, gates, l)
            columns += found
            spans += gate_spans
        width = end
        qb_inverter, q_inverter, feedback, input_gate, enable = spans

        # contact columns
        metals = []
        for x in columns:
            lower = d.contact_column("hvndiffc", x, RULES["Cnt.c"], wn - RULES["Cnt.c"])
            upper = d.contact_column("hvpdiffc", x, p_bottom + RULES["Cnt.c"],
                                     p_top - RULES["Cnt.c"])
            metals.append((lower, upper))
            d.describe("nmos_column", (x - CUT / 2, 0, x + CUT / 2, wn), wn - 2 * RULES["Cnt.c"])
            d.describe("pmos_column", (x - CUT / 2, p_bottom, x + CUT / 2, p_top),
                       wp - 2 * RULES["Cnt.c"])
        qb, rails, q, n1, data, en_b, supplies = metals

        # ties and well
        vss = d.tie("p", 0, width, on_grid(-TIE_GAP - TIE_HEIGHT))
        n_tie_y = on_grid(p_top + TIE_GAP)
        vdd = d.tie("n", 0, width, n_tie_y)
        d.paint("nwell", (-WELL, p_bottom - WELL, width + WELL, n_tie_y + TIE_HEIGHT + WELL))
        for lower, upper in (rails, supplies):
            d.metal((lower[0], vss[1], lower[2], lower[3]))
            d.metal((upper[0], upper[1], upper[2], vdd[3]))

        # inverter gates through the row gap, en's poly down to the bar
        bar_top = on_grid(-GATE_CUT_GAP)
        bar_bottom = on_grid(bar_top - BAR)
        for x0, x1 in (qb_inverter, q_inverter):
            d.endcap(x0, x1, 0, below=True)
            d.paint("poly", (x0, wn, x1, p_bottom))
            d.endcap(x0, x1, p_top, below=False)
        d.paint("poly", (enable[0], bar_bottom, enable[1], 0))
        d.paint("poly", (enable[0], wn, enable[1], p_bottom))
        d.endcap(*enable, p_top, below=False)

        # transmission gates, split between the rows
        feedback_n = d.gate_pad(*feedback, 0, below=True)
        d.paint("poly", (input_gate[0], bar_bottom, input_gate[1], 0))
        d.paint("poly", (input_gate[0], bar_bottom, enable[1], bar_top))
        for x0, x1 in (feedback, input_gate):
            d.endcap(x0, x1, wn, below=False)
            d.endcap(x0, x1, p_bottom, below=True)
        feedback_p = d.gate_pad(*feedback, p_top, below=False)
        input_p = d.gate_pad(*input_gate, p_top, below=False)

        # n1 and qb to the inverter gates on two tracks across the gap
        low_track = on_grid(wn + GATE_CUT_GAP + CUT / 2)
        high_track = on_grid(p_bottom - GATE_CUT_GAP - CUT / 2)
        low_pad = _gate_contact(d, qb_inverter, low_track)
        high_pad = _gate_contact(d, q_inverter, high_track)
        n1_join = _join(d, *n1)
        d.metal((low_pad[0], low_pad[1], n1_join[2], low_pad[3]))
        d.metal((qb[1][0], high_pad[1], qb[1][2], qb[1][1]))
        d.metal((qb[1][0], high_pad[1], high_pad[2], high_pad[3]))

        # qb and q joined on Metal2, clear of the gate pads beside them
        y_n = wn - VIA_REACH
        y_p = p_bottom + VIA_REACH
        for lower, upper in (qb, q):
            x = _centre(lower)
            _via(d, x, y_n)
            _via(d, x, y_p)
            _strap(d, x, y_n, x, y_p)

        # d, and en_b out to the transmission gates below and above the rows
        data_join = _join(d, *data)
        lower, upper = en_b
        d.metal((lower[0], feedback_n[1], upper[2], input_p[3]))
        d.metal((feedback_n[0], feedback_n[1], lower[2], feedback_n[3]))
        d.metal((input_p[0], input_p[1], upper[2], input_p[3]))

        # en gate contact in the gap, over the inverter's source column
        middle = on_grid((wn + p_bottom) / 2)
        cut_x = on_grid(enable[1] + INVERTER_PAD_SHIFT - CUT)
        cut = (cut_x, middle - CUT / 2, cut_x + CUT, middle + CUT / 2)
        d.paint("poly", (enable[0], cut[1] - RULES["Cnt.d"],
                         cut[2] + RULES["Cnt.d"], cut[3] + RULES["Cnt.d"]))
        d.paint("polycont", cut)
        en_pad = d.metal((cut[0] - ENDCAP, cut[1] - INVERTER_PAD_REACH,
                          cut[2] + ENDCAP, cut[3] + INVERTER_PAD_REACH))

        # en to the feedback gate's PMOS gate: a Metal2 jumper, kept one
        # Metal2 space clear of the q join
        x_jump = max(on_grid(_centre(q[0]) + STRAP + RULES["M2.b"]),
                     on_grid(sum(feedback) / 2))
        y_jump = on_grid((feedback_p[1] + feedback_p[3]) / 2)
        x_en = _centre(en_pad)
        _landing(d, x_jump, y_jump)
        _via(d, x_en, middle)
        _strap(d, x_jump, y_jump, x_jump, middle)
        _strap(d, x_jump, middle, x_en, middle)

        script = d.script
        script.label("d", "metal1", data_join)
        script.label("en", "metal1", en_pad)
        script.label("q", "metal1", q[0])
        script.label("qb", "metal1", qb[0])
        script.label("vdd", "metal1", vdd)
        script.label("vss", "metal1", vss)
        return d
