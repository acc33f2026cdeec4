# ---------------------------------------------------------------------------
# schematic.py  wheatstone_bridge block from the sizing and primitives
# ---------------------------------------------------------------------------
"""The block as a circuit of the primitives.

Branch 1 is vdd, Rp arm 1, outp, Rn arm 1, vss and branch 2 is vdd, Rn arm
2, outn, Rp arm 2, vss.  Every switch sits at the bridge node end of its
arm, near Vcm, with its a side on the resistors and its b side towards the
node.

    Rp arm   Rp, then S_L to the dummy, or RD and S_H to the dummy; the
             dummy S_D goes to the node (path L or H: two switches)
    Rn arm   the fixed segments and the 31-unit string from the far rail,
             one of 32 tap switches to the tap node, then S_bypass to the
             node, or R_lsb and S_lsb (two switches either way)

The resistors are three arrays: the rsil arms, the fixed rhigh segments,
and the rhigh trim strings with the two PWM resistors.  The controls are
single-ended, and HV inverters make their complements.  S_bypass and
S_lsb are gated with enable by two NANDs, so power-down opens both.
"""

from dataclasses import dataclass, field

from ..netlist import Circuit, Instance, Port
from ..primitives import ResistorArray, interleave
from ..study import StudyData
from . import logic
from .sizing import CODES, RHIGH_WIDTH, RSIL_LENGTH, RSIL_WIDTH, SEGMENTS, Sizing

NAME = "wheatstone_bridge"
BODY = "sub"
RSIL_PASS = "ABCDABABCABDAB"   # 5 Rp1, 5 Rp2, 2 RD1, 2 RD2 bars each pass
TRIM_ORDER_MIDDLE = "CD"       # the PWM resistors sit mid-string


def trim_port(code):
    return f"trim{code}"


def tap_net(arm, code):
    """Net of tap code of the string of Rn arm 1 or 2; tap 0 meets the
    fixed segments."""
    return f"fix{arm}" if code == 0 else f"t{arm}_{code}"


