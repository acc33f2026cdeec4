# ---------------------------------------------------------------------------
# test_bridge_layout.py  block placement, pin access and router
# ---------------------------------------------------------------------------
import pytest

from vinebridge.bridge import layout
from vinebridge.bridge.layout import GRID, Block, LayoutError, Router, Shapes, stub
from vinebridge.bridge.schematic import Bridge


# ---------------------------------------------------------------- spacing
@pytest.mark.parametrize("other, owner, clear", [
    ((0.5, 0.0, 0.8, 0.3), "b", False),        # other net 0.2 away
    ((0.51, 0.0, 0.8, 0.3), "b", True),        # other net 0.21 away
    ((0.3, 0.0, 0.8, 0.3), "a", True),         # same net, touching
    ((0.45, 0.0, 0.8, 0.3), "a", False),       # same net, a notch of 0.15
    ((0.3, 0.0, 0.8, 0.3), "b", False),        # other net, touching
])
def test_spacing_by_net(other, owner, clear):
    shapes = Shapes()
    shapes.add(other, owner)
    assert shapes.clear((0.0, 0.0, 0.3, 0.3), "a") == clear


def test_a_group_merges_through_any_piece():
    shapes = Shapes()
    shapes.add((0.6, 0.0, 0.9, 0.3), "a")
    # the first piece stops 0.1 short, the second reaches it
    assert shapes.clear([(0.0, 0.0, 0.5, 0.3), (0.0, 0.0, 0.6, 0.3)], "a")
    assert not shapes.clear([(0.0, 0.0, 0.5, 0.3)], "a")


def test_stub_runs_x_then_y():
    first, second = stub((0.0, 0.0), (1.0, 2.0))
    assert first == pytest.approx((-0.15, -0.15, 1.15, 0.15))
    assert second == pytest.approx((0.85, -0.15, 1.15, 2.15))


# ---------------------------------------------------------------- router
def test_route_goes_round_a_wall():
    router = Router((0.0, 0.0), 10, 10)
    for j in range(0, 9):
        for layer in (0, 1):
            router.blocked[layer][(5, j)] = "x"
    path = router.route("a", [(0, (0, 0))], (9, 0))
    nodes = {node for _, node in path}
    assert (5, 9) in nodes
    assert path[0] == (0, (0, 0)) and path[-1] == (0, (9, 0))


def test_route_uses_its_own_net():
    router = Router((0.0, 0.0), 6, 3)
    for j in range(3):
        for layer in (0, 1):
            router.blocked[layer][(3, j)] = "a"
    assert router.route("a", [(0, (0, 1))], (5, 1))


def test_no_route_fails():
    router = Router((0.0, 0.0), 6, 3)
    for j in range(3):
        for layer in (0, 1):
            router.blocked[layer][(3, j)] = "x"
    with pytest.raises(LayoutError, match="no route"):
        router.route("a", [(0, (0, 1))], (5, 1))


def test_blocking_keeps_pads_apart():
    router = Router((0.0, 0.0), 10, 10)
    router.block_box(0, (1.0, 1.0, 1.3, 1.3), "*")
    # a pad at (0.64, 0.64) would come 0.16 from the box, one at 1.92 0.42
    assert not router.free(0, (1, 1), "a")
    assert not router.free(0, router.node(1.15, 1.15), "a")
    assert router.free(0, (0, 0), "a") and router.free(0, (3, 3), "a")


# ---------------------------------------------------------------- block
@pytest.fixture(scope="module")
def block():
    bridge = Block()
    return bridge, bridge.layout()


def test_every_port_is_labelled(block):
    bridge, script = block
    assert script.port_names() == bridge.ports()


def test_rings_nest(block):
    bridge, _ = block
    nwell, substrate = bridge.rings()
    assert (nwell["kind"], nwell["net"], substrate["kind"], substrate["net"]) == \
        ("nwell", "vdd", "substrate", "vss")
    inner, outer = nwell["inside"], substrate["inside"]
    assert outer[0] < inner[0] and outer[1] < inner[1]
    assert outer[2] > inner[2] and outer[3] > inner[3]


def test_every_pin_has_a_pad(block):
    bridge, _ = block
    routed = bridge._layout
    for net, pins in routed.pins.items():
        assert len(routed.pads[net]) == len(pins), net


def test_switches_sit_between_the_resistors(block):
    bridge, _ = block
    placed = {item.name: item.bounds() for item in bridge._layout.placed}
    rsil_bottom = placed["XRSIL"][1]
    rhigh_top = max(placed["XRNF"][3], placed["XRTRIM"][3])
    for name, bounds in placed.items():
        if name.startswith(("XS", "XI", "XN")):
            assert rhigh_top < bounds[1] and bounds[3] < rsil_bottom, name
    assert layout.GRID == GRID


# ---------------------------------------------------------------- rows and parts
def test_rows_keep_their_order_and_place_what_is_there():
    bridge = Bridge()
    block = layout.BlockLayout(bridge)
    switches = block.row_order(layout.SWITCH_ORDER, ("switch_gate",))
    assert switches[:3] == ["XSL1", "XSH1", "XSD1"] and len(switches) == 74
    del block.instances["XSD1"]             # as the fault no_dummy_switch leaves it
    assert block.row_order(layout.SWITCH_ORDER, ("switch_gate",))[:3] == ["XSL1", "XSH1", "XSL2"]


def test_an_instance_with_no_place_fails():
    bridge = Bridge()
    block = layout.BlockLayout(bridge)
    block.instances["XNEW"] = block.instances["XRSIL"].__class__(
        name="XNEW", symbol="rppd_array", pins={})
    with pytest.raises(LayoutError, match="XNEW"):
        block.arrange()


def test_parts_lie_inside_the_block():
    parts = layout.BlockLayout(Bridge()).parts()
    whole, area = parts["block, to the substrate ring"]
    assert area == pytest.approx((whole[2] - whole[0]) * (whole[3] - whole[1]))
    for name, (box, part_area) in parts.items():
        assert whole[0] <= box[0] and box[2] <= whole[2], name
        assert whole[1] <= box[1] and box[3] <= whole[3], name
        assert 0 < part_area <= area, name
    # the rsil array alone is most of the block
    rsil = parts["XRSIL (bridge_rsil)"][1]
    assert 0.5 * area < rsil < area
