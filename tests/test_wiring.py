# ---------------------------------------------------------------------------
# test_wiring.py  wiring capacitance of the groups, from an extracted netlist
# ---------------------------------------------------------------------------
import pytest

from vinebridge.bridge import wiring
from vinebridge.bridge.schematic import Bridge
from vinebridge.bridge.wiring import WiringError


@pytest.mark.parametrize("net, where", [
    ("net_58_82_186_39", (58.82, 186.39)),
    ("net_n0_94_n12_51", (-0.94, -12.51)),
    ("net_4_66_n12_51", (4.66, -12.51)),
    ("rp1", None),
    ("net_1_2_3", None),
    ("net_a_2_3_4", None),
])
def test_point_of_a_net(net, where):
    assert wiring.point(net) == (pytest.approx(where) if where else None)


@pytest.fixture(scope="module")
def groups():
    return wiring.Groups(Bridge())


def bar_net(groups, array_name, wanted):
    """A Magic-style net name on the first bar of the wanted group."""
    for array, _, dx, dy, _ in groups.places:
        if array.name == array_name:
            bar = [group for group, _ in array.bars()].index(wanted)
            x = dx + bar * array.pitch() + array.w / 2
            y = dy + array.l / 2
            sign = lambda value: ("n" if value < 0 else "") + f"{abs(value):.2f}".replace(".", "_")
            return f"net_{sign(x)}_{sign(y)}", dx, dy, array
    raise AssertionError(array_name)


@pytest.mark.parametrize("array_name, group", [("bridge_rsil", "A"), ("bridge_rsil", "D"),
                                               ("bridge_rhigh", "B"), ("bridge_rn_fixed", "A")])
def test_a_point_on_a_bar_names_its_group(groups, array_name, group):
    net, *_ = bar_net(groups, array_name, group)
    assert groups.of(net) == (array_name, group)


def test_dummies_shared_and_outside_nets_have_no_group(groups):
    net, dx, dy, array = bar_net(groups, "bridge_rsil", None)
    assert groups.of(net) is None
    assert groups.of("vdd") is None and groups.of("outp") is None
    assert groups.of("net_900_00_900_00") is None


def test_a_piece_of_the_rc_netlist_counts_as_its_net(groups):
    net, *_ = bar_net(groups, "bridge_rsil", "C")
    assert groups.of(f"{net}__a_11764_37278t0") == ("bridge_rsil", "C")
    assert groups.of("t1_15__a_29772_n2742t1") == ("bridge_rhigh", "A")
    assert groups.of("vss__label1xt216") is None
    assert groups.of("dac_b__a_68_2562n1") == (wiring.BLOCK, "dac_b")


def test_ports_of_the_arrays_are_named(groups):
    assert groups.of("t1_15") == ("bridge_rhigh", "A")
    assert groups.of("t2_15") == ("bridge_rhigh", "B")


class Named:
    """Groups by name only, for netlists written here."""

    def __init__(self, table):
        self.table = table

    def of(self, net):
        return self.table.get(net)


GROUPS = Named({"a1": ("x", "A"), "a2": ("x", "A"), "b1": ("x", "B")})


def totals(text):
    return wiring.capacitance(text, GROUPS)


def test_capacitance_to_ground_and_to_another_group():
    found = totals("C1 a1 vss 1e-15\nC2 a1 b1 2e-15\nC3 a1 a2 5e-15\nXR1 a1 a2 vss rsil\n"
                   "XR2 b1 b2 vss rsil\n")
    assert found[("x", "A")] == pytest.approx(3e-15)       # C3 lies inside the group
    assert found[("x", "B")] == pytest.approx(2e-15)


def test_the_order_of_the_nets_does_not_matter():
    devices = "XR1 a1 a2 vss rsil\nXR2 b1 b2 vss rsil\n"
    assert totals("C1 a1 b1 2e-15\nC2 vss a1 1e-15\n" + devices) == \
        totals("C1 b1 a1 2e-15\nC2 a1 vss 1e-15\n" + devices)
    assert totals("C1 a1 b1 2e-15\n" + devices)[("x", "B")] == pytest.approx(2e-15)


def test_a_floating_net_counts_in_series():
    # a1 -- 1 fF -- f -- 3 fF -- vss: 0.75 fF in series
    text = "C1 a1 f 1e-15\nC2 f vss 3e-15\nRfloat0 f 0 1e15\nXR1 a1 a2 vss rsil\n"
    assert totals(text)[("x", "A")] == pytest.approx(0.75e-15)
    assert wiring.floating_nets(text) == {"f"}


@pytest.mark.parametrize("text", [
    "C1 a1 vss\n",                 # no value
    "C1 a1 vss one\n",             # garbled value
    "C1 a1 vss -1e-15\n",          # negative
    "XR1 a1 a2 vss rsil\n",        # no capacitor: a netlist without capacitance
    "",
])
def test_bad_netlists_fail(text):
    with pytest.raises(WiringError):
        totals(text)


def test_a_floating_net_on_a_bar_is_no_part_of_its_group():
    # the body piece f lies on a bar of group A, but carries no current
    groups = Named({"a1": ("x", "A"), "f": ("x", "A")})
    text = "C1 a1 f 1e-15\nC2 f vss 3e-15\nRfloat0 f 0 1e15\nXR1 a1 a2 vss rsil\n"
    assert wiring.capacitance(text, groups) == {("x", "A"): pytest.approx(0.75e-15)}


@pytest.mark.parametrize("net", ["net_79_13_0", "net_1_2_3", "net_x"])
def test_a_magic_name_without_a_point_fails(groups, net):
    with pytest.raises(WiringError, match="no point"):
        groups.of(net)
