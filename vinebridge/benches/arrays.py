# ---------------------------------------------------------------------------
# arrays.py  resistor array bench figures from the ngspice log
# ---------------------------------------------------------------------------
"""Figures of the arrays bench.

The bench deck simulates the extracted netlist of every array cell and
prints one line per group,

    resistance rsil_array A 1.1583e+04

into run.log in the signoff folder.  Each group is compared with its
model-card value (units in series) at the signoff temperature and resistor
corner, and the groups of one cell are compared with each other.
"""

import math
import os
import sys
from pathlib import Path

from ..cells import ARRAYS
from ..models import CORNERS, ModelCard, ModelError

LOG_NAME = "run.log"
FOLDER_VARIABLE = "SIGNOFF_DIR"
TEMP_VARIABLE = "SIGNOFF_TEMP"
CORNER_VARIABLE = "SIGNOFF_RES"


class BenchError(RuntimeError):
    """The log or the environment cannot give a figure."""


# ---------------------------------------------------------------- environment
def setting(environ, name):
    value = environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name}: not set in the environment")
    return value


def conditions(environ):
    """Temperature in degC and resistor corner set by signoff."""
    text = setting(environ, TEMP_VARIABLE)
    try:
        temp_c = float(text)
    except ValueError:
        raise BenchError(f"{TEMP_VARIABLE}: '{text}' is not a temperature") from None
    if not math.isfinite(temp_c):
        raise BenchError(f"{TEMP_VARIABLE}: '{text}' is not a temperature")

    corner = setting(environ, CORNER_VARIABLE)
    if corner not in CORNERS:
        raise BenchError(f"{CORNER_VARIABLE}: '{corner}' is not a resistor corner, "
                         f"expected one of {', '.join(CORNERS)}")
    return temp_c, corner


def log_path(environ):
    folder = Path(setting(environ, FOLDER_VARIABLE))
    path = folder / LOG_NAME
    if not path.is_file():
        raise BenchError(f"{FOLDER_VARIABLE}: no {LOG_NAME} in {folder}")
    return path


# ---------------------------------------------------------------- log
def parse_log(text, arrays=ARRAYS):
    """Group resistances by cell and group; every group exactly once."""
    cells = {cell.name: cell for cell in arrays}
    results = {}
    for number, line in enumerate(text.splitlines(), 1):
        if "Error" in line or "error:" in line.lower():
            raise BenchError(f"log line {number}: ngspice reported '{line.strip()}'")
        words = line.split()
        if not words or words[0].lower() != "resistance":
            continue

        if len(words) != 4:
            raise BenchError(f"log line {number}: '{line.strip()}' is not "
                             f"'resistance <cell> <group> <ohm>'")
        _, name, group, text_value = words
        if name not in cells:
            raise BenchError(f"log line {number}: unknown cell '{name}'")
        if group not in cells[name].units:
            raise BenchError(f"log line {number}: cell {name} has no group '{group}'")
        try:
            value = float(text_value)
        except ValueError:
            raise BenchError(f"log line {number}: resistance '{text_value}' "
                             f"is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"log line {number}: resistance {text_value} of {name} "
                             f"{group} is not a positive finite value")
        if group in results.get(name, {}):
            raise BenchError(f"log line {number}: {name} {group} printed twice")
        results.setdefault(name, {})[group] = value

    missing = [f"{cell.name} {group}" for cell in arrays for group in sorted(cell.units)
               if group not in results.get(cell.name, {})]
    if missing:
        raise BenchError(f"log: no resistance for {', '.join(missing)}")
    return results


# ---------------------------------------------------------------- figures
def model_value(cell, card, temp_c, corner):
    """Model-card resistance of one unit bar of the cell."""
    return card.resistance(cell.model, cell.w, cell.l, temp_c, corner)


def value_errors(results, arrays, card, temp_c, corner):
    """Percent error of every group against units times the unit value."""
    errors = {}
    for cell in arrays:
        unit = model_value(cell, card, temp_c, corner)
        for group, count in sorted(cell.units.items()):
            measured = results.get(cell.name, {}).get(group)
            if measured is None:
                raise BenchError(f"results: no resistance for {cell.name} {group}")
            expected = count * unit
            errors[(cell.name, group)] = 100 * abs(measured - expected) / expected
    return errors


def value_error_pct(results, arrays, card, temp_c, corner):
    errors = value_errors(results, arrays, card, temp_c, corner)
    if not errors:
        raise BenchError("results: no groups to compare")
    return max(errors.values())


def group_mismatch_pct(results):
    """Worst spread of one cell's groups, in percent of their mean."""
    if not results:
        raise BenchError("results: no cells to compare")
    worst = None
    for name, groups in results.items():
        values = list(groups.values())
        if not values:
            raise BenchError(f"results: cell {name} has no groups")
        mean = sum(values) / len(values)
        spread = 100 * (max(values) - min(values)) / mean
        worst = spread if worst is None else max(worst, spread)
    return worst


# ---------------------------------------------------------------- script
def main(environ=None):
    environ = os.environ if environ is None else environ
    try:
        path = log_path(environ)
        temp_c, corner = conditions(environ)
        card = ModelCard.load()
        results = parse_log(path.read_text(errors="replace"), ARRAYS)
        errors = value_errors(results, ARRAYS, card, temp_c, corner)
        value = max(errors.values())
        mismatch = group_mismatch_pct(results)
    except (BenchError, ModelError, OSError) as error:
        print(f"arrays: {error}", file=sys.stderr)
        return 1

    print(f"arrays: {temp_c} degC, res_{corner}", file=sys.stderr)
    for (name, group), error in errors.items():
        print(f"arrays: {name:<12} {group}  {results[name][group]:>12.6g} Ohm  "
              f"{error:8.4f} %", file=sys.stderr)

    # Full repr, so a figure just over its limit never prints inside it.
    print(f"value_error_pct = {value!r}")
    print(f"group_mismatch_pct = {mismatch!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
