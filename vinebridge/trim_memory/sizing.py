# ---------------------------------------------------------------------------
# sizing.py  hand sizing of the trim memory's bias and program path
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from .schematic import BITS, Sizing


@dataclass(frozen=True)
class Devices:
    """Device points at tt, 3.3 V, 37.5 degC (benches/memory_devices.sp)."""

    vsg_unit: float = 0.7284      # HV PMOS unit W 0.5/L 4 um as a diode at 30 nA, V
    vgs_unit: float = 0.5789      # HV NMOS unit W 0.5/L 4 um as a diode at 20 nA, V
    vread: float = 0.9979         # stack at 480 nA, V
    trip: float = 0.2549          # DET W 0.5/L 25 um as a diode at 30 nA, V
    pd_ma: float = 0.3708         # PD W 2/L 0.45 um, gate at vss, drain at 1.5 V, mA
    unit_kohm: float = 316.38     # rhigh W 0.5/L 100 um bar


def hand(vdd=3.3, devices=Devices(), sizing=Sizing()):
    """The hand figures of the datasheet: reference, mirror currents, VREAD,
    switching resistance, read current and program current."""
    r_ref = sizing.reference_units * devices.unit_kohm * 1e3
    i_0 = (vdd - devices.vsg_unit - devices.vgs_unit) / r_ref
    i_ref = i_0 / sizing.master_n
    i_det = i_0 / sizing.master_p
    i_stack = i_0 * sizing.stack_units / sizing.master_p
    r_th = (devices.vread - devices.trip) / i_ref
    return {"r_ref_mohm": r_ref / 1e6, "i_0_na": i_0 * 1e9, "i_ref_na": i_ref * 1e9,
            "i_det_na": i_det * 1e9, "i_stack_na": i_stack * 1e9, "vread_v": devices.vread,
            "r_th_mohm": r_th / 1e6,
            "read_current_ua": (i_0 + i_stack + BITS * i_det) * 1e6,
            "program_current_ma": devices.pd_ma}
