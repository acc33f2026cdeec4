# ---------------------------------------------------------------------------
# schematic.py  trim_memory block from its slices and bias cell
# ---------------------------------------------------------------------------
"""The block as a circuit of kit devices and the memory's cells.

Each of the 12 slices holds the antifuse AF between its plate pl<i> and
bit node x<i>, the plate's pass gate PS to the VREAD line, its clamp PZ
(two NMOS in series, off while the slice reads or is selected), the
program driver PD with its NAND3, the isolation gate ISO from x<i> to the
sense node sn<i>, the sink MN, the standby clamps MR, PN and MU, the
detector with its cascode and load, an inverter that buffers the
detector's output, and the latch.  The detector's output falls for a
programmed cell, so q<i> is 1 for a programmed bit.

The bias cell passes one reference current through a PMOS master, the
rhigh reference and an NMOS master.  The PMOS master feeds the detector
loads and the VREAD stack, the NMOS master the sinks.  With read low the
reference is open, both bias lines are clamped off and VREAD is pulled to
vss.

read is sense and not inhibit.  inhibit is set by program and held while
sense is high, so a read after programming starts from standby.
"""

from dataclasses import dataclass, field

from ..netlist import Circuit, Instance, Port
from ..primitives import ResistorArray
from ..primitives.logic import Latch, Nand3
from ..primitives.memory import Antifuse, ReadCascode, VreadStack, device

NAME = "trim_memory"
BITS = 12
HV_N, HV_P = "sg13_hv_nmos", "sg13_hv_pmos"


def bit_port(kind, bit):
    return f"{kind}{bit}"


@dataclass
class Sizing:
    """Device sizes in um, mirror units and the reference length."""

    switch_w: float = 1.0           # PS, PZ, ISO, MR, MU, VREAD pull-down and clamps
    switch_l: float = 0.45
    program_w: float = 2.0          # PD and PN
    program_l: float = 0.45
    mirror_w: float = 0.5           # every mirror unit
    mirror_l: float = 4.0
    master_p: int = 6               # PMOS master units, one unit per I_det
    master_n: int = 9               # NMOS master units, one unit per I_ref
    stack_units: int = 16           # PMOS units feeding the VREAD stack
    reference_w: float = 0.5        # rhigh reference bars
    reference_l: float = 100.0
    reference_units: int = 33


