# ---------------------------------------------------------------------------
# netlist.py  logical view of a cell, shared by the writers
# ---------------------------------------------------------------------------
"""A cell as ports and device instances, written from its parameters.

The layout writer and the xschem writer both start from this view, so the
schematic never depends on the layout's geometry.
"""

from dataclasses import dataclass, field


@dataclass
class Instance:
    name: str              # instance name without prefix, such as "RA1"
    symbol: str            # kit symbol in sg13g2_pr, such as "rsil"
    pins: dict             # symbol pin name -> net name, in symbol pin order
    params: dict = field(default_factory=dict)


@dataclass
class Port:
    name: str
    direction: str = "inout"   # in, out or inout


@dataclass
class Circuit:
    name: str
    ports: list
    instances: list
    description: str = ""

    def port_names(self):
        return [port.name for port in self.ports]

    def nets(self):
        found = []
        for instance in self.instances:
            for net in instance.pins.values():
                if net not in found:
                    found.append(net)
        return found
