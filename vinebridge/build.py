# ---------------------------------------------------------------------------
# build.py  builds every cell's layout, schematic and netlist
# ---------------------------------------------------------------------------
"""python3 -m vinebridge.build [--out build] [CELL ...]

Each cell is built in a scratch folder and moved into the output tree only
when every view of it was made, so a failed cell leaves nothing behind.
"""

import argparse
import shutil
import sys
import tempfile
from pathlib import Path

from . import gdsfix, magic, xschem
from .cells import CELLS
from .tech import RESISTORS

VIEWS = {           # view -> (folder, suffix)
    "tcl":       ("tcl", ".tcl"),
    "mag":       ("mag", ".mag"),
    "gds":       ("gds", ".gds"),
    "symbol":    ("xschem", ".sym"),
    "schematic": ("xschem", ".sch"),
    "netlist":   ("spice", ".spice"),
}


def outputs(out, name):
    return {view: Path(out) / folder / f"{name}{suffix}"
            for view, (folder, suffix) in VIEWS.items()}


def build_cell(cell, out):
    out = Path(out)
    final = outputs(out, cell.name)
    for path in final.values():
        path.unlink(missing_ok=True)

    with tempfile.TemporaryDirectory(prefix=f"build_{cell.name}_") as scratch:
        scratch = Path(scratch)
        staged = outputs(scratch, cell.name)

        # layout
        script = cell.layout()
        mag, raw_gds = magic.run(script, scratch / "magic")
        bodies = {}
        for layer, box in script.shapes:
            if layer in RESISTORS:
                bodies.setdefault(layer, []).append(box)
        staged["gds"].parent.mkdir(parents=True, exist_ok=True)
        gdsfix.fix(raw_gds, staged["gds"], bodies)
        for view, path in (("mag", mag), ("tcl", scratch / "magic" / f"{cell.name}.tcl")):
            staged[view].parent.mkdir(parents=True, exist_ok=True)
            shutil.move(str(path), staged[view])

        # schematic, from the parameters
        circuit = cell.circuit()
        staged["symbol"].parent.mkdir(parents=True, exist_ok=True)
        xschem.write_symbol(circuit, staged["symbol"])
        xschem.write_schematic(circuit, staged["schematic"],
                               symbol_dirs=[staged["symbol"].parent])
        staged["netlist"].parent.mkdir(parents=True, exist_ok=True)
        xschem.netlist(staged["schematic"], staged["netlist"],
                       symbol_dirs=[staged["symbol"].parent], circuit=circuit)

        missing = [str(path) for path in staged.values() if not path.is_file()]
        if missing:
            raise RuntimeError(f"{cell.name}: views not made: {', '.join(missing)}")
        for view, path in staged.items():
            final[view].parent.mkdir(parents=True, exist_ok=True)
            shutil.move(str(path), final[view])
    return final


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vinebridge.build")
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    names = args.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell: {', '.join(unknown)}")
    failed = []
    for name in names:
        try:
            views = build_cell(CELLS[name], args.out)
        except Exception as error:          # report every cell, then fail
            failed.append(name)
            print(f"FAILED {name}: {error}", file=sys.stderr)
            continue
        print(f"built  {name}: {', '.join(str(path) for path in views.values())}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
