# ---------------------------------------------------------------------------
# contacts.py  Cont cut count in heads, columns and tie strips
# ---------------------------------------------------------------------------
"""python3 -m vinebridge.checks.contacts [--netlist SPICE] GDS [GDS ...]
   python3 -m vinebridge.checks.contacts --cuts FILE [--cuts FILE ...] GDS [GDS ...]

A head is a piece of GatPoly that abuts a PolyRes body at one of its ends.
Its width is the length of that shared edge, and it should carry as many
Cont cuts as fit across that width.  A head that lost a cut still conducts,
so DRC, LVS and a resistance bench can all pass with it.

With --netlist, every GDS top cell must be a subcircuit of that netlist
with exactly two heads for each of its resistors, so that no bar escapes
the count.

With --cuts, the GDS files are held to the contact columns of the MOS
devices and the tie strips that the build describes (build/cuts/CELL.toml),
each a box and the cuts the generator draws in it.  Every cut short of or
over a region's count adds one, and so does every cut on Activ outside all
regions, so a column left out of the description cannot pass either.  With
--netlist as well, the heights of each cell's NMOS and PMOS columns must be
the widths of its MOS devices there (HV and thin-oxide).
"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..tech import GRID, KIT, RESISTORS, RULES
from .. import netwalk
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
def subcircuits(text, source="netlist"):
    """{name: [words of each X or M statement]} of every subcircuit of a
    SPICE netlist."""
    try:
        return netwalk.subcircuits(text, source)
    except netwalk.NetlistError as error:
        raise ContactError(str(error)) from None


model_of = netwalk.model_of


def resistor_counts(text, source="netlist"):
    """Resistor instances of every subcircuit of a SPICE netlist, by name."""
    return {cell: sum(1 for words in instances
                      if words[0].lower().startswith("x") and model_of(words) in RESISTORS)
            for cell, instances in subcircuits(text, source).items()}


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


# ---------------------------------------------------------------- regions
KINDS = ("nmos_column", "pmos_column", "substrate_tie", "well_tie",
         "substrate_ring", "nwell_ring")
KEYS = ("cell", "part", "kind", "box", "cuts")
BIN = 2.0                    # um, spatial hash of the cuts
SHOWN = 20                   # stray cuts printed one by one


@dataclass(frozen=True)
class Region:
    cell: str
    part: str
    kind: str
    box: tuple               # x0, y0, x1, y1 in um
    expected: int
    source: str


@dataclass(frozen=True)
class Column:
    region: Region
    found: int

    @property
    def off(self):
        return abs(self.found - self.region.expected)


@dataclass(frozen=True)
class Stray:
    cell: str
    x: float                 # cut centre, um
    y: float


def _number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def _region(table, where, source):
    if not isinstance(table, dict):
        raise ContactError(f"{where}: not a table")
    unknown = sorted(set(table) - set(KEYS))
    if unknown:
        raise ContactError(f"{where}: unknown key {unknown[0]}")
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise ContactError(f"{where}: missing key {missing[0]}")
    for key in ("cell", "part", "kind"):
        if not isinstance(table[key], str) or not table[key].strip():
            raise ContactError(f"{where}: key {key} must be a non-empty string")
    if table["kind"] not in KINDS:
        raise ContactError(f"{where}: key kind is '{table['kind']}', not one of {', '.join(KINDS)}")

    box = table["box"]
    if not (isinstance(box, list) and len(box) == 4 and all(map(_number, box))):
        raise ContactError(f"{where}: key box must be four numbers x0, y0, x1, y1 in um")
    if not (box[0] < box[2] and box[1] < box[3]):
        raise ContactError(f"{where}: key box needs x0 < x1 and y0 < y1")
    cuts = table["cuts"]
    if not isinstance(cuts, int) or isinstance(cuts, bool) or cuts < 1:
        raise ContactError(f"{where}: key cuts must be a whole number of at least 1")
    return Region(cell=table["cell"], part=table["part"], kind=table["kind"],
                  box=tuple(float(value) for value in box), expected=cuts, source=source)


def parse_regions(text, source="cuts"):
    """The regions of one description file's text."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ContactError(f"{source}: not valid TOML: {error}") from None
    unknown = sorted(set(data) - {"kit", "region"})
    if unknown:
        raise ContactError(f"{source}: unknown key {unknown[0]}")
    if data.get("kit") != KIT:
        raise ContactError(f"{source}: kit is {data.get('kit')!r}, the check counts "
                           f"{KIT} cuts")
    tables = data.get("region")
    if not tables:
        raise ContactError(f"{source}: no [[region]] table")
    if not isinstance(tables, list):
        raise ContactError(f"{source}: key region must be an array of tables ([[region]])")
    regions = [_region(table, f"{source}: region {index}", source)
               for index, table in enumerate(tables, 1)]
    _no_overlap(regions, source)
    return regions


