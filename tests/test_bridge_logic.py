# ---------------------------------------------------------------------------
# test_bridge_logic.py  control levels of the block's drivers
# ---------------------------------------------------------------------------
import pytest

from vinebridge.bridge import logic
from vinebridge.bridge.schematic import Bridge
from vinebridge.netlist import Circuit, Instance


def gate(name, symbol, out, *inputs):
    pins = dict(zip(logic.GATES[symbol][0], inputs), out=out, vdd="vdd", vss="vss")
    return Instance(name, symbol, pins)


CHAIN = Circuit("chain", [], [gate("XN", "hv_nand2", "n", "a", "b"),
                              gate("XI", "hv_inverter", "y", "n"),
                              gate("XJ", "hv_inverter", "z", "c")])


@pytest.mark.parametrize("a, b, n, y", [(1, 1, False, True), (1, 0, True, False),
                                        (0, 1, True, False), (0, 0, True, False)])
def test_nand_and_inverter_by_hand(a, b, n, y):
    assert logic.levels(CHAIN, {"a": a, "b": b}, ["n", "y"]) == {"n": n, "y": y}


def test_a_net_no_input_decides_fails():
    with pytest.raises(logic.LogicError, match="no level for z"):
        logic.levels(CHAIN, {"a": 1, "b": 1}, ["y", "z"])


def test_outputs_in_circuit_order():
    assert logic.outputs(CHAIN) == ["n", "y", "z"]


def test_the_block_changeover():
    circuit = Bridge().circuit()
    nets = ["bypass", "lsb", "dac_b"]
    inputs = {"dac": 1, "pwm": 1, "enable": 1}
    assert logic.levels(circuit, inputs, nets) == {"bypass": False, "lsb": True, "dac_b": False}
    inputs["enable"] = 0
    assert logic.levels(circuit, inputs, nets) == {"bypass": False, "lsb": False, "dac_b": False}
