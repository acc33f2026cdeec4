# ---------------------------------------------------------------------------
# guard_ring.py  guard ring presence, closure, width and tie
# ---------------------------------------------------------------------------
"""python3 -m vinebridge.checks.guard_ring --rings FILE [--rings FILE ...]
                                          [--netlist SPICE] GDS [GDS ...]

R/C extraction turns a guard ring into a tie diffusion on its net and
nothing more, so a ring that is missing, open, cut or left floating still
extracts and simulates.  This check reads each ring from the drawn layers.

A substrate ring conducts where Activ lies in pSD and outside NWell, and an
n-well ring where Activ lies in NWell and outside pSD.  GatPoly breaks the
diffusion of both.  A ring is closed when one merged conductor polygon has
a hole that holds the ring's inside box.
"""

import argparse
import itertools
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..tech import GDS
from ..xschem import XschemError, spice_statements
from .layout import read_top, region

# ---------------------------------------------------------------- kinds
# Activ must lie within one layer and is broken by the others.
KINDS = {
    "substrate": {"within": "pSD",   "cut": ("GatPoly", "NWell")},
    "nwell":     {"within": "NWell", "cut": ("GatPoly", "pSD")},
}

KEYS = ("cell", "name", "kind", "net", "inside", "width")
LAYERS = ("Activ", "pSD", "NWell", "GatPoly", "Cont", "Metal1")
LABELS = ("Metal1.pin", "Metal1")


class GuardRingError(RuntimeError):
    """The input cannot be checked; the message names the file."""


@dataclass(frozen=True)
class Ring:
    cell: str
    name: str
    kind: str
    net: str
    inside: tuple            # x0, y0, x1, y1 in um
    width: float             # narrowest conductor allowed, um
    source: str              # description file


@dataclass(frozen=True)
class Result:
    ring: Ring
    gds: str
    faults: tuple            # empty for a good ring

    @property
    def fine(self):
        return not self.faults

    @property
    def status(self):
        return "; ".join(self.faults) or f"closed and tied to {self.ring.net}"


# ---------------------------------------------------------------- description
def _number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def _ring(table, where, source):
    unknown = sorted(set(table) - set(KEYS))
    if unknown:
        raise GuardRingError(f"{where}: unknown key {unknown[0]}")
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise GuardRingError(f"{where}: missing key {missing[0]}")

    for key in ("cell", "name", "kind", "net"):
        if not isinstance(table[key], str) or not table[key].strip():
            raise GuardRingError(f"{where}: key {key} must be a non-empty string")
    if table["kind"] not in KINDS:
        raise GuardRingError(f"{where}: key kind is '{table['kind']}', "
                             f"not one of {', '.join(KINDS)}")

    inside = table["inside"]
    if not (isinstance(inside, list) and len(inside) == 4 and all(map(_number, inside))):
        raise GuardRingError(f"{where}: key inside must be four numbers x0, y0, x1, y1 in um")
    x0, y0, x1, y1 = inside
    if not (x0 < x1 and y0 < y1):
        raise GuardRingError(f"{where}: key inside needs x0 < x1 and y0 < y1")

    width = table["width"]
    if not _number(width) or width <= 0:
        raise GuardRingError(f"{where}: key width must be a number above 0 um")

    return Ring(cell=table["cell"], name=table["name"], kind=table["kind"], net=table["net"],
                inside=tuple(float(value) for value in inside), width=float(width),
                source=source)


