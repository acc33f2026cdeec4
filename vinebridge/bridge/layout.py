# ---------------------------------------------------------------------------
# layout.py  wheatstone_bridge block layout from its primitives
# ---------------------------------------------------------------------------
"""The block drawn whole from the primitives, as one flat Magic cell.

The rsil array lies on top, the switch row and the driver row below it,
and the rhigh arrays at the bottom, so the switches sit between the two
resistor types.  The tie strips of each MOS row join into two rails.  The
drivers stand 1 um apart, so their NWells merge, and the switches 3.2 um
apart, which leaves room for the routes between them.  An
n-well ring surrounds both MOS rows and one substrate ring surrounds the
block.

Every primitive keeps to Metal1 and Metal2, so the signal nets are routed
on Metal3 and Metal4 over the whole block.  A via stack lifts each pin to a
Metal3 pad, and a maze router on a 0.64 um grid joins the pads of each net
(Metal3 and Metal4 in both directions, with a cost for each via and for
running against a layer's preferred direction).
"""

import heapq
import math
from dataclasses import dataclass, field

from ..cells import CELLS
from ..magic import MagicScript
from ..primitives.guard_ring import GuardRing
from ..primitives.switches import moved_region
from ..tech import on_grid
from .schematic import Bridge

GENERATOR = "vinebridge.bridge.layout"
DRIVER_GAP = 1.0         # Activ to Activ of neighbouring drivers; their wells merge
SWITCH_GAP = 3.2         # between switches, room for routes; wells 1.96 apart (NW.b1)
ROW_GAP = 6.0            # between rows
GRID = 0.64              # router pitch
WIRE = 0.30              # Metal3 and Metal4 width
PAD = 0.40               # landing pad of every via
VIA = 0.20               # one 0.19 um cut
SPACE = 0.21             # M3.b, M4.b
VIA_COST = 4
AGAINST_COST = 2         # a step against the layer's preferred direction
LAYERS = ("metal3", "metal4")
PREFERRED = ((1, 0), (0, 1))    # Metal3 runs in x, Metal4 in y
GREED = 1.25              # weight of the distance guess: a path at most this
                         # many times the cheapest, found in far fewer steps
RING_WIDTH = 1.0
SWITCH_ORDER = ([f"XS{kind}{arm}" for arm in (1, 2) for kind in ("L", "H", "D")]
                + [f"XS{kind}{arm}" for arm in (1, 2) for kind in ("B", "P")]
                + [f"XST{arm}_{code}" for code in range(32) for arm in (1, 2)])
ARRAYS = ("XRSIL", "XRNF", "XRTRIM")    # the array instances: rsil, fixed Rn, strings
DRIVER_ORDER = (["XIDAC", "XIEN", "XIPWM", "XNB", "XNP", "XIB", "XIP"]
                + [f"XIT{code}" for code in range(32)])


class LayoutError(RuntimeError):
    """The block cannot be placed or routed; the message says where."""


@dataclass
class Placed:
    name: str              # instance name of the circuit
    script: MagicScript
    dx: float
    dy: float

    def bounds(self):
        x0, y0, x1, y1 = self.script.bounds()
        return (x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)

    def pins(self):
        """Port label boxes, moved: {port: [(layer, box)]}."""
        found = {}
        for text, layer, box, port in self.script.labels:
            if port:
                found.setdefault(text, []).append(
                    (layer, (box[0] + self.dx, box[1] + self.dy,
                             box[2] + self.dx, box[3] + self.dy)))
        return found