def _no_overlap(regions, source):
    """Two regions that share area would count the same cuts twice."""
    ordered = sorted(regions, key=lambda region: (region.cell, region.box[0]))
    for index, first in enumerate(ordered):
        for second in ordered[index + 1:]:
            if second.cell != first.cell or second.box[0] >= first.box[2]:
                break
            if second.box[1] < first.box[3] and first.box[1] < second.box[3]:
                raise ContactError(f"{source}: regions of {first.cell} overlap at "
                                   f"({second.box[0]:.3f}, {max(first.box[1], second.box[1]):.3f}) um")


def load_regions(paths):
    """The regions of every description file, by cell."""
    if not paths:
        raise ContactError("no contact description given")
    cells = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise ContactError(f"{path}: no such file")
        try:
            text = path.read_text(encoding="utf-8")
        except UnicodeDecodeError:
            raise ContactError(f"{path}: not UTF-8 text") from None
        for region in parse_regions(text, str(path)):
            owner = cells.setdefault(region.cell, (str(path), []))
            if owner[0] != str(path):
                raise ContactError(f"{path}: cell {region.cell} is described in {owner[0]} too")
            owner[1].append(region)
    return {cell: regions for cell, (_, regions) in cells.items()}


def count_cell(path, regions):
    """Cuts found in each region of one GDS, and the cuts on Activ that lie
    in no region."""
    layout, top = read_top(path, ContactError)
    dbu = layout.dbu
    if top.name not in regions:
        raise ContactError(f"{path}: no contact description of cell {top.name}")
    # each cut as drawn, so a doubled cut counts twice
    cuts = region(layout, top, "Cont")
    cuts.merged_semantics = False
    on_active = {cut.bbox() for cut in cuts.overlapping(region(layout, top, "Activ")).each()}

    bins = {}
    for cut in cuts.each():
        box = cut.bbox()
        key = (math.floor(box.left * dbu / BIN), math.floor(box.bottom * dbu / BIN))
        bins.setdefault(key, []).append(box)

    counted = set()
    columns = []
    for described in regions[top.name]:
        x0, y0, x1, y1 = described.box
        frame = db.DBox(x0, y0, x1, y1).to_itype(dbu)
        found = 0
        for i in range(math.floor(x0 / BIN) - 1, math.floor(x1 / BIN) + 1):
            for j in range(math.floor(y0 / BIN) - 1, math.floor(y1 / BIN) + 1):
                for box in bins.get((i, j), ()):
                    if box.inside(frame):
                        found += 1
                        counted.add(box)
        columns.append(Column(described, found))

    strays = [Stray(top.name, round(box.center().x * dbu, 4), round(box.center().y * dbu, 4))
              for box in sorted(on_active - counted, key=lambda box: (box.left, box.bottom))]
    return top.name, columns, strays


def region_count(gds_paths, description_paths):
    """Cuts off the described counts and stray cuts over every file, the
    columns and the strays."""
    if not gds_paths:
        raise ContactError("no GDS file given")
    regions = load_regions(description_paths)
    cells, columns, strays = [], [], []
    for path in gds_paths:
        cell, found, lost = count_cell(path, regions)
        if cell in cells:
            raise ContactError(f"{path}: cell {cell} is given twice")
        cells.append(cell)
        columns += found
        strays += lost
    unused = sorted(set(regions) - set(cells))
    if unused:
        raise ContactError(f"no GDS of described cell {unused[0]}")
    return sum(column.off for column in columns) + len(strays), columns, strays