@dataclass
class TrimMemory:
    sizing: Sizing = field(default_factory=Sizing)
    name: str = NAME
    description: str = "12-bit antifuse trim memory with read and program paths"

    def __post_init__(self):
        s = self.sizing
        self.reference = ResistorArray(
            "memory_reference", "rhigh", w=s.reference_w, l=s.reference_l,
            units={"A": s.reference_units}, pattern="A", taps=False, body="sub",
            body_port=True, description="rhigh reference of the memory's bias cell")
        self.cells = [Antifuse(), VreadStack(), ReadCascode(), Nand3(), Latch()]

    # ------------------------------------------------------------ parts
    def arrays(self):
        return [self.reference]

    def ports(self):
        return (["vdd", "vss", "sense", "load", "program"]
                + [bit_port("d", bit) for bit in range(BITS)]
                + [bit_port("q", bit) for bit in range(BITS)])

    def layout(self):
        return None

    # ------------------------------------------------------------ circuit
    def circuit(self):
        s = self.sizing
        parts = []

        def mos(label, model, drain, gate, source, w, l, m=1, body=None):
            if body is None:
                body = "vdd" if model == HV_P else "vss"
            parts.append(device(label, model, drain, gate, source, body, w, l, m))

        def cell(label, symbol, **pins):
            parts.append(Instance(label, symbol, pins))

        def inverter(label, signal, complement):
            cell(label, "hv_inverter", **{"in": signal, "out": complement,
                                         "vdd": "vdd", "vss": "vss"})

        def nand2(label, a, b, out):
            cell(label, "hv_nand2", a=a, b=b, out=out, vdd="vdd", vss="vss")

        sw, sl = s.switch_w, s.switch_l

        # read gating
        # sense at the foot of each NMOS stack, so that the inner node of a
        # stack whose other input is low stays at vss as sense moves
        inverter("XIPRG", "program", "program_b")
        nand2("XNHOLD", "inhibit", "sense", "hold_b")
        nand2("XNINH", "program_b", "hold_b", "inhibit")
        inverter("XIINH", "inhibit", "inhibit_b")
        nand2("XNREAD", "inhibit_b", "sense", "read_b")
        inverter("XIREAD", "read_b", "read")

        # bias cell
        mos("MPR", HV_P, "pbias", "pbias", "vdd", s.mirror_w, s.mirror_l, s.master_p)
        ref = self.reference
        parts.append(Instance("XRREF", ref.name, {
            "a0": "pbias", f"a{s.reference_units}": "rref", "dum": "vss", "sub": "vss"}))
        mos("MSW", HV_N, "rref", "read", "nbias", sw, sl)
        mos("MNR", HV_N, "nbias", "nbias", "vss", s.mirror_w, s.mirror_l, s.master_n)
        mos("MCP", HV_P, "pbias", "read", "vdd", sw, sl)
        mos("MCN", HV_N, "nbias", "read_b", "vss", sw, sl)
        mos("MPS", HV_P, "vread", "pbias", "vdd", s.mirror_w, s.mirror_l, s.stack_units)
        cell("XSTACK", "vread_stack", top="vread", vss="vss")
        mos("MZV", HV_N, "vread", "read_b", "vss", sw, sl)

        # slices
        for bit in range(BITS):
            pl, x, sn, out = (f"pl{bit}", f"x{bit}", f"sn{bit}", f"out{bit}")
            rdb, sel_b, pz = f"rdb{bit}", f"sel_b{bit}", f"pz{bit}"
            cell(f"XAF{bit}", "antifuse", plate=pl, x=x, vss="vss")
            inverter(f"XIR{bit}", "read", rdb)
            # program at the foot of the NMOS stack: with it low, the stack's
            # inner nodes are kicked up, not below vss, when rdb falls
            cell(f"XSEL{bit}", "hv_nand3", a=rdb, b=bit_port("d", bit), c="program",
                 out=sel_b, vdd="vdd", vss="vss")
            mos(f"MPD{bit}", HV_P, pl, sel_b, "vdd", s.program_w, s.program_l)
            mos(f"MPS{bit}", HV_N, "vread", "read", pl, sw, sl)
            mos(f"MPZA{bit}", HV_N, pl, rdb, pz, sw, sl)
            mos(f"MPZB{bit}", HV_N, pz, sel_b, "vss", sw, sl)
            mos(f"MPN{bit}", HV_N, x, rdb, "vss", s.program_w, s.program_l)
            mos(f"MISO{bit}", HV_N, x, "read", sn, sw, sl)
            mos(f"MMN{bit}", HV_N, sn, "nbias", "vss", s.mirror_w, s.mirror_l)
            mos(f"MMR{bit}", HV_N, sn, rdb, "vss", sw, sl)
            cell(f"XDET{bit}", "read_cascode", sn=sn, vread="vread", out=out, vss="vss")
            mos(f"MLD{bit}", HV_P, out, "pbias", "vdd", s.mirror_w, s.mirror_l)
            mos(f"MMU{bit}", HV_P, out, "read", "vdd", sw, sl)
            inverter(f"XIB{bit}", out, f"ob{bit}")
            cell(f"XL{bit}", "hv_latch", d=f"ob{bit}", en="load", q=bit_port("q", bit),
                 qb=f"lqb{bit}", vdd="vdd", vss="vss")

        ports = ([Port("vdd"), Port("vss"), Port("sense", "in"), Port("load", "in"),
                  Port("program", "in")]
                 + [Port(bit_port("d", bit), "in") for bit in range(BITS)]
                 + [Port(bit_port("q", bit), "out") for bit in range(BITS)])
        return Circuit(self.name, ports, parts, self.description)