@dataclass
class Router:
    origin: tuple
    columns: int
    rows: int
    blocked: list = field(default_factory=lambda: [dict(), dict()])   # node -> net

    def node(self, x, y):
        return (round((x - self.origin[0]) / GRID), round((y - self.origin[1]) / GRID))

    def point(self, node):
        return (on_grid(self.origin[0] + node[0] * GRID), on_grid(self.origin[1] + node[1] * GRID))

    def inside(self, node):
        return 0 <= node[0] < self.columns and 0 <= node[1] < self.rows

    def free(self, layer, node, net):
        owner = self.blocked[layer].get(node)
        return owner is None or owner == net

    def block_box(self, layer, box, net):
        """Mark every node whose pad would come within SPACE of box."""
        reach = PAD / 2 + SPACE
        first = self.node(box[0] - reach, box[1] - reach)
        last = self.node(box[2] + reach, box[3] + reach)
        for i in range(first[0] - 1, last[0] + 2):
            for j in range(first[1] - 1, last[1] + 2):
                x, y = self.point((i, j))
                if (x + PAD / 2 + SPACE > box[0] and x - PAD / 2 - SPACE < box[2]
                        and y + PAD / 2 + SPACE > box[1] and y - PAD / 2 - SPACE < box[3]):
                    owner = self.blocked[layer].get((i, j))
                    if owner is None:
                        self.blocked[layer][(i, j)] = net
                    elif owner != net:
                        self.blocked[layer][(i, j)] = "*"

    def claim(self, node, net):
        """The node where a pin's stub ends belongs to the pin's net."""
        for layer in (0, 1):
            self.blocked[layer][node] = net

    def route(self, net, tree, target):
        """Cheapest path from the target node to any node of the tree."""
        goal = {state for state in tree}
        xs = [state[1][0] for state in tree]
        ys = [state[1][1] for state in tree]
        box = (min(xs), min(ys), max(xs), max(ys))

        def guess(node):
            dx = max(box[0] - node[0], 0, node[0] - box[2])
            dy = max(box[1] - node[1], 0, node[1] - box[3])
            return GREED * (dx + dy)

        start = (0, target)
        if start in goal:
            return [start]
        frontier = [(guess(target), 0, start)]
        came = {start: None}
        cost = {start: 0}
        while frontier:
            _, spent, state = heapq.heappop(frontier)
            if state in goal:
                path = []
                while state is not None:
                    path.append(state)
                    state = came[state]
                return path
            if spent > cost[state]:
                continue
            layer, node = state
            steps = [((layer, (node[0] + dx, node[1] + dy)),
                      1 + (0 if (abs(dx), abs(dy)) == PREFERRED[layer] else AGAINST_COST))
                     for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1))]
            steps.append(((1 - layer, node), VIA_COST))
            for following, step in steps:
                if not self.inside(following[1]) or not self.free(following[0], following[1], net):
                    continue
                total = spent + step
                if total < cost.get(following, math.inf):
                    cost[following] = total
                    came[following] = state
                    heapq.heappush(frontier, (total + guess(following[1]), total, following))
        raise LayoutError(f"net {net}: no route to node {target}")


# ---------------------------------------------------------------- shapes index
class Shapes:
    """Boxes of one layer by net, found by a coarse spatial hash."""

    BIN = 4.0

    def __init__(self):
        self.bins = {}

    def _keys(self, box):
        for i in range(math.floor(box[0] / self.BIN), math.floor(box[2] / self.BIN) + 1):
            for j in range(math.floor(box[1] / self.BIN), math.floor(box[3] / self.BIN) + 1):
                yield (i, j)

    def add(self, box, net):
        for key in self._keys(box):
            self.bins.setdefault(key, []).append((box, net))

    def clear(self, boxes, net, space=SPACE):
        """No box within space of the group of boxes, but boxes of the same
        net that touch the group, which merge with it."""
        if isinstance(boxes[0], (int, float)):
            boxes = [boxes]

        def touches(other, box, gap=0.0):
            return (other[0] <= box[2] + gap and other[2] >= box[0] - gap
                    and other[1] <= box[3] + gap and other[3] >= box[1] - gap)

        seen = set()
        for box in boxes:
            grown = (box[0] - space, box[1] - space, box[2] + space, box[3] + space)
            for key in self._keys(grown):
                for other, owner in self.bins.get(key, ()):
                    if (other, owner) in seen or not any(
                            touches(other, piece, space - 1e-9) for piece in boxes):
                        continue
                    seen.add((other, owner))
                    if owner != net or not any(touches(other, piece) for piece in boxes):
                        return False
        return True


