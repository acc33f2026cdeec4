# ---------------------------------------------------------------------------
# wiring.py  wiring capacitance of each resistor group, from the extracted block
# ---------------------------------------------------------------------------
"""The capacitance that extraction adds to each group of each array, and
to each other named net of the block.

The extracted block netlist is flat.  A group's nets are its ports at the
block level (named after the schematic, such as rp1 or t1_15) and the
junctions inside it, which LVS merges away and Magic names by a point of
the net, net_X_Y in um of the block.  The point lies on one of the group's
bars, so the bar under it, from the floorplan, names the group.

Every capacitor of the netlist adds its value to the group of each of its
two nets, unless both nets are of the same group.  The other side is taken
as quiet, as the substrate and the supplies are.  On the R/C netlist a net
is split into pieces, NET__*, each of which counts as NET.
"""

import re
from pathlib import Path

from .common import BLOCK_WIRING
from .layout import ARRAYS, BlockLayout

POINT = re.compile(r"^net_(n?\d+)_(\d+)_(n?\d+)_(\d+)$")
PIECE = "__"                     # NET__* is a piece of NET on the R/C netlist
SHARED = {"vdd", "vss", "outp", "outn", "0"}
BLOCK = BLOCK_WIRING             # the group of a named net outside the arrays


class WiringError(RuntimeError):
    """The extracted netlist cannot be read; the message says why."""


def point(net):
    """(x, y) in um of a net named by Magic after a point, or None."""
    found = POINT.match(net)
    if not found:
        return None
    x_int, x_frac, y_int, y_frac = found.groups()

    def number(whole, fraction):
        value = float(f"{whole.lstrip('n')}.{fraction}")
        return -value if whole.startswith("n") else value

    return number(x_int, x_frac), number(y_int, y_frac)


class Groups:
    """Which array group a net of the extracted block belongs to."""

    def __init__(self, bridge, placement=None):
        block = placement or BlockLayout(bridge)
        if not block.placed:
            block.arrange()
        arrays = {array.name: array for array in bridge.arrays()}
        self.places = []
        self.named = {}
        for placed in block.placed:
            if placed.name not in ARRAYS:
                continue
            instance = block.instances[placed.name]
            array = arrays[instance.symbol]
            self.places.append((array, array.bars(), placed.dx, placed.dy, placed.bounds()))
            for group in array.groups():
                for index in range(array.units[group] + 1):
                    net = instance.pins.get(array.net(group, index))
                    if net is not None and net not in SHARED:
                        self.named.setdefault(net, (array.name, group))

    def of(self, net):
        """(array name, group) of a net, (BLOCK, net) for another named net
        of the block, or None for a supply, an output or a net of no group."""
        net = net.split(PIECE, 1)[0]
        if net in self.named:
            return self.named[net]
        if net in SHARED:
            return None
        where = point(net)
        if where is None:
            if net.startswith("net_"):
                raise WiringError(f"net {net}: Magic's name, but no point can be read from it")
            return (BLOCK, net)
        x, y = where
        for array, row, dx, dy, bounds in self.places:
            if not (bounds[0] <= x <= bounds[2] and bounds[1] <= y <= bounds[3]):
                continue
            bar = int((x - dx) // array.pitch())
            if 0 <= bar < len(row) and row[bar][0] is not None:
                return (array.name, row[bar][0])
            return None
        return None


def floating_nets(text):
    """Nets that no device or wire touches: pieces that Magic extracts with
    capacitance only, such as the resistor bodies, which signoff ties to
    ground through 1e15 Ohm (Rfloat)."""
    touched, seen = set(), set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        if words[0][0] in "Cc":
            seen.update(words[1:3])
        elif words[0].startswith("Rfloat"):
            seen.add(words[1])
        elif words[0][0] in "XxRrMm":
            touched.update(word for word in words[1:] if "=" not in word)
    return seen - touched


def capacitance(text, groups):
    """{(array name, group): farads} of the capacitors of a netlist, and
    {(BLOCK, net): farads} for the other named nets.  A capacitor to a
    floating net counts in series with the rest of that net's capacitance."""
    floating = floating_nets(text)
    capacitors = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise WiringError(f"line {number}: a capacitor needs two nets and a value: {line}")
        try:
            value = float(words[3])
        except ValueError as error:
            raise WiringError(f"line {number}: '{words[3]}' is no value") from error
        if not value >= 0:
            raise WiringError(f"line {number}: capacitance {value} is negative")
        capacitors.append((words[1], words[2], value))
    if not capacitors:
        raise WiringError("the netlist holds no capacitor: extract it with capacitance")

    around = {}
    for first, second, value in capacitors:
        for net in (first, second):
            if net in floating:
                around[net] = around.get(net, 0.0) + value

    def group(net):
        return None if net in floating else groups.of(net)

    totals = {}
    for first, second, value in capacitors:
        if first in floating and second in floating:
            continue
        for near, far in ((first, second), (second, first)):
            side = group(near)
            if side is None or side == group(far):
                continue
            load = value
            if far in floating:
                load = value * (around[far] - value) / around[far] if around[far] else 0.0
            totals[side] = totals.get(side, 0.0) + load
    return totals


def of_netlist(path, bridge):
    """The wiring capacitance of an extracted block netlist file."""
    return capacitance(Path(path).read_text(), Groups(bridge))
