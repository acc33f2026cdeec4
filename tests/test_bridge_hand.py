# ---------------------------------------------------------------------------
# test_bridge_hand.py  bench figures against the block's arm resistances
# ---------------------------------------------------------------------------
"""The bench's supply current and mu against hand values from the arm
resistances, each measured on the same netlist with the other arm open.

With no tap selected (code -1) both Rn arms are open, so the node current
of outp is (VDD - Vcm) / Rp1 alone and that of outn is -Vcm / Rp2.  The
Rn arms then follow from the change of each node current with a tap
selected.
"""

import pytest

from vinebridge import build
from vinebridge.bridge import benches, equation, figures
from vinebridge.bridge.layout import Block
from vinebridge.bridge.sizing import CODES
from vinebridge.cells import CELLS
from vinebridge.tech import pdk_root

VDD = 3.3
TEMP = 37.5
CODE = 12
PARTS = ("switch_gate", "hv_inverter", "hv_nand2")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("block")
    bridge = Block()
    for cell in [CELLS[name] for name in PARTS] + bridge.arrays() + [bridge]:
        views = build.build_cell(cell, out)
    return views["netlist"]


@pytest.fixture(scope="module")
def runner(netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("runs")
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    header = folder / "header.spice"
    header.write_text("\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        f".lib {models / 'cornerMOShv.lib'} mos_tt",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".temp {TEMP}",
        f".param vdd={VDD}", ""]))
    return benches.Runner(benches.Setting(header, netlist, folder, VDD, TEMP), "hand")


@pytest.fixture(scope="module")
def measured(runner):
    """Node currents at every code from -1, at both levels."""
    folder, _ = runner.run(benches.sweep_codes("codes", CODES, -1),
                           start=benches.Start(code=CODES))
    high, low = benches.split_levels(benches.read_table(folder / "codes.txt"), CODES, -1)
    return {"high": high, "low": low}


def arms(table):
    """Rp1, Rp2 from the open-arm row; Rn1 and Rn2 at CODE."""
    vcm = VDD / 2
    outp = figures.by_code(table, figures.OUTP)
    outn = figures.by_code(table, figures.OUTN)
    rp1 = (VDD - vcm) / outp[-1]
    rp2 = vcm / -outn[-1]
    rn1 = figures.rn1_from_outp({CODE: outp[CODE]}, outp[-1], vcm)[CODE]
    rn2 = figures.rn2_from_outn({CODE: outn[CODE]}, outn[-1], VDD, vcm)[CODE]
    return rp1, rp2, rn1, rn2


def test_arm_values_are_those_of_the_sizing(measured):
    rp1, rp2, rn1, rn2 = arms(measured["low"])
    rp1_high, _, _, _ = arms(measured["high"])
    sizing = Block().sizing
    assert rp1 == pytest.approx(rp2, rel=1e-3)
    assert rn1 == pytest.approx(rn2, rel=1e-3)

    # the card's end term and the switches keep these within a few percent
    assert rp1 == pytest.approx(sizing.rp("typ"), rel=0.02)
    assert rp1_high - rp1 == pytest.approx(sizing.rd("typ"), rel=0.02)
    assert rn1 == pytest.approx(sizing.rn(CODE, "typ"), rel=0.02)


def test_supply_current_against_the_arms(measured):
    for level in ("high", "low"):
        rp1, rp2, rn1, rn2 = arms(measured[level])
        hand = (VDD - VDD / 2) / rp1 + (VDD - VDD / 2) / rn2
        row = next(row for row in measured[level] if round(row["sweep"]) == CODE)
        assert abs(row["i(vsupply)"]) == pytest.approx(hand, rel=1e-4)


def test_mu_against_equation_3(measured):
    rp_low, _, rn1, rn2 = arms(measured["low"])
    rp_high, _, _, _ = arms(measured["high"])
    rn = 2 / (1 / rn1 + 1 / rn2)
    hand = equation.mu_from_arms(rp_low, rp_high - rp_low, rn)
    high = [row for row in measured["high"] if round(row["sweep"]) == CODE]
    low = [row for row in measured["low"] if round(row["sweep"]) == CODE]
    assert figures.mu_by_code(high, low)[CODE] == pytest.approx(hand, abs=1e-4)


def test_bench_current_against_the_arms(runner, measured):
    values = benches.bench_current(runner)
    code = values["code"]
    rp_low, _, _, rn2 = arms(measured["low"])
    rp_high, _, _, _ = arms(measured["high"])
    half = VDD / 2
    assert code == CODE
    high = half / rp_high + half / rn2
    low = half / rp_low + half / rn2
    assert values["bridge_ua"] == pytest.approx(1e6 * (0.75 * high + 0.25 * low), rel=1e-4)
    assert values["l_level_ua"] == pytest.approx(1e6 * low, rel=1e-4)
