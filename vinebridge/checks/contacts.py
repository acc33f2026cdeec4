# ---------------------------------------------------------------------------
# contacts.py  Cont cut count in every resistor head
# ---------------------------------------------------------------------------
"""python3 -m vinebridge.checks.contacts [--netlist SPICE] GDS [GDS ...]

A head is a piece of GatPoly that abuts a PolyRes body at one of its ends.
Its width is the length of that shared edge, and it should carry as many
Cont cuts as fit across that width.  A head that lost a cut still conducts,
so DRC, LVS and a resistance bench can all pass with it.

With --netlist, every GDS top cell must be a subcircuit of that netlist
with exactly two heads for each of its resistors, so that no bar escapes
the count.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..tech import GRID, RESISTORS, RULES
from ..xschem import XschemError, spice_statements
from .layout import read_top, region


class ContactError(RuntimeError):
    """The input cannot be checked; the message names the file."""


@dataclass(frozen=True)
class Head:
    cell: str
    x: float                 # head centre, um
    y: float
    width: float             # shared edge with the body, um
    found: int
    expected: int

    @property
    def missing(self):
        return max(0, self.expected - self.found)


# ---------------------------------------------------------------- rules
def expected_cuts(width):
    """Cuts in one row across a head of the given width in um."""
    def steps(value):
        return round(value / GRID)

    cut, space, enclosure = steps(RULES["Cnt.a"]), steps(RULES["Cnt.b"]), steps(RULES["Cnt.d"])
    count = (steps(width) - 2 * enclosure - cut) // (cut + space) + 1

    # A head too narrow for one enclosed cut still needs one to conduct, and
    # DRC reports the enclosure.
    return max(1, count)


# ---------------------------------------------------------------- layout
def _end_edges(body):
    """The two edges across a bar, perpendicular to its longer side."""
    box = body.bbox()
    along_y = box.height() >= box.width()
    edges = db.Region(body).edges()
    return db.Edges([edge for edge in edges.each()
                     if (edge.dy() == 0 if along_y else edge.dx() == 0)])


def find_heads(path):
    """Every resistor head of the GDS's top cell, in drawing-independent order."""
    layout, top = read_top(path, ContactError)
    bodies = region(layout, top, "PolyRes")
    poly = region(layout, top, "GatPoly") - bodies
    cuts = region(layout, top, "Cont")

    # widest end interface of each head, so a head is counted once
    widths = {}
    polygons = {}
    for body in bodies.each():
        ends = _end_edges(body)
        for head in poly.interacting(db.Region(body)).each():
            interface = db.Region(head).edges() & ends
            if interface.is_empty():
                continue
            key = head.to_s()
            polygons[key] = head
            widths[key] = max(widths.get(key, 0), interface.length())

    heads = []
    for key, head in polygons.items():
        width = widths[key] * layout.dbu
        centre = head.bbox().center()
        heads.append(Head(cell=top.name,
                          x=round(centre.x * layout.dbu, 4),
                          y=round(centre.y * layout.dbu, 4),
                          width=round(width, 4),
                          found=cuts.inside(db.Region(head)).count(),
                          expected=expected_cuts(width)))
    if not heads:
        raise ContactError(f"{path}: no resistor head found "
                           "(no GatPoly abuts a PolyRes body at its end)")
    return sorted(heads, key=lambda head: (head.x, head.y))


def missing_count(paths):
    """Total of missing cuts over every head of every file, and the heads."""
    if not paths:
        raise ContactError("no GDS file given")
    heads = [head for path in paths for head in find_heads(path)]
    return sum(head.missing for head in heads), heads


# ---------------------------------------------------------------- netlist
def resistor_counts(text, source="netlist"):
    """Resistor instances of every subcircuit of a SPICE netlist, by name."""
    counts = {}
    current = None
    try:
        statements = spice_statements(text)
    except XschemError as error:
        raise ContactError(f"{source}: {error}") from None
    for statement in statements:
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1]
            counts[current] = 0
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            model = [word for word in words[1:] if "=" not in word][-1:]
            if model and model[0] in RESISTORS:
                counts[current] += 1
    if not counts:
        raise ContactError(f"{source}: no subcircuit found")
    return counts


def match_netlist(heads, netlist):
    """Every cell of the heads is in the netlist, with two heads a resistor."""
    path = Path(netlist)
    if not path.is_file():
        raise ContactError(f"{path}: no such netlist")
    counts = resistor_counts(path.read_text(errors="replace"), str(path))
    found = {}
    for head in heads:
        found[head.cell] = found.get(head.cell, 0) + 1
    for cell, count in found.items():
        if cell not in counts:
            raise ContactError(f"{path}: no subcircuit {cell}")
        if count != 2 * counts[cell]:
            raise ContactError(f"{cell}: {count} heads in the GDS for {counts[cell]} resistors "
                               f"in {path}, so some bar is not counted")


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vinebridge.checks.contacts",
                                     description="Count missing Cont cuts in resistor heads.")
    parser.add_argument("--netlist", help="SPICE netlist holding every cell of the GDS files")
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    args = parser.parse_args(argv)

    try:
        count, heads = missing_count(args.gds)
        if args.netlist is not None:
            match_netlist(heads, args.netlist)
    except ContactError as error:
        print(f"contacts: {error}", file=sys.stderr)
        return 1

    for head in heads:
        if head.missing:
            print(f"contacts: {head.cell} head at ({head.x:.3f}, {head.y:.3f}) um: "
                  f"found {head.found}, expected {head.expected}", file=sys.stderr)
    print(f"contacts: {len(heads)} heads in {len(args.gds)} files", file=sys.stderr)
    print(f"missing_count = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
