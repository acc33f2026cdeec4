# ---------------------------------------------------------------------------
# test_switches.py  transmission gate and inverter generators
# ---------------------------------------------------------------------------
import klayout.db as db
import pytest

from vinebridge import build
from vinebridge.cells import CELLS
from vinebridge.primitives.switches import Inverter, Nand2, SwitchError, TransmissionGate
from vinebridge.tech import GDS, RULES

SMALL = {
    "pair":     TransmissionGate("small_pair", gates=2, wn=2.0, wp=3.5, l=0.5),
    "gate":     TransmissionGate("small_gate", gates=1, wn=1.5, wp=2.5, l=0.45),
    "inverter": Inverter("small_inverter", wn=1.0, wp=1.5, l=0.6),
    "nand":     Nand2("small_nand", wn=1.2, wp=0.8, l=0.5),
}


def region(layout, top, name):
    found = db.Region(top.begin_shapes_rec(layout.layer(*GDS[name])))
    found.merge()
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("switches")
    return {key: build.build_cell(cell, out) for key, cell in SMALL.items()}


# ---------------------------------------------------------------- schematic
def test_pair_ports_and_devices():
    circuit = CELLS["switch_pair"].circuit()
    assert circuit.port_names() == ["a", "b", "on", "on_b", "enable", "enable_b", "vdd", "vss"]
    pins = {instance.name: instance.pins for instance in circuit.instances}
    assert pins["MN1"] == {"D": "a", "G": "on", "S": "mid", "B": "vss"}
    assert pins["MP1"] == {"D": "a", "G": "on_b", "S": "mid", "B": "vdd"}
    assert pins["MN2"] == {"D": "mid", "G": "enable", "S": "b", "B": "vss"}
    assert pins["MP2"] == {"D": "mid", "G": "enable_b", "S": "b", "B": "vdd"}


def test_gate_ports_and_devices():
    circuit = CELLS["switch_gate"].circuit()
    assert circuit.port_names() == ["a", "b", "on", "on_b", "vdd", "vss"]
    assert [instance.pins["S"] for instance in circuit.instances] == ["b", "b"]


def test_inverter_ports_and_devices():
    circuit = CELLS["hv_inverter"].circuit()
    assert circuit.port_names() == ["in", "out", "vdd", "vss"]
    pins = {instance.name: instance.pins for instance in circuit.instances}
    assert pins["MN1"] == {"D": "out", "G": "in", "S": "vss", "B": "vss"}
    assert pins["MP1"] == {"D": "out", "G": "in", "S": "vdd", "B": "vdd"}


def test_nand_ports_and_devices():
    circuit = CELLS["hv_nand2"].circuit()
    assert circuit.port_names() == ["a", "b", "out", "vdd", "vss"]
    pins = {instance.name: instance.pins for instance in circuit.instances}
    assert pins["MN1"] == {"D": "out", "G": "a", "S": "mid", "B": "vss"}
    assert pins["MN2"] == {"D": "mid", "G": "b", "S": "vss", "B": "vss"}
    assert pins["MP1"] == {"D": "out", "G": "a", "S": "vdd", "B": "vdd"}
    assert pins["MP2"] == {"D": "out", "G": "b", "S": "vdd", "B": "vdd"}


def test_nand_rows_must_hold_the_output_via():
    with pytest.raises(SwitchError, match="via"):
        Nand2("narrow", wn=0.5)


def test_signed_off_sizes():
    # the supply budget's size, with the NMOS widened for 1.2 kOhm at 47.5 degC
    for name in ("switch_pair", "switch_gate"):
        cell = CELLS[name]
        assert (cell.wn, cell.wp, cell.l) == (5.5, 10.0, 0.45)


@pytest.mark.parametrize("arguments, key", [
    (dict(gates=3), "gates"),
    (dict(gates=0), "gates"),
    (dict(wn=0.29), "wn"),
    (dict(wp=0.2), "wp"),
    (dict(l=0.445), "l"),
    (dict(wn=5.002), "wn"),
])
def test_bad_gate_parameters(arguments, key):
    with pytest.raises(SwitchError, match=key):
        TransmissionGate("bad", **arguments)


def test_shortest_gate_is_accepted():
    TransmissionGate("short", l=RULES["Gat.a3"])
    Inverter("short", l=RULES["Gat.a3"])


# ---------------------------------------------------------------- layout
def gates(path):
    """(x width, y height) of every gate, left to right, bottom to top."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    channels = region(layout, top, "Activ") & region(layout, top, "GatPoly")
    found = []
    for polygon in channels.each():
        box = polygon.bbox()
        found.append((round(box.left * layout.dbu, 3), round(box.bottom * layout.dbu, 3),
                      round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3)))
    return [(width, height) for _, _, width, height in sorted(found, key=lambda g: (g[1], g[0]))]


@pytest.mark.parametrize("key", SMALL)
def test_drawn_gates_match_the_schematic(built, key):
    cell = SMALL[key]
    expected = []
    for instance in cell.circuit().instances:
        width = float(instance.params["w"].rstrip("u"))
        length = float(instance.params["l"].rstrip("u"))
        expected.append((instance.symbol, length, width))
    drawn = gates(built[key]["gds"])
    nmos = sorted((length, width) for model, length, width in expected if "nmos" in model)
    pmos = sorted((length, width) for model, length, width in expected if "pmos" in model)

    # NMOS row first, then the PMOS row above it
    assert drawn == nmos + pmos


@pytest.mark.parametrize("key", SMALL)
def test_every_port_is_labelled_on_metal(built, key):
    layout = db.Layout()
    layout.read(str(built[key]["gds"]))
    top = layout.top_cell()
    texts = {shape.text.string for shape in top.shapes(layout.layer(8, 25)).each()
             if shape.is_text()}
    assert set(SMALL[key].ports()) <= texts


def test_pmos_sits_in_the_well_and_nmos_outside(built):
    layout = db.Layout()
    layout.read(str(built["pair"]["gds"]))
    top = layout.top_cell()
    well = region(layout, top, "NWell")
    channels = region(layout, top, "Activ") & region(layout, top, "GatPoly")
    inside = channels & well
    assert inside.count() == 2 and (channels - well).count() == 2
    assert min(polygon.bbox().bottom for polygon in inside.each()) > \
        max(polygon.bbox().top for polygon in (channels - well).each())
