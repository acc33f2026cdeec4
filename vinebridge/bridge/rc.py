# ---------------------------------------------------------------------------
# rc.py  the block's binding rows on the R/C netlist, at the typical corner
# ---------------------------------------------------------------------------
"""python3 -m vinebridge.bridge.rc --netlist SPICE [--work FOLDER] [--jobs N]

The specification asks for every row on Magic's R/C extraction, but the
whole R/C sign-off does not fit the CI budget (doc/characterisation.rst 6.4), so
signoff signs the block off on the capacitance-only netlist.  This check
stands in for the R/C sign-off: the bench of every binding row of the
locked specification runs at its typical corner on the R/C netlist that
`make extract` writes, a sampled row over each of its samples, and every
figure is held to the row's limit.

    make extract     writes the netlist (signoff extract -D parasitics=rc)
    make rccheck     runs this check on it
"""

import argparse
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..checks import guard_ring
from . import benches, equation, figures, logic
from .common import Corner

LIMITS = Path("signoff/bridge.limits.toml")
TYPICAL = "typical"
RINGS = Path("build/rings/wheatstone_bridge.toml")
GDS = Path("build/gds/wheatstone_bridge.gds")
RING_BENCH = "guard_ring"
LONGEST = ("settling",)               # started first, so the others share the second core
PASSED = "rc check: PASS"
FAILED = "rc check: FAIL"


class RcError(RuntimeError):
    """An input is missing or unreadable; the message says which."""


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    least: float = -math.inf
    most: float = math.inf
    samples: int = 0

    def seeds(self):
        """The seed of each of the row's samples, or None for the corner."""
        return range(1, self.samples + 1) if self.samples else [None]


# ---------------------------------------------------------------- specification
def read_limits(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RcError(f"{path}: {error}") from error


def rows(table, path=LIMITS):
    """The binding rows: every row that is not a stretch row."""
    found = []
    for spec in table.get("spec", []):
        if spec.get("stretch"):
            continue
        name = spec.get("name", "?")
        bench, _, figure = spec.get("figure", "").partition(".")
        if not bench or not figure:
            raise RcError(f"{path}: row {name}: figure '{spec.get('figure', '')}' is not "
                          "BENCH.NAME")
        if "max" not in spec and "min" not in spec:
            raise RcError(f"{path}: row {name} has no limit")
        if "statistic" in spec:
            raise RcError(f"{path}: row {name}: a statistic over samples is not read here")
        try:
            least = float(spec.get("min", -math.inf))
            most = float(spec.get("max", math.inf))
            samples = int(spec.get("samples", 0))
        except (TypeError, ValueError):
            raise RcError(f"{path}: row {name}: a limit or a sample count is no number") \
                from None
        found.append(Row(name, bench, figure, least, most, samples))
    if not found:
        raise RcError(f"{path}: no binding row")
    return found


def typical_corner(table, path=LIMITS):
    for corner in table.get("corner", []):
        if corner.get("name") == TYPICAL:
            try:
                return Corner(corner["process"], corner["res"], float(corner["vdd"]),
                              float(corner["temp"]))
            except (KeyError, TypeError, ValueError) as error:
                raise RcError(f"{path}: corner {TYPICAL}: {error}") from None
    raise RcError(f"{path}: no corner named {TYPICAL}")


# ---------------------------------------------------------------- runs
def run_rings(netlist):
    try:
        rings = guard_ring.load_rings([RINGS])
        guard_ring.match_netlist(rings, netlist)
        results = guard_ring.check_rings([GDS], rings)
    except guard_ring.GuardRingError as error:
        raise RcError(str(error)) from error
    return {"open_count": guard_ring.open_count(results)}


def run_bench(bench, netlist, folder, corner, seed=None):
    """The bench's figures on the netlist at the corner, or in one sample."""
    if bench == RING_BENCH:
        return run_rings(netlist)
    if bench not in benches.RUNS:
        raise RcError(f"no bench {bench}")
    return benches.RUNS[bench](benches.corner_runner(bench, netlist, folder, corner, seed))


def jobs(binding):
    """(bench, seed) of every run, the longest first; seed None is the corner
    itself."""
    found = {}
    for row in binding:
        for seed in row.seeds():
            found[(row.bench, seed)] = None
    return sorted(found, key=lambda job: (job[0] not in LONGEST, job[0], job[1] or 0))


def judge(binding, results):
    """Failures of the figures against the rows' limits; results maps
    (bench, seed) to the bench's figures."""
    failures = []
    for row in binding:
        for seed in row.seeds():
            where = f"{row.name}" + ("" if seed is None else f", sample {seed}")
            value = results.get((row.bench, seed), {}).get(row.figure)
            if value is None:
                failures.append(f"{where}: no figure {row.bench}.{row.figure}")
            elif not row.least <= value <= row.most:
                failures.append(f"{where}: {row.bench}.{row.figure} = {value:.6g} on the "
                                f"R/C netlist, outside {row.least:g} to {row.most:g}")
    return failures


def worst(binding, results):
    """Each row's worst figure over its runs: (row, value, seed)."""
    found = []
    for row in binding:
        values = [(value, seed) for (bench, seed), figures_ in results.items()
                  if bench == row.bench
                  and isinstance(value := figures_.get(row.figure), (int, float))]
        if not values:
            continue
        if row.most < math.inf:
            value, seed = max(values, key=lambda item: item[0])
        else:
            value, seed = min(values, key=lambda item: item[0])
        found.append((row, value, seed))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vinebridge.bridge.rc")
    parser.add_argument("--netlist", required=True, help="the R/C-extracted block netlist")
    parser.add_argument("--work", default="build/rccheck")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    work = Path(args.work)
    try:
        table = read_limits(args.limits)
        binding = rows(table, args.limits)
        corner = typical_corner(table, args.limits)
        netlist = Path(args.netlist)
        if not netlist.is_file():
            raise RcError(f"{netlist}: no such netlist")
        todo = jobs(binding)

        def one(job):
            bench, seed = job
            folder = work / (bench if seed is None else f"{bench}_sample_{seed}")
            return run_bench(bench, netlist, folder, corner, seed)

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = dict(zip(todo, pool.map(one, todo)))
    except (RcError, benches.BenchError, figures.FigureError, equation.EquationError,
            logic.LogicError, OSError) as error:
        print(f"rc: {error}", file=sys.stderr)
        print(FAILED)
        return 1
    print(f"{'row':20s} {'figure':26s} {'worst':>12s} {'limit':>12s}  run")
    for row, value, seed in worst(binding, results):
        limit = f"<= {row.most:g}" if row.most < math.inf else f">= {row.least:g}"
        print(f"{row.name:20s} {row.bench + '.' + row.figure:26s} {value:12.6g} {limit:>12s}  "
              + (TYPICAL if seed is None else f"sample {seed}"))
    failures = judge(binding, results)
    for failure in failures:
        print(f"rc: {failure}", file=sys.stderr)
    print(FAILED if failures else PASSED)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
