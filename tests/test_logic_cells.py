# ---------------------------------------------------------------------------
# test_logic_cells.py  HV NAND3 and HV latch generators
# ---------------------------------------------------------------------------
import klayout.db as db
import pytest

from vinebridge import build
from vinebridge.cells import CELLS
from vinebridge.checks.contacts import region_count
from vinebridge.primitives.logic import Latch, Nand3
from vinebridge.primitives.switches import SwitchError
from vinebridge.tech import GDS

CELLS_DRAWN = {
    "nand3":       CELLS["hv_nand3"],
    "latch":       CELLS["hv_latch"],
    "small_nand3": Nand3("small_nand3", wn=0.6, wp=0.8, l=0.5),
    "wide_latch":  Latch("wide_latch", wn=1.5, wp=3.0, l=0.6),
}


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, top, name):
    found = db.Region(top.begin_shapes_rec(layout.layer(*GDS[name])))
    found.merge()
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("logic")
    return {key: build.build_cell(cell, out) for key, cell in CELLS_DRAWN.items()}


# ---------------------------------------------------------------- schematic
def test_nand3_ports_and_devices():
    circuit = CELLS["hv_nand3"].circuit()
    assert circuit.port_names() == ["a", "b", "c", "out", "vdd", "vss"]
    pins = {instance.name: instance.pins for instance in circuit.instances}
    assert [pins[name]["S"] for name in ("MN1", "MN2", "MN3")] == ["m1", "m2", "vss"]
    assert all(pins[name]["D"] == "out" for name in ("MP1", "MP2", "MP3"))


def test_latch_ports_and_devices():
    circuit = CELLS["hv_latch"].circuit()
    assert circuit.port_names() == ["d", "en", "q", "qb", "vdd", "vss"]
    pins = {instance.name: instance.pins for instance in circuit.instances}
    assert (pins["MN1"]["G"], pins["MP1"]["G"]) == ("en", "en_b")
    assert (pins["MN4"]["G"], pins["MP4"]["G"]) == ("en_b", "en")


@pytest.mark.parametrize("cell, arguments, key", [
    (Nand3, dict(wn=0.5), "wn"),
    (Nand3, dict(l=0.4), "l"),
    (Latch, dict(wp=0.55), "wp"),
    (Latch, dict(wn=1.002), "wn"),
    (Latch, dict(l=0.445), "l"),
])
def test_bad_parameters(cell, arguments, key):
    with pytest.raises(SwitchError, match=key):
        cell(**arguments)


# ---------------------------------------------------------------- layout
def gates(path):
    """(x width, y height) of every gate, bottom row first, left to right."""
    layout, top = read(path)
    channels = region(layout, top, "Activ") & region(layout, top, "GatPoly")
    found = []
    for polygon in channels.each():
        box = polygon.bbox()
        found.append((box.bottom, box.left, round(box.width() * layout.dbu, 3),
                      round(box.height() * layout.dbu, 3)))
    return [(width, height) for _, _, width, height in sorted(found)]


@pytest.mark.parametrize("key", CELLS_DRAWN)
def test_drawn_gates_match_the_schematic(built, key):
    expected = {"nmos": [], "pmos": []}
    for instance in CELLS_DRAWN[key].circuit().instances:
        length = float(instance.params["l"].rstrip("u"))
        width = float(instance.params["w"].rstrip("u"))
        expected[instance.symbol[-4:]].append((length, width))
    assert gates(built[key]["gds"]) == sorted(expected["nmos"]) + sorted(expected["pmos"])


@pytest.mark.parametrize("key", CELLS_DRAWN)
def test_every_port_is_labelled_on_metal(built, key):
    layout, top = read(built[key]["gds"])
    texts = {shape.text.string for shape in top.shapes(layout.layer(*GDS["Metal1.pin"])).each()
             if shape.is_text()}
    assert set(CELLS_DRAWN[key].ports()) <= texts


@pytest.mark.parametrize("key", CELLS_DRAWN)
def test_every_cut_on_activ_is_described(built, key):
    count, columns, strays = region_count([built[key]["gds"]], [built[key]["cuts"]])
    assert count == 0 and strays == []
    kinds = [column.region.kind for column in columns]
    assert kinds.count("nmos_column") == kinds.count("pmos_column")
    assert kinds.count("substrate_tie") == kinds.count("well_tie") == 1


def test_latch_pmos_sits_in_one_well(built):
    layout, top = read(built["latch"]["gds"])
    well = region(layout, top, "NWell")
    channels = region(layout, top, "Activ") & region(layout, top, "GatPoly")
    assert well.count() == 1
    assert (channels & well).count() == 5 and (channels - well).count() == 5


# Via2, Metal3 and the layers above them in the kit's layer map
UPPER = {29, 30, 49, 50, 66, 67, 125, 126, 133, 134}


@pytest.mark.parametrize("key", ["nand3", "latch"])
def test_metal3_and_above_stay_free(built, key):
    layout, top = read(built[key]["gds"])
    drawn = {layout.get_info(index).layer for index in layout.layer_indexes()
             if not top.shapes(index).is_empty()}
    assert GDS["Metal2"][0] in drawn
    assert not drawn & UPPER