@dataclass
class Bridge:
    sizing: Sizing = None
    segments: tuple = (SEGMENTS, SEGMENTS)      # fixed segments of Rn arm 1 and 2
    description: str = "Wheatstone bridge with RZ DAC, 5-bit trim and PWM changeover"
    name: str = NAME
    _arrays: dict = field(default=None, init=False, repr=False)

    def __post_init__(self):
        if self.sizing is None:
            self.sizing = Sizing(StudyData.load())
        sizing = self.sizing
        if sizing.rp_units % 5 or sizing.rd_units % 2 or \
                sizing.rp_units // 5 != sizing.rd_units // 2:
            raise ValueError(f"Rp {sizing.rp_units} and RD {sizing.rd_units} units do not "
                             f"fit the pass {RSIL_PASS}")
        passes = sizing.rp_units // 5
        fixed = {"A": self.segments[0] * sizing.segment_bars,
                 "B": self.segments[1] * sizing.segment_bars}
        half = CODES // 2
        self._arrays = {
            "rsil": ResistorArray(
                "bridge_rsil", "rsil", w=RSIL_WIDTH, l=RSIL_LENGTH,
                units={"A": sizing.rp_units, "B": sizing.rp_units,
                       "C": sizing.rd_units, "D": sizing.rd_units},
                pattern=RSIL_PASS * passes, taps=False, body=BODY, body_port=True,
                description="Rp1 (A), Rp2 (B), RD1 (C) and RD2 (D) of the bridge"),
            "fixed": ResistorArray(
                "bridge_rn_fixed", "rhigh", w=RHIGH_WIDTH, l=sizing.segment_length,
                units=fixed, pattern=interleave(fixed), taps=False, body=BODY,
                body_port=True,
                description="fixed segments of Rn1 (A) and Rn2 (B)"),
            "trim": ResistorArray(
                "bridge_rhigh", "rhigh", w=RHIGH_WIDTH, l=sizing.unit_length,
                units={"A": CODES, "B": CODES, "C": 1, "D": 1},
                pattern="AB" * half + TRIM_ORDER_MIDDLE + "AB" * (CODES - half),
                taps=True, body=BODY, body_port=True,
                description="trim strings T1 (A), T2 (B) and PWM resistors (C, D)"),
        }

    # ------------------------------------------------------------ parts
    def arrays(self):
        return list(self._arrays.values())

    def ports(self):
        return (["vdd", "vss", "outp", "outn", "dac"]
                + [trim_port(code) for code in range(CODES + 1)]
                + ["pwm", "enable"])

    def driven_nets(self):
        """Outputs of the HV inverters and NANDs: the nets of a bench's nodeset."""
        return logic.outputs(self.circuit())

    # ------------------------------------------------------------ circuit
    def circuit(self):
        instances = []

        def array(key, label, nets):
            cell = self._arrays[key]
            instances.append(Instance(label, cell.name,
                                      {port: nets.get(port, f"{label.lower()}_{port}")
                                       for port in cell.ports()}))

        def switch(label, a, b, on, on_b):
            instances.append(Instance(label, "switch_gate",
                                      {"a": a, "b": b, "on": on, "on_b": on_b,
                                       "vdd": "vdd", "vss": "vss"}))

        def inverter(label, signal, complement):
            instances.append(Instance(label, "hv_inverter",
                                      {"in": signal, "out": complement,
                                       "vdd": "vdd", "vss": "vss"}))

        sizing = self.sizing
        rp, rd = sizing.rp_units, sizing.rd_units
        fixed = self._arrays["fixed"].units

        # rsil arms: Rp1 from vdd, Rp2 from vss
        array("rsil", "XRSIL", {
            "a0": "vdd", f"a{rp}": "rp1", "c0": "rp1", f"c{rd}": "rd1",
            "b0": "vss", f"b{rp}": "rp2", "d0": "rp2", f"d{rd}": "rd2",
            "dum": "vss", BODY: "vss"})

        # fixed Rn: arm 1 from vss, arm 2 from vdd
        array("fixed", "XRNF", {
            "a0": "vss", f"a{fixed['A']}": "fix1",
            "b0": "vdd", f"b{fixed['B']}": "fix2",
            "dum": "vss", BODY: "vss"})

        # trim strings from the fixed Rn, and the PWM resistors
        trim_nets = {"c0": "tap1", "c1": "lsb1", "d0": "tap2", "d1": "lsb2",
                     "dum": "vss", BODY: "vss"}
        for code in range(CODES + 1):
            trim_nets[f"a{code}"] = tap_net(1, code)
            trim_nets[f"b{code}"] = tap_net(2, code)
        array("trim", "XRTRIM", trim_nets)

        # Rp arm switches
        for arm, node in ((1, "outp"), (2, "outn")):
            switch(f"XSL{arm}", f"rp{arm}", f"sw{arm}", "dac_b", "dac")
            switch(f"XSH{arm}", f"rd{arm}", f"sw{arm}", "dac", "dac_b")
            switch(f"XSD{arm}", f"sw{arm}", node, "enable", "enable_b")

        # Rn arm switches
        for arm, node in ((1, "outp"), (2, "outn")):
            for code in range(CODES + 1):
                switch(f"XST{arm}_{code}", tap_net(arm, code), f"tap{arm}",
                       trim_port(code), f"trim_b{code}")
            switch(f"XSB{arm}", f"tap{arm}", node, "bypass", "bypass_b")
            switch(f"XSP{arm}", f"lsb{arm}", node, "lsb", "lsb_b")

        # control complements
        inverter("XIDAC", "dac", "dac_b")
        inverter("XIEN", "enable", "enable_b")
        inverter("XIPWM", "pwm", "pwm_b")
        for code in range(CODES + 1):
            inverter(f"XIT{code}", trim_port(code), f"trim_b{code}")

        # PWM changeover, gated with enable
        instances.append(Instance("XNB", "hv_nand2", {"a": "enable", "b": "pwm_b",
                                                      "out": "bypass_b", "vdd": "vdd",
                                                      "vss": "vss"}))
        instances.append(Instance("XNP", "hv_nand2", {"a": "enable", "b": "pwm",
                                                      "out": "lsb_b", "vdd": "vdd",
                                                      "vss": "vss"}))
        inverter("XIB", "bypass_b", "bypass")
        inverter("XIP", "lsb_b", "lsb")

        ports = ([Port("vdd"), Port("vss"), Port("outp"), Port("outn"), Port("dac", "in")]
                 + [Port(trim_port(code), "in") for code in range(CODES + 1)]
                 + [Port("pwm", "in"), Port("enable", "in")])
        return Circuit(self.name, ports, instances, self.description)