def small(box):
    return box[2] - box[0] < 1.0 and box[3] - box[1] < 1.0


def square(x, y, size):
    return (x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stub(start, end):
    """A Metal3 path from start to end, x first then y, as wide as the pin's
    own Metal3, so the two merge without a notch."""
    (x0, y0), (x1, y1) = start, end
    half = WIRE / 2
    return [(min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half),
            (x1 - half, min(y0, y1) - half, x1 + half, max(y0, y1) + half)]


# ---------------------------------------------------------------- block
class BlockLayout:
    def __init__(self, bridge):
        self.bridge = bridge
        self.circuit = bridge.circuit()
        self.instances = {instance.name: instance for instance in self.circuit.instances}
        self.arrays = {array.name: array for array in bridge.arrays()}
        self.script = MagicScript(bridge.name, GENERATOR)
        self.placed = []
        self.rings = []
        self.m2 = Shapes()
        self.m3 = Shapes()
        self.pins = {}          # net -> [(layer, box)]
        self.pads = {}          # net -> [Metal3 pad box of each pin]
        self.ports = {}         # block port -> M3 pad box

    # ------------------------------------------------------------ placement
    def cell_script(self, instance):
        if instance.symbol in self.arrays:
            return self.arrays[instance.symbol].layout()
        return CELLS[instance.symbol].layout()

    def place(self, name, dx, dy):
        instance = self.instances[name]
        placed = Placed(name, self.cell_script(instance), on_grid(dx), on_grid(dy))
        self.script.place(placed.script, placed.dx, placed.dy, labels=False)
        self.placed.append(placed)

        # the NAND's only Metal2 is its output; an array's straps are of
        # many nets, so they are kept clear of every stack
        owner = instance.pins["out"] if instance.symbol == "hv_nand2" else f"{name}:m2"
        for layer, box in placed.script.shapes:
            if layer == "metal2":
                moved = (box[0] + placed.dx, box[1] + placed.dy,
                         box[2] + placed.dx, box[3] + placed.dy)
                self.m2.add(moved, owner)
        return placed

    def row_order(self, order, symbols):
        """The circuit's instances of the symbols, those named in order first
        and in its order, then any others by name; a circuit without one of
        the named instances (a fault's patch may remove one) is placed as it
        is."""
        found = [name for name, instance in self.instances.items()
                 if instance.symbol in symbols]
        named = [name for name in order if name in found]
        return named + sorted(set(found) - set(named))

    def mos_row(self, names, y, gap):
        """Cells side by side, gap between their ties, rails joined."""
        x = 0.0
        row = []
        for name in names:
            script = self.cell_script(self.instances[name])
            width = max(box[2] for layer, box in script.shapes if layer == "hvptap")
            row.append(self.place(name, x, y))
            x += width + gap
        rails = {}
        for net in ("vdd", "vss"):
            boxes = [placed.pins()[net][0][1] for placed in row]
            for left, right in zip(boxes, boxes[1:]):
                fill = (left[2], left[1], right[0], left[3])
                self.script.paint("metal1", fill)
                rails.setdefault(net, fill)
        return row, rails

    def arrange(self):
        switches = self.row_order(SWITCH_ORDER, ("switch_gate",))
        drivers = self.row_order(DRIVER_ORDER, ("hv_inverter", "hv_nand2"))
        if not switches or not drivers:
            raise LayoutError("the block circuit has no switch or no driver")
        unplaced = sorted(set(self.instances) - set(switches) - set(drivers)
                          - set(ARRAYS))
        if unplaced:
            raise LayoutError(f"no place in the floorplan for {', '.join(unplaced)}")

        # MOS rows, drivers below the switches
        driver_row, driver_rails = self.mos_row(drivers, 0.0, DRIVER_GAP)
        top = max(placed.bounds()[3] for placed in driver_row)
        switch_bottom = min(box[1] for _, box in self.cell_script(
            self.instances[switches[0]]).shapes)
        switch_row, switch_rails = self.mos_row(switches, top + ROW_GAP - switch_bottom,
                                                SWITCH_GAP)
        mos = self.extent(driver_row + switch_row)

        # n-well ring round the MOS rows
        clearance = 1.5
        inner = (mos[0] - clearance, mos[1] - clearance, mos[2] + clearance, mos[3] + clearance)
        nwell = GuardRing(f"{self.bridge.name}_nwell", "nwell",
                          on_grid(inner[2] - inner[0]), on_grid(inner[3] - inner[1]),
                          width=RING_WIDTH)
        self.add_ring(nwell, inner[0], inner[1])
        ring_box = (inner[0] - RING_WIDTH - 0.62, inner[1] - RING_WIDTH - 0.62,
                    inner[2] + RING_WIDTH + 0.62, inner[3] + RING_WIDTH + 0.62)

        # rsil array above, rhigh arrays below
        rsil = self.cell_script(self.instances["XRSIL"])
        x0, y0, x1, y1 = rsil.bounds()
        self.place("XRSIL", ring_box[0] - x0, ring_box[3] + ROW_GAP - y0)
        x = ring_box[0]
        for name in ("XRNF", "XRTRIM"):
            script = self.cell_script(self.instances[name])
            x0, y0, x1, y1 = script.bounds()
            self.place(name, x - x0, ring_box[1] - ROW_GAP - y1)
            x += x1 - x0 + ROW_GAP

        # substrate ring round everything
        whole = self.extent(self.placed)
        whole = (min(whole[0], ring_box[0]), min(whole[1], ring_box[1]),
                 max(whole[2], ring_box[2]), max(whole[3], ring_box[3]))
        clearance = 2.0
        inner = (whole[0] - clearance, whole[1] - clearance,
                 whole[2] + clearance, whole[3] + clearance)
        substrate = GuardRing(f"{self.bridge.name}_substrate", "substrate",
                              on_grid(inner[2] - inner[0]), on_grid(inner[3] - inner[1]),
                              width=RING_WIDTH)
        self.add_ring(substrate, inner[0], inner[1])
        return [switch_rails, driver_rails]

    def add_ring(self, ring, dx, dy):
        dx, dy = on_grid(dx), on_grid(dy)
        script = ring.layout()
        self.script.place(script, dx, dy, labels=False)
        label = [box for text, _, box, _ in script.labels][0]
        moved = (label[0] + dx, label[1] + dy, label[2] + dx, label[3] + dy)
        self.rings.append((ring, dx, dy, moved))
        self.pins.setdefault(ring.net, []).append(("metal1", moved))

    @staticmethod
    def extent(placed):
        boxes = [item.bounds() for item in placed]
        return (min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))

    def rings_description(self):
        """The rings the ring check must find, from the placement."""
        return [dict(ring.rings()[0], cell=self.bridge.name,
                     inside=[dx, dy, on_grid(dx + ring.inner_w), on_grid(dy + ring.inner_h)])
                for ring, dx, dy, _ in self.rings]

    def contacts_description(self):
        """The contact columns and tie strips the contact check must find,
        from each placed cell's own description and the placement."""
        regions = []
        for placed in self.placed:
            symbol = self.instances[placed.name].symbol
            cell = self.arrays.get(symbol) or CELLS[symbol]
            if hasattr(cell, "contacts"):
                regions += [moved_region(region, placed.dx, placed.dy, part=placed.name)
                            for region in cell.contacts()]
        for ring, dx, dy, _ in self.rings:
            regions += [moved_region(region, dx, dy) for region in ring.contacts()]
        return regions

    # ------------------------------------------------------------ pins
    def collect_pins(self, rows):
        for placed in self.placed:
            instance = self.instances[placed.name]
            for port, boxes in placed.pins().items():
                net = instance.pins.get(port)
                if net is None:
                    raise LayoutError(f"{placed.name}: label {port} is no pin of "
                                      f"{instance.symbol}")
                if port in ("vdd", "vss") and instance.symbol not in self.arrays:
                    continue
                self.pins.setdefault(net, []).extend(boxes)

        # each MOS row's rails, between its first two cells
        for rails in rows:
            for net, box in rails.items():
                self.pins[net].append(("metal1", box))


    # ------------------------------------------------------------ pin access
    def access(self, net, layer, box, router):
        """A via stack from the pin up to a Metal3 pad, and a stub from the
        pad to a free router node; gives that node."""
        middle_x = (box[0] + box[2]) / 2
        candidates = []
        if small(box):
            candidates.append((middle_x, (box[1] + box[3]) / 2))
        elif box[3] - box[1] > box[2] - box[0]:
            # tall pin: try heights on router rows
            first = router.node(middle_x, box[1] + PAD / 2)[1]
            last = router.node(middle_x, box[3] - PAD / 2)[1]
            for j in range(first, last + 1):
                y = router.point((0, j))[1]
                if box[1] + PAD / 2 - 0.05 <= y <= box[3] - PAD / 2 + 0.05:
                    candidates.append((middle_x, min(max(y, box[1] + 0.1), box[3] - 0.1)))
            candidates.sort(key=lambda point: abs(point[1] - (box[1] + box[3]) / 2))
            candidates.append((middle_x, (box[1] + box[3]) / 2))
        else:
            first = router.node(box[0] + PAD / 2, 0)[0]
            last = router.node(box[2] - PAD / 2, 0)[0]
            middle_y = (box[1] + box[3]) / 2
            for i in range(first, last + 1):
                x = router.point((i, 0))[0]
                if box[0] + 0.1 <= x <= box[2] - 0.1:
                    candidates.append((x, middle_y))
            candidates.append((middle_x, middle_y))
        for x, y in candidates:
            x, y = on_grid(x), on_grid(y)
            pad2 = square(x, y, PAD)
            pad3 = square(x, y, WIRE)
            if layer == "metal1" and not self.m2.clear(pad2, None):
                continue
            node = router.node(x, y)
            for option in (node, (node[0] + 1, node[1]), (node[0] - 1, node[1]),
                           (node[0], node[1] + 1), (node[0], node[1] - 1)):
                if not router.inside(option) or not router.free(0, option, net):
                    continue
                end = router.point(option)
                pieces = [pad3] + stub((x, y), end)

                # the route may put a via and its pad on the node
                if self.m3.clear(pieces + [square(*end, PAD)], net):
                    break
            else:
                continue

            # stack
            if layer == "metal1":
                self.script.paint("via1", square(x, y, VIA))
                self.script.paint("metal2", pad2)
                self.m2.add(pad2, net)
            self.script.paint("via2", square(x, y, VIA))
            for piece in pieces:
                self.script.paint("metal3", piece)
                self.m3.add(piece, net)
                router.block_box(0, piece, "*")
            self.m3.add(square(*end, PAD), net)
            return option, pad3
        raise LayoutError(f"net {net}: no access to the {layer} pin at "
                          f"({box[0]:.3f}, {box[1]:.3f}, {box[2]:.3f}, {box[3]:.3f})")

    # ------------------------------------------------------------ routing
    def route(self):
        x0, y0, x1, y1 = self.extent(self.placed)
        for _, dx, dy, box in self.rings:
            x0, y0 = min(x0, box[0]), min(y0, box[1])
            x1, y1 = max(x1, box[2]), max(y1, box[3])
        router = Router((on_grid(x0 - 2), on_grid(y0 - 2)),
                        math.ceil((x1 - x0 + 4) / GRID) + 1, math.ceil((y1 - y0 + 4) / GRID) + 1)

        # small pins have one place for their pad, so those are held first
        nets = sorted(self.pins, key=lambda net: (len(self.pins[net]), net))
        for net in nets:
            for layer, box in self.pins[net]:
                if small(box):
                    centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
                    self.m3.add(square(*centre, WIRE), net)
        access = {}
        for net in nets:
            access[net] = [self.access(net, layer, box, router) for layer, box in self.pins[net]]

        # a pad or stub of another net is an obstacle from here on
        for net in nets:
            self.pads[net] = [pad for _, pad in access[net]]
            for node, pad in access[net]:
                router.claim(node, net)
        ports = set(self.bridge.ports())
        for net in sorted(nets, key=lambda net: self.span(access[net])):
            points = [node for node, _ in access[net]]
            tree = [(0, points[0])]
            for node in sorted(points[1:], key=lambda node: abs(node[0] - points[0][0])
                               + abs(node[1] - points[0][1])):
                path = router.route(net, tree, node)
                self.draw(path, router, net)
                for state in path:
                    router.blocked[state[0]][state[1]] = net
                tree += path
            if net in ports and net not in ("vdd", "vss"):
                self.ports[net] = self.pads[net][0]

    @staticmethod
    def span(accesses):
        xs = [node[0] for node, _ in accesses]
        ys = [node[1] for node, _ in accesses]
        return (max(xs) - min(xs)) + (max(ys) - min(ys))

    def draw(self, path, router, net):
        half = WIRE / 2
        for (layer, node), (next_layer, next_node) in zip(path, path[1:]):
            x, y = router.point(node)
            if layer != next_layer:
                self.script.paint("via3", square(x, y, VIA))
                self.script.paint("metal3", square(x, y, PAD))
                self.script.paint("metal4", square(x, y, PAD))
                continue
            x1, y1 = router.point(next_node)
            self.script.paint(LAYERS[layer], (min(x, x1) - half, min(y, y1) - half,
                                              max(x, x1) + half, max(y, y1) + half))

    # ------------------------------------------------------------ parts
    def parts(self):
        """Area of each part of the floorplan, from the placement: the
        arrays' own bounds, the MOS rows with their n-well ring, and the
        whole block to the substrate ring's outer edge.  {part: (box, um2)}"""
        if not self.placed:
            self.arrange()
        found = {}
        for placed in self.placed:
            if placed.name in ARRAYS:
                found[f"{placed.name} ({self.instances[placed.name].symbol})"] = \
                    placed.bounds()
        for ring, dx, dy, _ in self.rings:
            x0, y0, x1, y1 = ring.layout().bounds()
            found["MOS rows in the n-well ring" if ring.kind == "nwell"
                  else "block, to the substrate ring"] = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        return {part: (box, (box[2] - box[0]) * (box[3] - box[1]))
                for part, box in found.items()}

    # ------------------------------------------------------------ whole
    def build(self):
        self.collect_pins(self.arrange())
        self.route()
        for ring, dx, dy, box in self.rings:
            self.script.label(ring.net, "metal1", box)

        # the nets of the benches' nodesets keep their names under a layout fault
        for net in self.bridge.driven_nets():
            if net not in self.pads:
                raise LayoutError(f"driven net {net} has no pin in the layout")
            self.script.label(net, "metal3", self.pads[net][0], port=False)
        for port in self.bridge.ports():
            if port in ("vdd", "vss"):
                continue
            if port not in self.ports:
                raise LayoutError(f"port {port} has no pin in the layout")
            self.script.label(port, "metal3", self.ports[port])
        return self.script


@dataclass
class Block(Bridge):
    """The block with its layout, as the build makes it."""
    _layout: object = field(default=None, init=False, repr=False)

    def layout(self):
        self._layout = BlockLayout(self)
        return self._layout.build()

    def rings(self):
        """The guard rings of the block layout, for the ring check."""
        if self._layout is None:
            self.layout()
        return self._layout.rings_description()

    def contacts(self):
        """The contact columns and tie strips of the block layout, for the
        contact check."""
        if self._layout is None:
            self.layout()
        return self._layout.contacts_description()


def main(argv=None):
    """python3 -m vinebridge.bridge.layout: the floorplan's parts and areas."""
    parts = BlockLayout(Bridge()).parts()
    print(f"{'part':40s} {'width um':>9s} {'height um':>9s} {'area um2':>10s}")
    for part, (box, area) in parts.items():
        print(f"{part:40s} {box[2] - box[0]:9.2f} {box[3] - box[1]:9.2f} {area:10.0f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