def parse_rings(text, source="rings"):
    """The rings of one description file's text."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise GuardRingError(f"{source}: not valid TOML: {error}") from None

    unknown = sorted(set(data) - {"ring"})
    if unknown:
        raise GuardRingError(f"{source}: unknown key {unknown[0]}")
    tables = data.get("ring")
    if not tables:
        raise GuardRingError(f"{source}: no [[ring]] table")
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise GuardRingError(f"{source}: key ring must be an array of tables ([[ring]])")
    return [_ring(table, f"{source}: ring {index}", source)
            for index, table in enumerate(tables, 1)]


def load_rings(paths):
    """The rings of every description file, in the order given."""
    if not paths:
        raise GuardRingError("no ring description given")
    rings = []
    for path in map(Path, paths):
        if not path.is_file():
            raise GuardRingError(f"{path}: no such file")
        try:
            text = path.read_text(encoding="utf-8")
        except UnicodeDecodeError:
            raise GuardRingError(f"{path}: not UTF-8 text") from None
        rings += parse_rings(text, str(path))

    # a repeated name would make two stderr lines alike
    seen = {}
    for ring in rings:
        key = (ring.cell, ring.name)
        if key in seen:
            raise GuardRingError(f"{ring.source}: ring {ring.name} of cell {ring.cell} "
                                 f"is also described in {seen[key]}")
        seen[key] = ring.source
    return rings


# ---------------------------------------------------------------- geometry
def _pieces(shapes):
    """Merged polygons that stay apart where they only touch at a corner.

    The default merge joins corner-touching boxes, which would close a ring
    through a single point.
    """
    merged = shapes.merged(True, 0)
    merged.merged_semantics = False
    return merged


def _enclosing(shapes, inside):
    """The merged polygon with the smallest hole that holds the inside box."""
    box = db.Region(inside)
    found, least = None, None
    for polygon in _pieces(shapes).each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if (box - db.Region(hole)).is_empty() and (least is None or hole.area() < least):
                found, least = polygon, hole.area()
    return found


def _conductor(layers, kind, ignore=()):
    rule = KINDS[kind]
    conductor = layers["Activ"]
    if rule["within"] not in ignore:
        conductor = conductor & layers[rule["within"]]
    for name in rule["cut"]:
        if name not in ignore:
            conductor = conductor - layers[name]
    return conductor


def _why_open(layers, kind, inside):
    """The layers whose removal closes a ring that closes in raw Activ."""
    rule = KINDS[kind]
    names = (*rule["cut"], rule["within"])
    for size in range(1, len(names) + 1):
        for ignored in itertools.combinations(names, size):
            if _enclosing(_conductor(layers, kind, ignored), inside) is not None:
                cuts = [name for name in ignored if name in rule["cut"]]
                words = [f"cut by {' and '.join(cuts)}"] if cuts else []
                if rule["within"] in ignored:
                    words.append(f"partly outside {rule['within']}")
                return " and ".join(words)
    return "not closed"


def _tied(body, net, layers, labels):
    cuts = layers["Cont"].overlapping(body)
    metal = _pieces(layers["Metal1"]).overlapping(cuts)
    return not labels.with_text(net, False).interacting(metal).is_empty()


def _examine(ring, layers, labels, dbu):
    inside = db.DBox(*ring.inside).to_itype(dbu)
    conductor = _conductor(layers, ring.kind)

    # opening faults
    faults = []
    loop = _enclosing(conductor, inside)
    if loop is not None:
        body = db.Region(loop)
    elif (conductor - db.Region(inside)).is_empty():
        return ["missing"]
    else:
        activ = _enclosing(layers["Activ"], inside)
        if activ is None:
            return ["not closed"]
        faults.append(_why_open(layers, ring.kind, inside))
        body = conductor & db.Region(activ)

    # width and tie of what is there
    narrow = body.width_check(round(ring.width / dbu))
    if not narrow.is_empty():
        spot = min((pair.bbox().center() for pair in narrow.each()),
                   key=lambda point: (point.x, point.y))
        faults.append(f"narrower than {ring.width:g} um at "
                      f"({spot.x * dbu:.3f}, {spot.y * dbu:.3f})")
    if not _tied(body, ring.net, layers, labels):
        faults.append(f"not tied to {ring.net}")
    return faults


def _shapes(layout, top):
    layers = {name: region(layout, top, name) for name in LAYERS}
    labels = db.Texts()
    for name in LABELS:
        labels += db.Texts(top.begin_shapes_rec(layout.layer(*GDS[name])))
    return layers, labels


def check_rings(gds_paths, rings):
    """One result for each ring, in the order of the descriptions."""
    if not gds_paths:
        raise GuardRingError("no GDS file given")
    tops = {}
    for path in gds_paths:
        layout, top = read_top(path, GuardRingError)
        if top.name in tops:
            raise GuardRingError(f"{path}: top cell {top.name} is also the top cell "
                                 f"of {tops[top.name][0]}")
        tops[top.name] = (path, layout, top)

    for ring in rings:
        if ring.cell not in tops:
            raise GuardRingError(f"{ring.source}: ring {ring.name}: unknown cell {ring.cell}, "
                                 f"not a top cell of the GDS files ({', '.join(tops)})")

    # a GDS given without a description would otherwise pass unchecked
    described = {ring.cell for ring in rings}
    for name, (path, _, _) in tops.items():
        if name not in described:
            raise GuardRingError(f"{path}: no ring description names its top cell {name}")

    shapes = {}
    results = []
    for ring in rings:
        path, layout, top = tops[ring.cell]
        if ring.cell not in shapes:
            shapes[ring.cell] = _shapes(layout, top)
        layers, labels = shapes[ring.cell]
        faults = _examine(ring, layers, labels, layout.dbu)
        results.append(Result(ring=ring, gds=str(path), faults=tuple(faults)))
    return results


def open_count(results):
    """The number of rings with at least one fault."""
    return sum(1 for result in results if not result.fine)


# ---------------------------------------------------------------- netlist
def subckt_ports(text, source="netlist"):
    """The ports of every subcircuit of a SPICE netlist, by name."""
    try:
        statements = spice_statements(text)
    except XschemError as error:
        raise GuardRingError(f"{source}: {error}") from None
    ports = {}
    for statement in statements:
        words = statement.split()
        if words[0].lower() != ".subckt" or len(words) < 2:
            continue
        names = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            names.append(word)
        ports[words[1]] = names
    if not ports:
        raise GuardRingError(f"{source}: no subcircuit found")
    return ports


def match_netlist(rings, netlist):
    """Every ring's cell is a subcircuit of the netlist with the net as a port."""
    path = Path(netlist)
    if not path.is_file():
        raise GuardRingError(f"{path}: no such netlist")
    ports = subckt_ports(path.read_text(errors="replace"), str(path))
    for ring in rings:
        if ring.cell not in ports:
            raise GuardRingError(f"{path}: no subcircuit {ring.cell}")
        if ring.net not in ports[ring.cell]:
            listed = ", ".join(ports[ring.cell]) or "none"
            raise GuardRingError(f"{path}: net {ring.net} of ring {ring.name} is not a port "
                                 f"of {ring.cell} (ports: {listed})")


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vinebridge.checks.guard_ring",
                                     description="Check the guard rings of GDS top cells.")
    parser.add_argument("--rings", action="append", required=True, metavar="FILE",
                        help="ring description (TOML), repeated for more files")
    parser.add_argument("--netlist", help="SPICE netlist holding every ring's cell and net")
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    args = parser.parse_args(argv)

    try:
        rings = load_rings(args.rings)
        if args.netlist is not None:
            match_netlist(rings, args.netlist)
        results = check_rings(args.gds, rings)
    except GuardRingError as error:
        print(f"guard_ring: {error}", file=sys.stderr)
        return 1

    for result in results:
        print(f"guard_ring: {result.ring.cell} ring {result.ring.name}: {result.status}",
              file=sys.stderr)
    print(f"guard_ring: {len(results)} rings in {len(args.gds)} files", file=sys.stderr)
    print(f"open_count = {open_count(results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
