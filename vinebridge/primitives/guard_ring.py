# ---------------------------------------------------------------------------
# guard_ring.py  p+ substrate ring and n-well ring
# ---------------------------------------------------------------------------
"""Closed guard rings around an inside area.

The inside area runs from (0, 0) to (inner_w, inner_h) and the ring's
diffusion starts at its edge.  A substrate ring is a p+ tie ring on the
substrate.  An n-well ring is an n+ tie ring on an annular NWell, which
collects electrons in the substrate before they reach what it surrounds.
Both are thick-oxide ties, like the switches they surround.  A row of
contacts runs along the middle of every side, under a closed Metal1 ring
that carries the port label.

A ring may hold another primitive, centred inside, whose devices and ports
the ring cell takes over.  Its own tie of the ring's net is strapped to the
ring on Metal1.

rings() and contacts() describe what the ring and contact checks must
find, from the parameters alone, so a drawing fault is not copied into the
description.
"""

from dataclasses import dataclass
from typing import Any

from ..magic import MagicScript
from ..netlist import Circuit, Port
from ..tech import RULES, on_grid
from .switches import contact_region, cuts_along, moved_region

KINDS = {              # kind -> Magic tie, its contact, port
    "substrate": ("hvptap", "hvptapc", "vss"),
    "nwell":     ("hvntap", "hvntapc", "vdd"),
}
METAL_INSET = RULES["Cnt.c"]   # Metal1 inside the diffusion edge
STRAP = 0.30                   # Metal1 strap from the content's tie

# Inside edge of the diffusion to anything the ring holds: NW.f1 from a
# substrate ring to a PMOS well; NW.e1 and NW.d1 from an n-well ring's
# diffusion to N+ Activ, through the well's inner overhang.
CLEARANCE = {
    "substrate": 1.00,
    "nwell":     1.50,
}


class RingError(ValueError):
    """Bad parameters; the message names the parameter or the rule."""


