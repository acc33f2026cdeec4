# ---------------------------------------------------------------------------
# logic.py  control levels of the block's drivers
# ---------------------------------------------------------------------------
"""The HV inverters and NANDs of the block as logic, read from its circuit.

Their outputs are the nets that a bench's nodeset names, so the layout
labels each of them in the top cell, where signoff keeps their names under
a layout-only fault.
"""

GATES = {
    "hv_inverter": (("in",), lambda signal: not signal),
    "hv_nand2":    (("a", "b"), lambda first, second: not (first and second)),
}


class LogicError(ValueError):
    """The drivers cannot be evaluated from the inputs given."""


def drivers(circuit):
    return [instance for instance in circuit.instances if instance.symbol in GATES]


def levels(circuit, inputs, nets):
    """{net: bool} of the nets, each an input given or a driver output that
    the inputs decide."""
    known = {net: bool(value) for net, value in inputs.items()}
    pending = drivers(circuit)
    while True:
        ready = [instance for instance in pending
                 if all(instance.pins[pin] in known for pin in GATES[instance.symbol][0])]
        if not ready:
            break
        for instance in ready:
            pins, function = GATES[instance.symbol]
            known[instance.pins["out"]] = function(*(known[instance.pins[pin]] for pin in pins))
            pending.remove(instance)
    missing = [net for net in nets if net not in known]
    if missing:
        raise LogicError(f"the inputs {', '.join(sorted(inputs))} give no level for "
                         f"{', '.join(missing)}")
    return {net: known[net] for net in nets}


def outputs(circuit):
    """Every driver's output, in circuit order."""
    return [instance.pins["out"] for instance in drivers(circuit)]
