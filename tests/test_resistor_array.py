# ---------------------------------------------------------------------------
# test_resistor_array.py  array generator geometry and parameter checks
# ---------------------------------------------------------------------------
import itertools

import pytest

from vinebridge.cells import ARRAYS
from vinebridge.primitives import ArrayError, ResistorArray, interleave
from vinebridge.tech import RESISTORS, RULES

BODIES = ("rsil", "rppd", "rhigh")


# ---------------------------------------------------------------- geometry helpers
def touching(a, b):
    return a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9 and a[1] <= b[3] + 1e-9 and b[1] <= a[3] + 1e-9


def overlapping(a, b):
    return a[0] < b[2] - 1e-9 and b[0] < a[2] - 1e-9 and a[1] < b[3] - 1e-9 and b[1] < a[3] - 1e-9


def spacing(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return (dx * dx + dy * dy) ** 0.5


class Nets:
    """Connectivity of the painted shapes, as a small union-find."""

    def __init__(self, script):
        self.shapes = list(script.shapes)
        self.parent = list(range(len(self.shapes)))
        conductors = {"poly": {"poly", "polycont"}, "polycont": {"poly", "polycont", "metal1"},
                      "metal1": {"polycont", "metal1", "via1"}, "via1": {"metal1", "via1", "metal2"},
                      "metal2": {"via1", "metal2"}}
        for i, j in itertools.combinations(range(len(self.shapes)), 2):
            layer_i, box_i = self.shapes[i]
            layer_j, box_j = self.shapes[j]
            if layer_j in conductors.get(layer_i, ()):
                joined = (overlapping(box_i, box_j) if {layer_i, layer_j} & {"polycont", "via1"}
                          else touching(box_i, box_j))
                if joined:
                    self.union(i, j)
        self.labels = {text: self.at("metal2" if layer == "metal2" else layer, box)
                       for text, layer, box, _ in script.labels}

    def find(self, i):
        while self.parent[i] != i:
            self.parent[i] = self.parent[self.parent[i]]
            i = self.parent[i]
        return i

    def union(self, i, j):
        self.parent[self.find(i)] = self.find(j)

    def at(self, layer, box):
        for index, (shape_layer, shape_box) in enumerate(self.shapes):
            if shape_layer == layer and overlapping(shape_box, box):
                return self.find(index)
        raise AssertionError(f"nothing on {layer} at {box}")

    def name(self, root):
        names = [text for text, net in self.labels.items() if net == root]
        return names[0] if names else f"net{root}"

    def devices(self):
        """(body box, net at the lower head, net at the upper head) of every bar."""
        found = []
        for layer, body in self.shapes:
            if layer not in BODIES:
                continue
            ends = []
            for y in (body[1], body[3]):
                heads = [index for index, (other, box) in enumerate(self.shapes)
                         if other == "poly" and box[0] < body[2] and body[0] < box[2]
                         and (abs(box[3] - y) < 1e-9 or abs(box[1] - y) < 1e-9)]
                assert len(heads) == 1, f"bar at {body} has {len(heads)} heads at y={y}"
                ends.append(self.name(self.find(heads[0])))
            found.append((body, ends[0], ends[1]))
        return found


def layout_devices(array):
    nets = Nets(array.layout())
    return nets, sorted(tuple(sorted(ends)) for _, *ends in nets.devices())


def schematic_devices(array):
    return sorted(tuple(sorted(instance.pins.values())) for instance in array.circuit().instances)


ARRAY_CASES = [
    ResistorArray("t_ab", "rsil", 0.5, 20, {"A": 4, "B": 4}, "AB"),
    ResistorArray("t_abba", "rhigh", 1.0, 4.75, {"A": 4, "B": 4}, "ABBA", dummies=2),
    ResistorArray("t_abc", "rppd", 1.0, 7.5, {"A": 3, "B": 3, "C": 3}, "ABC"),
    ResistorArray("t_uneven", "rsil", 0.5, 10, {"A": 6, "B": 2}, "AAAB"),
    ResistorArray("t_aabb", "rsil", 0.5, 10, {"A": 4, "B": 4}, "AABB"),
]


# ---------------------------------------------------------------- bars and pitch
@pytest.mark.parametrize("array", ARRAYS + ARRAY_CASES, ids=lambda a: a.name)
def test_bar_count_and_size(array):
    bodies = [box for layer, box in array.layout().shapes if layer == array.model]
    assert len(bodies) == sum(array.units.values()) + 2 * array.dummies
    for x0, y0, x1, y1 in bodies:
        assert x1 - x0 == pytest.approx(array.w)
        assert y1 - y0 == pytest.approx(array.l)


@pytest.mark.parametrize("array", ARRAYS + ARRAY_CASES, ids=lambda a: a.name)
def test_pitch_against_rules(array):
    bodies = sorted(box for layer, box in array.layout().shapes if layer == array.model)
    gaps = {round(b[0] - a[2], 4) for a, b in zip(bodies, bodies[1:])}
    assert len(gaps) == 1
    gap = gaps.pop()
    assert gap >= RULES["Gat.b"]
    if RESISTORS[array.model]["salblock"]:
        assert gap >= 0.20 + RULES["Sal.d"]


@pytest.mark.parametrize("array", ARRAYS + ARRAY_CASES, ids=lambda a: a.name)
def test_metal_spacing_between_nets(array):
    nets = Nets(array.layout())
    for layer, rule in (("metal1", RULES["M1.b"]), ("metal2", RULES["M2.b"])):
        shapes = [(nets.find(index), box) for index, (other, box) in enumerate(nets.shapes)
                  if other == layer]
        for (net_a, box_a), (net_b, box_b) in itertools.combinations(shapes, 2):
            if net_a != net_b:
                assert spacing(box_a, box_b) >= rule - 1e-9, (layer, box_a, box_b)


@pytest.mark.parametrize("array", ARRAYS + ARRAY_CASES, ids=lambda a: a.name)
def test_contacts_inside_heads(array):
    script = array.layout()
    heads = [box for layer, box in script.shapes if layer == "poly"]
    for layer, box in script.shapes:
        if layer == "polycont":
            assert any(h[0] + RULES["Cnt.d"] - 1e-9 <= box[0] and box[2] <= h[2] - RULES["Cnt.d"] + 1e-9
                       and h[1] + RULES["Cnt.d"] - 1e-9 <= box[1] and box[3] <= h[3] - RULES["Cnt.d"] + 1e-9
                       for h in heads), box


# ---------------------------------------------------------------- connectivity
@pytest.mark.parametrize("array", ARRAYS + ARRAY_CASES, ids=lambda a: a.name)
def test_groups_in_series_as_the_schematic(array):
    _, drawn = layout_devices(array)
    assert drawn == schematic_devices(array)


@pytest.mark.parametrize("array", ARRAYS + ARRAY_CASES, ids=lambda a: a.name)
def test_every_junction_is_a_distinct_labelled_net(array):
    nets = Nets(array.layout())
    roots = list(nets.labels.values())
    assert len(set(roots)) == len(roots), "two port labels share one net"
    assert list(nets.labels) == array.ports()


@pytest.mark.parametrize("array", ARRAYS + ARRAY_CASES, ids=lambda a: a.name)
def test_dummies_tied_to_their_port(array):
    nets, _ = layout_devices(array)
    dummies = [ends for _, *ends in nets.devices() if "dum" in ends]
    assert len(dummies) == 2 * array.dummies
    assert all(ends == ["dum", "dum"] for ends in dummies)


def test_row_ends_are_dummies():
    array = ARRAY_CASES[1]
    nets = Nets(array.layout())
    bars = sorted(nets.devices())
    assert all(ends == ["dum", "dum"] for _, *ends in bars[:2] + bars[-2:])
    assert all("dum" not in ends for _, *ends in bars[2:-2])


def test_taps_off_keeps_ends_as_ports():
    array = ResistorArray("t_ends", "rsil", 0.5, 10, {"A": 4, "B": 4}, "AB", taps=False)
    assert array.ports() == ["a0", "a4", "b0", "b4", "dum"]
    script = array.layout()
    assert script.port_names() == array.ports()
    _, drawn = layout_devices(array)
    assert drawn == schematic_devices(array)


def test_interdigitation_order():
    assert ResistorArray("t", "rsil", 0.5, 10, {"A": 4, "B": 4}, "ABBA").order() == list("ABBAABBA")
    assert ResistorArray("t", "rsil", 0.5, 10, {"A": 6, "B": 2}, "AAAB").order() == list("AAABAAAB")


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("kwargs, words", [
    (dict(model="rsil", w=0.495), ["w:", "0.5"]),
    (dict(model="rhigh", w=0.45), ["w:", "rhigh"]),
    (dict(model="rppd", l=0.45), ["l:", "rppd"]),
    (dict(model="rnokit"), ["model:", "rnokit"]),
    (dict(pattern="AAB"), ["pattern:", "AAB"]),
    (dict(pattern="ABC"), ["pattern:", "ABC"]),
    (dict(pattern="A"), ["pattern:"]),
    (dict(units={"A": 0, "B": 8}), ["units:", "A"]),
    (dict(units={}), ["units:"]),
    (dict(units={"A": 8, "B": 6}, pattern="AB"), ["pattern:"]),
    (dict(dummies=0), ["dummies:"]),
    (dict(w=0.5025), ["grid"]),
])
def test_bad_input_names_the_parameter(kwargs, words):
    params = dict(name="bad", model="rsil", w=0.5, l=10.0, units={"A": 8, "B": 8}, pattern="AB")
    params.update(kwargs)
    with pytest.raises(ArrayError) as error:
        ResistorArray(**params)
    for word in words:
        assert word in str(error.value)


def test_minimum_width_is_accepted():
    for model, rule in RESISTORS.items():
        ResistorArray("ok", model, rule["min_w"], rule["min_l"], {"A": 1}, "A")


# ---------------------------------------------------------------- block use
@pytest.mark.parametrize("units", [{"A": 24, "B": 24}, {"A": 18, "B": 24},
                                   {"A": 5, "B": 5, "C": 2, "D": 2}, {"A": 1}])
def test_interleave_places_every_unit(units):
    pattern = interleave(units)
    assert {group: pattern.count(group) for group in units} == units
    array = ResistorArray("woven", "rhigh", 1.0, 5.0, units, pattern)
    assert array.order() == list(pattern)


def test_interleave_spreads_the_smaller_group():
    pattern = interleave({"A": 2, "B": 6})
    gaps = [index for index, group in enumerate(pattern) if group == "A"]
    assert gaps[1] - gaps[0] == 4


@pytest.mark.parametrize("units", [{}, {"A": 0}, {"A": 2.5}])
def test_interleave_bad_units(units):
    with pytest.raises(ArrayError, match="units"):
        interleave(units)


def test_body_port_is_the_last_port_and_every_body():
    array = ResistorArray("bodied", "rsil", 0.5, 10.0, {"A": 2}, "A", taps=False,
                          body="sub", body_port=True)
    assert array.ports() == ["a0", "a2", "dum", "sub"]
    assert {instance.params["body"] for instance in array.circuit().instances} == {"sub"}
    assert "sub" not in array.layout().port_names()
