# ---------------------------------------------------------------------------
# test_guard_ring_cells.py  substrate and n-well ring generators
# ---------------------------------------------------------------------------
import klayout.db as db
import pytest

from vinebridge import build
from vinebridge.cells import CELLS
from vinebridge.checks.guard_ring import check_rings, load_rings, open_count
from vinebridge.primitives.guard_ring import CLEARANCE, GuardRing, RingError
from vinebridge.primitives.switches import Inverter
from vinebridge.tech import GDS

SIZES = {
    "substrate_small": GuardRing("ring_substrate_small", "substrate", inner_w=3.0, inner_h=2.0),
    "substrate_wide":  GuardRing("ring_substrate_wide", "substrate", inner_w=40.0, inner_h=7.5,
                                 width=1.0),
    "nwell_small":     GuardRing("ring_nwell_small", "nwell", inner_w=2.5, inner_h=3.0),
    "nwell_held":      GuardRing("ring_nwell_held", "nwell", inner_w=9.0, inner_h=12.0,
                                 content=Inverter("held_inverter")),
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("rings")
    return {key: build.build_cell(ring, out) for key, ring in SIZES.items()}


# ---------------------------------------------------------------- any inner size
@pytest.mark.parametrize("key", SIZES)
def test_ring_is_closed_and_tied(built, key):
    rings = load_rings([built[key]["rings"]])
    results = check_rings([built[key]["gds"]], rings)
    assert open_count(results) == 0, [result.faults for result in results]


@pytest.mark.parametrize("key", SIZES)
def test_description_follows_the_parameters(key):
    ring = SIZES[key]
    [described] = ring.rings()
    assert described == {"cell": ring.name, "name": ring.kind, "kind": ring.kind,
                         "net": ring.net, "inside": [0.0, 0.0, ring.inner_w, ring.inner_h],
                         "width": ring.width}


def test_nwell_ring_well_is_annular(built):
    layout = db.Layout()
    layout.read(str(built["nwell_small"]["gds"]))
    top = layout.top_cell()
    well = db.Region(top.begin_shapes_rec(layout.layer(*GDS["NWell"])))
    well.merge()
    [polygon] = list(well.each())
    assert polygon.holes() == 1


def test_content_keeps_its_ports_and_devices():
    ring = CELLS["nwell_ring"]
    circuit = ring.circuit()
    assert circuit.port_names() == ["in", "out", "vdd", "vss"]
    assert [instance.name for instance in circuit.instances] == ["MN1", "MP1"]
    assert ring.layout().port_names() == ["vdd", "in", "out", "vss"]


def test_empty_ring_has_one_port():
    ring = SIZES["substrate_small"]
    assert ring.circuit().port_names() == ["vss"]
    assert ring.circuit().instances == []


# ---------------------------------------------------------------- parameters
@pytest.mark.parametrize("arguments, key", [
    (dict(kind="ptap"), "kind"),
    (dict(width=0.29), "width"),
    (dict(width=0.602), "width"),
    (dict(inner_w=0.2), "inner_w"),
    (dict(inner_h=5.001), "inner_h"),
])
def test_bad_ring_parameters(arguments, key):
    values = dict(name="bad", kind="substrate", inner_w=5.0, inner_h=5.0)
    values.update(arguments)
    with pytest.raises(RingError, match=key):
        GuardRing(**values)


@pytest.mark.parametrize("kind", CLEARANCE)
def test_content_must_fit_with_clearance(kind):
    inverter = Inverter("fit_inverter")
    x0, y0, x1, y1 = inverter.layout().bounds()
    room = CLEARANCE[kind]
    width, height = round(x1 - x0 + 2 * room, 3), round(y1 - y0 + 2 * room, 3)
    GuardRing("fits", kind, inner_w=width + 0.005, inner_h=height + 0.005,
              content=inverter).layout()
    with pytest.raises(RingError, match="clearance"):
        GuardRing("too_small", kind, inner_w=width - 0.005, inner_h=height + 0.005,
                  content=inverter).layout()
