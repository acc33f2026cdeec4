# ---------------------------------------------------------------------------
# test_bridge_schematic.py  block circuit: ports, arms and switch count
# ---------------------------------------------------------------------------
import itertools

import pytest

from vinebridge.bridge.schematic import Bridge
from vinebridge.bridge.sizing import CODES, K, SEGMENTS
from vinebridge.cells import CELLS

NODES = ("vdd", "vss", "outp", "outn")
ARMS = (("vdd", "outp"), ("outp", "vss"), ("vdd", "outn"), ("outn", "vss"))


@pytest.fixture(scope="module")
def bridge():
    return Bridge()


def logic(circuit, inputs):
    """Levels of every control net, settled through the inverters and NANDs."""
    levels = dict(inputs)
    gates = [instance for instance in circuit.instances
             if instance.symbol in ("hv_inverter", "hv_nand2")]
    for _ in range(len(gates) + 1):
        for gate in gates:
            if gate.symbol == "hv_inverter" and gate.pins["in"] in levels:
                levels[gate.pins["out"]] = not levels[gate.pins["in"]]
            elif gate.symbol == "hv_nand2" and gate.pins["a"] in levels \
                    and gate.pins["b"] in levels:
                levels[gate.pins["out"]] = not (levels[gate.pins["a"]]
                                                and levels[gate.pins["b"]])
    return levels


def edges(bridge, inputs):
    """(net, net, is a switch) of every conducting element."""
    circuit = bridge.circuit()
    levels = logic(circuit, inputs)
    arrays = {cell.name: cell for cell in bridge.arrays()}
    found = []
    for instance in circuit.instances:
        if instance.symbol in arrays:
            cell = arrays[instance.symbol]
            for group, count in cell.units.items():
                steps = range(count) if cell.taps else [None]
                for unit in steps:
                    start, end = (0, count) if unit is None else (unit, unit + 1)
                    found.append((instance.pins[cell.net(group, start)],
                                  instance.pins[cell.net(group, end)], False))
        elif instance.symbol == "switch_gate":
            on = levels[instance.pins["on"]]
            assert on != levels[instance.pins["on_b"]], instance.name
            if on:
                found.append((instance.pins["a"], instance.pins["b"], True))
    return found


def switch_counts(found, start, end):
    """Switches on every simple path from start to end that passes through
    no other bridge node or supply."""
    neighbours = {}
    for first, second, switch in found:
        neighbours.setdefault(first, []).append((second, switch))
        neighbours.setdefault(second, []).append((first, switch))
    counts = []

    def walk(net, seen, switches):
        if net == end:
            counts.append(switches)
            return
        for following, switch in neighbours.get(net, []):
            if following in seen or (following in NODES and following != end):
                continue
            walk(following, seen | {following}, switches + switch)

    walk(start, {start}, 0)
    return counts


def inputs(dac, pwm, code, enable=True):
    values = {"dac": dac, "pwm": pwm, "enable": enable}
    values.update({f"trim{index}": index == code for index in range(CODES + 1)})
    return values


# ---------------------------------------------------------------- ports and arms
def test_ports(bridge):
    circuit = bridge.circuit()
    assert circuit.port_names() == (["vdd", "vss", "outp", "outn", "dac"]
                                    + [f"trim{code}" for code in range(32)]
                                    + ["pwm", "enable"])


def test_arrays_hold_the_sizing(bridge):
    sizing = bridge.sizing
    rsil, fixed, trim = bridge.arrays()
    assert rsil.units == {"A": sizing.rp_units, "B": sizing.rp_units,
                          "C": sizing.rd_units, "D": sizing.rd_units}
    assert sizing.rp_units / sizing.rd_units == K
    assert fixed.units == {"A": SEGMENTS * sizing.segment_bars,
                           "B": SEGMENTS * sizing.segment_bars}
    assert fixed.l == sizing.segment_length
    assert trim.units == {"A": CODES, "B": CODES, "C": 1, "D": 1}
    assert trim.l == sizing.unit_length == CELLS["rhigh_array"].l


def test_one_switch_size_everywhere(bridge):
    names = {instance.symbol for instance in bridge.circuit().instances
             if instance.symbol.startswith("switch")}
    assert names == {"switch_gate"}


# ---------------------------------------------------------------- switch count
@pytest.mark.parametrize("dac, pwm, code", list(itertools.product(
    (False, True), (False, True), (0, 1, 16, 31))))
def test_every_path_crosses_two_switches(bridge, dac, pwm, code):
    found = edges(bridge, inputs(dac, pwm, code))
    for start, end in ARMS:
        counts = switch_counts(found, start, end)
        assert counts, f"no path from {start} to {end}"
        assert set(counts) == {2}, f"{start} to {end}: {counts}"


def test_power_down_opens_every_arm(bridge):
    found = edges(bridge, inputs(True, False, 12, enable=False))
    for start, end in ARMS:
        assert switch_counts(found, start, end) == []


def test_pwm_moves_the_tap_node_by_one_unit(bridge):
    without = edges(bridge, inputs(True, False, 12))
    with_pwm = edges(bridge, inputs(True, True, 12))
    resistors = lambda found: sum(1 for *_, switch in found if not switch)
    assert resistors(with_pwm) == resistors(without)
    switches = lambda found: {(a, b) for a, b, switch in found if switch}
    assert ("tap1", "outp") in switches(without) and ("lsb1", "outp") in switches(with_pwm)
    assert ("lsb1", "outp") not in switches(without)


def test_a_missing_dummy_is_seen(bridge):
    # the check itself: a wire in place of a dummy leaves one switch
    found = [edge if edge[:2] != ("sw1", "outp") else ("sw1", "outp", False)
             for edge in edges(bridge, inputs(True, False, 12))]
    assert set(switch_counts(found, "vdd", "outp")) == {1}
