# ---------------------------------------------------------------------------
# netwalk.py  subcircuits and flat devices of a SPICE netlist
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from .xschem import XschemError, spice_statements


class NetlistError(ValueError):
    """A netlist that cannot be walked; the message names the source."""


def subcircuits(text, source="netlist", ports=False):
    """{name: [words of each X or M statement]} of every subcircuit, and with
    ports=True also {name: [port names]}."""
    found, port_lists = {}, {}
    current = None
    try:
        statements = spice_statements(text)
    except XschemError as error:
        raise NetlistError(f"{source}: {error}") from None
    for statement in statements:
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1]
            found[current] = []
            port_lists[current] = [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[:1] in ("x", "m"):
            found[current].append(words)
    if not found:
        raise NetlistError(f"{source}: no subcircuit found")
    return (found, port_lists) if ports else found


def model_of(words):
    """The model or subcircuit of an instance: its last word without '='."""
    model = [word for word in words[1:] if "=" not in word][-1:]
    return model[0] if model else None


@dataclass(frozen=True)
class Device:
    path: str          # instance path below the top, such as xaf3.xmaf
    model: str
    nets: tuple        # hierarchical net names in ngspice's spelling
    params: dict


def flatten(text, top, outside, prefix="x1", source="netlist"):
    """Every kit device below subcircuit top, with its nets named as ngspice
    names them when top is instantiated as prefix (x1.net, x1.xaf3.net) and
    its ports are joined to the nets of outside, a {port: net} mapping."""
    cells, port_lists = subcircuits(text, source, ports=True)
    if top not in cells:
        raise NetlistError(f"{source}: no subcircuit {top}")
    missing = [port for port in port_lists[top] if port not in outside]
    if missing:
        raise NetlistError(f"{source}: ports of {top} not joined: {', '.join(missing)}")
    devices = []

    def walk(cell, names, path, depth):
        if depth > 20:
            raise NetlistError(f"{source}: subcircuit {cell} nests too deep")

        def net(name):
            return names.get(name) or ".".join([prefix] + path + [name]).lower()

        for words in cells[cell]:
            model = model_of(words)
            pins = [word for word in words[1:] if "=" not in word][:-1]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            instance = words[0].lower()
            if model in cells:
                if len(pins) != len(port_lists[model]):
                    raise NetlistError(f"{source}: {words[0]} gives {len(pins)} nets to "
                                       f"{model} of {len(port_lists[model])} ports")
                inner = {port: net(pin) for port, pin in zip(port_lists[model], pins)}
                walk(model, inner, path + [instance], depth + 1)
            else:
                devices.append(Device(".".join(path + [instance]), model,
                                      tuple(net(pin) for pin in pins), params))

    walk(top, {port: outside[port] for port in port_lists[top]}, [], 0)
    return devices
