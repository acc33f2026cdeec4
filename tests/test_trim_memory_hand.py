# ---------------------------------------------------------------------------
# test_trim_memory_hand.py  the memory's schematic against its hand sizing
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from vinebridge import spice
from vinebridge.bridge.common import Corner, header
from vinebridge.environment import Setting
from vinebridge.trim_memory import benches, sizing
from vinebridge.trim_memory.schematic import BITS

NETLIST = Path("build/spice/trim_memory.spice")
DEVICES = Path("benches/memory_devices.sp")
TYPICAL = Corner("tt", "typ", 3.3, 37.5)

pytestmark = pytest.mark.skipif(not NETLIST.is_file(), reason="make all builds the netlist")


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    return Setting(header(folder, TYPICAL), NETLIST.resolve(), folder, 3.3, 37.5)


def test_device_points_are_the_kits(setting):
    text = f"* device points\n.include {setting.header}\n" + DEVICES.read_text()
    log = spice.run(text, setting.folder / "devices", "devices")
    names = ["vsg_unit", "vgs_unit", "vread_v", "trip_v", "pd_ma", "unit_kohm"]
    values = benches.printed(log, names, "devices")
    points = sizing.Devices()
    for name, field in zip(names, ["vsg_unit", "vgs_unit", "vread", "trip", "pd_ma",
                                   "unit_kohm"]):
        assert values[name] == pytest.approx(getattr(points, field), rel=2e-3), name


def test_bias_and_read_current_against_the_hand_figures(setting):
    hand = sizing.hand()
    block = benches.Block.read(setting.netlist)
    body = []
    for bit in range(BITS):
        body += benches.overlap_spot(f"o{bit}", block.plates[bit], block.nodes[bit],
                                     benches.OVERLAP_OHM)
    body += [".control", "op",
             "let i_ref_na = @ro0[i] * 1e9",
             "print -i(vsupply) i(vhold) v(x1.vread) i_ref_na", ".endc"]
    text = benches.deck(setting, block, "hand", body, {"sense": 3.3, "load": 3.3},
                        nodeset=benches.read_nodeset(3.3, [1] * BITS))
    log = benches.run(setting, text, "hand_read")
    values = benches.printed(log, ["-i(vsupply)", "v(x1.vread)", "i_ref_na"], "hand")
    assert values["-i(vsupply)"] * 1e6 == pytest.approx(hand["read_current_ua"], rel=0.10)
    assert values["i_ref_na"] == pytest.approx(hand["i_ref_na"], rel=0.10)
    # twelve plates draw 12 I_ref of the stack's 509 nA, which lowers VREAD
    assert 0.8 * hand["vread_v"] < values["v(x1.vread)"] < hand["vread_v"]


def test_vread_against_the_hand_figure(setting, capsys):
    benches.oxide_bench(setting)
    printed = benches.printed(capsys.readouterr().out, ["vread_v"], "oxide")
    assert printed["vread_v"] == pytest.approx(sizing.hand()["vread_v"], abs=0.02)


def test_switching_resistance_against_the_hand_figure(setting, capsys):
    benches.threshold_bench(setting)
    printed = benches.printed(capsys.readouterr().out, ["r_mohm_overlap", "r_mohm_channel"],
                              "threshold")
    hand = sizing.hand()["r_th_mohm"]
    for value in printed.values():
        assert value == pytest.approx(hand, rel=0.10)


def test_program_current_against_the_hand_figure(setting):
    block = benches.Block.read(setting.netlist)
    body = benches.overlap_spot("p", block.plates[0], block.nodes[0], benches.OVERLAP_OHM)
    body += [".control", "op", "print -i(vsupply) v(x1.pl0) v(x1.pl1)", ".endc"]
    # program sets inhibit, so this deck needs no hold
    text = benches.deck(setting, block, "program", body, {"program": 3.3, "d0": 3.3},
                        hold=False)
    log = benches.run(setting, text, "hand_program")
    values = benches.printed(log, ["-i(vsupply)", "v(x1.pl0)", "v(x1.pl1)"], "program")
    assert values["-i(vsupply)"] * 1e3 == pytest.approx(sizing.hand()["program_current_ma"],
                                                       rel=0.25)
    # the selected plate is driven, into the broken cell and PN, and the
    # others stay clamped
    assert values["v(x1.pl0)"] > 0.5 and abs(values["v(x1.pl1)"]) < 0.01