@dataclass
class GuardRing:
    name: str
    kind: str
    inner_w: float
    inner_h: float
    width: float = 0.6
    description: str = ""
    content: Any = None       # a primitive with circuit() and layout()

    def __post_init__(self):
        if self.kind not in KINDS:
            raise RingError(f"kind: '{self.kind}' is not one of {', '.join(KINDS)}")
        least = 2 * RULES["Cnt.c"] + RULES["Cnt.a"]
        if not isinstance(self.width, (int, float)) or self.width < least - 1e-9:
            raise RingError(f"width: {self.width} um is under {least} um, one enclosed cut")
        for what, value in (("inner_w", self.inner_w), ("inner_h", self.inner_h)):
            if not isinstance(value, (int, float)) or value < RULES["Act.b"] - 1e-9:
                raise RingError(f"{what}: {value} um is under the Activ space {RULES['Act.b']} um")
        for what, value in (("width", self.width), ("inner_w", self.inner_w),
                            ("inner_h", self.inner_h)):
            if on_grid(value) != round(value, 4):
                raise RingError(f"{what}: {value} um is not on the 0.005 um grid")

    @property
    def net(self):
        return KINDS[self.kind][2]

    def ports(self):
        if self.content is None:
            return [self.net]
        names = self.content.ports()
        return names if self.net in names else names + [self.net]

    def circuit(self):
        if self.content is None:
            return Circuit(self.name, [Port(self.net)], [], self.description)
        inner = self.content.circuit()
        ports = list(inner.ports)
        if self.net not in inner.port_names():
            ports.append(Port(self.net))
        return Circuit(self.name, ports, inner.instances, self.description)

    def rings(self):
        return [{"cell": self.name, "name": self.kind, "kind": self.kind, "net": self.net,
                 "inside": [0.0, 0.0, float(self.inner_w), float(self.inner_h)],
                 "width": float(self.width)}]

    def contacts(self):
        """The contact row as corner squares and the sides between them, then
        the content's columns and strips.  Magic puts one cut in each corner
        square, and the cuts of a side keep Cnt.b from those."""
        w, h, band = self.inner_w, self.inner_h, self.width
        middle = (band - RULES["Cnt.a"]) / 2
        near, far = -band + middle, -middle
        kind = f"{self.kind}_ring"
        regions = [contact_region(self.name, kind, (x0, y0, x0 + RULES["Cnt.a"],
                                                    y0 + RULES["Cnt.a"]), 1)
                   for y0 in (near, h + middle) for x0 in (near, w + middle)]
        for box, length in (((far, near, w + middle, far), w + 2 * middle),
                            ((far, h + middle, w + middle, h - near), w + 2 * middle),
                            ((near, far, far, h + middle), h + 2 * middle),
                            ((w + middle, far, w - near, h + middle), h + 2 * middle)):
            regions.append(contact_region(self.name, kind, box,
                                          cuts_along(length - 2 * RULES["Cnt.b"])))
        if self.content is not None:
            dx, dy = self._offset(self.content.layout())
            regions += [moved_region(region, dx, dy) for region in self.content.contacts()]
        return regions

    # ------------------------------------------------------------ layout
    def sides(self, inset=0.0):
        """The four sides as boxes, each corner held by the bottom and top
        sides; inset shrinks the band from both of its edges."""
        w, h, band = self.inner_w, self.inner_h, self.width
        outer = (-band + inset, -band + inset, w + band - inset, h + band - inset)
        inner = (-inset, -inset, w + inset, h + inset)
        return [
            (outer[0], outer[1], outer[2], inner[1]),          # bottom
            (outer[0], inner[3], outer[2], outer[3]),          # top
            (outer[0], inner[1], inner[0], inner[3]),          # left
            (inner[2], inner[1], outer[2], inner[3]),          # right
        ]

    def layout(self):
        script = MagicScript(self.name, "vinebridge.primitives.guard_ring")
        tie, contact, net = KINDS[self.kind]
        if self.kind == "nwell":
            well = RULES["NW.e1"]
            for box in self.sides(inset=-well):
                script.paint("nwell", box)
        for box in self.sides():
            script.paint(tie, box)

        # contact row along the middle of the band
        middle = (self.width - RULES["Cnt.a"]) / 2
        for box in self.sides(inset=middle):
            script.paint(contact, box)
        metals = self.sides(inset=METAL_INSET)
        for box in metals:
            script.paint("metal1", box)
        script.label(net, "metal1", metals[0])
        if self.content is not None:
            self._place_content(script, metals)
        return script

    def _offset(self, inner):
        """Shift that centres the content's script inside the ring."""
        x0, y0, x1, y1 = inner.bounds()
        room = CLEARANCE[self.kind]
        if (x1 - x0 + 2 * room > self.inner_w + 1e-9
                or y1 - y0 + 2 * room > self.inner_h + 1e-9):
            raise RingError(f"inner_w, inner_h: {self.inner_w} x {self.inner_h} um cannot hold "
                            f"{inner.cell} ({x1 - x0:.3f} x {y1 - y0:.3f} um) with "
                            f"{room} um clearance")
        return (on_grid((self.inner_w - (x1 - x0)) / 2 - x0),
                on_grid((self.inner_h - (y1 - y0)) / 2 - y0))

    def _place_content(self, script, metals):
        inner = self.content.layout()
        dx, dy = self._offset(inner)
        names = [name for name in inner.port_names() if name != self.net]
        script.place(inner, dx, dy, ports=names)

        # strap the content's own tie of this net to the nearer side
        ties = [box for text, _, box, _ in inner.labels if text == self.net]
        for box in ties:
            middle = (box[0] + box[2]) / 2 + dx
            bottom, top = box[1] + dy, box[3] + dy
            if (bottom + top) / 2 > self.inner_h / 2:
                script.paint("metal1", (middle - STRAP / 2, bottom,
                                        middle + STRAP / 2, metals[1][1] + STRAP))
            else:
                script.paint("metal1", (middle - STRAP / 2, metals[0][3] - STRAP,
                                        middle + STRAP / 2, top))