# ---------------------------------------------------------------- device widths
MOS = {"sg13_hv_nmos": "nmos_column", "sg13_hv_pmos": "pmos_column",
       "sg13_lv_nmos": "nmos_column", "sg13_lv_pmos": "pmos_column"}
SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}    # to um


def _microns(text):
    """A SPICE length (5.5u, 5.5e-6) in um, or None."""
    text = text.lower()
    suffix = text[-1] if text and text[-1] in "munp" else ""
    try:
        value = float(text[:len(text) - len(suffix)])
    except ValueError:
        return None
    return round(value * SCALE[suffix], 4)


def device_widths(text, source="netlist"):
    """Widths in um of the HV MOS devices of every subcircuit, by kind of
    column: {cell: {"nmos_column": {w, ...}, "pmos_column": {...}}}."""
    found = {}
    for cell, instances in subcircuits(text, source).items():
        found[cell] = {kind: set() for kind in MOS.values()}
        for words in instances:
            model = (model_of(words) or "").lower()
            if model not in MOS:
                continue
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            width = _microns(params.get("w", ""))
            if width is None or width <= 0:
                raise ContactError(f"{source}: {words[0]} in {cell} has no width w")
            found[cell][MOS[model]].add(width)
    return found


def match_widths(columns, netlist):
    """Each cell's column heights against its devices' widths, by kind."""
    path = Path(netlist)
    if not path.is_file():
        raise ContactError(f"{path}: no such netlist")
    widths = device_widths(path.read_text(errors="replace"), str(path))
    heights = {}
    for column in columns:
        kind = column.region.kind
        if kind in MOS.values():
            x0, y0, x1, y1 = column.region.box
            drawn = heights.setdefault(column.region.cell, {name: set() for name in MOS.values()})
            drawn[kind].add(round(max(x1 - x0, y1 - y0), 4))
    for cell in sorted({column.region.cell for column in columns}):
        if cell not in widths:
            raise ContactError(f"{path}: no subcircuit {cell}")
        for kind in MOS.values():
            drawn = heights.get(cell, {}).get(kind, set())
            extracted = widths[cell][kind]
            if drawn != extracted:
                raise ContactError(f"{cell}: {kind} heights {sorted(drawn)} um against device "
                                   f"widths {sorted(extracted)} um in {path}, so some column "
                                   "is not described")


# ---------------------------------------------------------------- report
def _report_regions(gds, descriptions, netlist=None):
    count, columns, strays = region_count(gds, descriptions)
    if netlist is not None:
        match_widths(columns, netlist)
    for column in columns:
        if column.off:
            where = column.region
            x0, y0, x1, y1 = where.box
            print(f"contacts: {where.cell} {where.kind} of {where.part} at "
                  f"({x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f}) um: found {column.found}, "
                  f"expected {where.expected}", file=sys.stderr)
    for stray in strays[:SHOWN]:
        print(f"contacts: {stray.cell} cut on Activ at ({stray.x:.3f}, {stray.y:.3f}) um "
              "lies in no described region", file=sys.stderr)
    if len(strays) > SHOWN:
        print(f"contacts: {len(strays) - SHOWN} more stray cuts", file=sys.stderr)
    kinds = {}
    for column in columns:
        kinds[column.region.kind] = kinds.get(column.region.kind, 0) + 1
    listed = ", ".join(f"{kinds[kind]} {kind}" for kind in KINDS if kind in kinds)
    print(f"contacts: {len(columns)} regions ({listed}), "
          f"{sum(column.found for column in columns)} cuts in {len(gds)} files", file=sys.stderr)
    return count


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vinebridge.checks.contacts",
                                     description="Count missing Cont cuts in resistor heads, "
                                                 "or in contact columns and tie strips.")
    parser.add_argument("--netlist", help="SPICE netlist holding every cell of the GDS files")
    parser.add_argument("--cuts", action="append",
                        help="contact description of one cell (build/cuts/CELL.toml); "
                             "counts columns and strips in place of heads")
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    args = parser.parse_args(argv)

    if args.cuts:
        try:
            count = _report_regions(args.gds, args.cuts, args.netlist)
        except ContactError as error:
            print(f"contacts: {error}", file=sys.stderr)
            return 1
        print(f"missing_count = {count}")
        return 0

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
