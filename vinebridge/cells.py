# ---------------------------------------------------------------------------
# cells.py  primitive cells built and signed off
# ---------------------------------------------------------------------------
"""The cells that `make` builds and signoff/primitives.toml judges.

The units are those of the bridge sizing (vinebridge.bridge.sizing): the
2 kOhm rsil unit of the Rp arms, the same 2 kOhm in rppd for the rival
pair, and the rhigh trim step, drawn as the two 31-unit trim strings of
the Rn arms.  The lengths are written here rather than read from the
sizing, because the resistor study extracts these cells to measure the
end term that the sizing uses; tests/test_sizing.py holds them equal.
"""

from .primitives import ResistorArray
from .primitives.guard_ring import GuardRing
from .primitives.logic import Latch, Nand3
from .primitives.memory import Antifuse, ReadCascode, VreadStack
from .primitives.switches import Inverter, Nand2, TransmissionGate

ARRAYS = [
    ResistorArray("rsil_array", "rsil", w=0.5, l=142.5, units={"A": 8, "B": 8},
                  pattern="AB", description="rsil unit array, two groups of eight"),
    ResistorArray("rppd_array", "rppd", w=1.0, l=7.5, units={"A": 8, "B": 8},
                  pattern="AB", description="rppd unit array, two groups of eight"),
    ResistorArray("rhigh_array", "rhigh", w=1.0, l=15.335, units={"A": 31, "B": 31},
                  pattern="AB", description="rhigh trim strings, two groups of 31"),
]

# W 5/10 um gave 1.214 kOhm a gate at ss, 2.7 V, 47.5 degC, over the 1.2 kOhm
# of the supply budget, so the NMOS is 5.5 um wide (doc/characterisation.rst 2.2).
SWITCHES = [
    TransmissionGate("switch_pair", gates=2, wn=5.5, wp=10.0, l=0.45,
                     description="HV transmission gate with its series dummy"),
    TransmissionGate("switch_gate", gates=1, wn=5.5, wp=10.0, l=0.45,
                     description="HV transmission gate for the changeovers"),
    Inverter("hv_inverter", wn=1.0, wp=2.0, l=0.45,
             description="HV inverter for the control complements"),
    Nand2("hv_nand2", wn=1.0, wp=2.0, l=0.45,
          description="HV NAND that gates the PWM changeover with enable"),
]

# Each ring holds an inverter, because LVS needs a device in the cell.
RINGS = [
    GuardRing("substrate_ring", "substrate", inner_w=6.0, inner_h=10.0, width=0.6,
              content=Inverter("hv_inverter"),
              description="p+ substrate guard ring around an HV inverter"),
    GuardRing("nwell_ring", "nwell", inner_w=7.0, inner_h=11.0, width=0.6,
              content=Inverter("hv_inverter"),
              description="n-well guard ring with n+ ties around an HV inverter"),
]

# cells of the trim memory (architecture section 13)
MEMORY = [Antifuse(), VreadStack(), ReadCascode(), Nand3(), Latch()]

CELLS = {cell.name: cell for cell in ARRAYS + SWITCHES + RINGS + MEMORY}
