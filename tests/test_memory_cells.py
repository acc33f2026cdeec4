# ---------------------------------------------------------------------------
# test_memory_cells.py  antifuse, VREAD stack and read cascode drawings
# ---------------------------------------------------------------------------
import klayout.db as db
import pytest

from vinebridge import build
from vinebridge.cells import CELLS
from vinebridge.checks.contacts import region_count
from vinebridge.primitives.memory import (HV_GAP, STACK_GAP, Antifuse, MemoryCellError,
                                          ReadCascode, VreadStack)
from vinebridge.primitives.switches import END
from vinebridge.tech import GDS, RULES

THICK_OXIDE = (44, 0)          # ThickGateOx, written by Magic around HV Activ

CELLS_DRAWN = {
    "antifuse":     CELLS["antifuse"],
    "vread_stack":  CELLS["vread_stack"],
    "read_cascode": CELLS["read_cascode"],
    "wide_stack":   VreadStack("wide_stack", wp=1.5, lp=2.0, wn=0.6, ln=1.0),
    "short_reader": ReadCascode("short_reader", w_det=0.8, l_det=3.0, w_cascode=1.6,
                                l_cascode=0.45),
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("memory")
    return {key: build.build_cell(cell, out) for key, cell in CELLS_DRAWN.items()}


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(pair):
        found = db.Region(top.begin_shapes_rec(layout.layer(*pair)))
        found.merge()
        return found

    return layout, top, region


def channels(path):
    """(length, width, inside ThickGateOx) of every gate, sorted."""
    layout, _, region = read(path)
    thick = region(THICK_OXIDE)
    found = []
    for polygon in (region(GDS["Activ"]) & region(GDS["GatPoly"])).each():
        box = polygon.bbox()
        inside = not (db.Region(polygon) & thick).is_empty()
        if inside:
            assert (db.Region(polygon) - thick).is_empty(), "a gate crosses the ThickGateOx edge"
        found.append((round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3),
                      inside))
    return sorted(found)


# ---------------------------------------------------------------- schematic
def test_antifuse_ports_and_device():
    circuit = CELLS["antifuse"].circuit()
    assert circuit.port_names() == ["plate", "x", "vss"]
    [cell] = circuit.instances
    assert cell.symbol == "sg13_lv_nmos"
    assert cell.pins == {"D": "x", "G": "plate", "S": "x", "B": "vss"}


def test_stack_ports_and_devices():
    circuit = CELLS["vread_stack"].circuit()
    assert circuit.port_names() == ["top", "vss"]
    pins = {instance.name: instance.pins for instance in circuit.instances}
    assert pins["MSP"] == {"D": "mid", "G": "mid", "S": "top", "B": "top"}
    assert pins["MSN"] == {"D": "mid", "G": "mid", "S": "vss", "B": "vss"}


def test_cascode_ports_and_devices():
    circuit = CELLS["read_cascode"].circuit()
    assert circuit.port_names() == ["sn", "vread", "out", "vss"]
    pins = {instance.name: instance.pins for instance in circuit.instances}
    assert pins["MDET"] == {"D": "dd", "G": "sn", "S": "vss", "B": "vss"}
    assert pins["MC"] == {"D": "out", "G": "vread", "S": "dd", "B": "vss"}


@pytest.mark.parametrize("kind, arguments, key", [
    (Antifuse, dict(w=0.29), "w"),
    (Antifuse, dict(l=0.25), "l"),
    (Antifuse, dict(l=1.002), "l"),
    (VreadStack, dict(lp=0.35), "lp"),
    (VreadStack, dict(wn=0.2), "wn"),
    (ReadCascode, dict(l_cascode=0.4), "l_cascode"),
    (ReadCascode, dict(w_det=1.001), "w_det"),
])
def test_bad_parameters(kind, arguments, key):
    with pytest.raises(MemoryCellError, match=key):
        kind(**arguments)


def test_gaps_hold_the_oxide_and_well_rules():
    assert HV_GAP >= RULES["TGO.a"] + RULES["TGO.b"]
    assert HV_GAP - RULES["TGO.a"] + END >= RULES["TGO.d"]
    assert STACK_GAP >= RULES["NW.d"] + RULES["NW.c1"]


# ---------------------------------------------------------------- layout
@pytest.mark.parametrize("key", CELLS_DRAWN)
def test_every_port_is_labelled_on_metal(built, key):
    layout, top, _ = read(built[key]["gds"])
    texts = {shape.text.string for shape in top.shapes(layout.layer(8, 25)).each()
             if shape.is_text()}
    assert set(CELLS_DRAWN[key].ports()) <= texts


@pytest.mark.parametrize("key", CELLS_DRAWN)
def test_drawn_devices_match_the_schematic(built, key):
    expected = []
    for instance in CELLS_DRAWN[key].circuit().instances:
        expected.append((float(instance.params["l"].rstrip("u")),
                         float(instance.params["w"].rstrip("u")),
                         instance.symbol.startswith("sg13_hv")))
    assert channels(built[key]["gds"]) == sorted(expected)


def test_antifuse_is_wholly_thin_oxide(built):
    _, _, region = read(built["antifuse"]["gds"])
    assert region(THICK_OXIDE).is_empty()
    assert not region(GDS["Activ"]).is_empty()


@pytest.mark.parametrize("key", ["read_cascode", "vread_stack", "wide_stack", "short_reader"])
def test_thin_activ_keeps_clear_of_thick_oxide(built, key):
    layout, _, region = read(built[key]["gds"])
    thick = region(THICK_OXIDE)
    thin = region(GDS["Activ"]) - region(GDS["Activ"]).interacting(thick)
    space = int(round(RULES["TGO.b"] / layout.dbu))
    assert not thin.is_empty()
    assert thick.separation_check(thin, space).is_empty()


@pytest.mark.parametrize("key", ["vread_stack", "wide_stack"])
def test_stack_well_holds_the_pmos_alone(built, key):
    _, _, region = read(built[key]["gds"])
    well = region(GDS["NWell"])
    gates = region(GDS["Activ"]) & region(GDS["GatPoly"])
    assert well.count() == 1
    assert (gates & well).count() == 1 and (gates - well).count() == 1


@pytest.mark.parametrize("key", CELLS_DRAWN)
def test_described_columns_and_ties_are_full(built, key):
    views = built[key]
    count, columns, strays = region_count([views["gds"]], [views["cuts"]])
    assert count == 0 and strays == []
    kinds = [column.region.kind for column in columns]
    devices = CELLS_DRAWN[key].circuit().instances
    assert kinds.count("nmos_column") == 2 * sum("nmos" in d.symbol for d in devices)
    assert kinds.count("pmos_column") == 2 * sum("pmos" in d.symbol for d in devices)
    assert kinds.count("substrate_tie") == 1
