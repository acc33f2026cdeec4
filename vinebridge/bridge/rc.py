# ---------------------------------------------------------------------------
# rc.py  the block's rows on the R/C-extracted netlist, at the typical corner
# ---------------------------------------------------------------------------
"""python3 -m vinebridge.bridge.rc --rc SPICE --c SPICE [--work FOLDER]

The specification asks for the rows on Magic's R/C extraction.  On that
netlist of the block ngspice reaches an operating point only through gmin
stepping, about 80 s for each (3 s on the capacitance-only netlist), so
signoff's benches run on the "c" netlist and the R/C rows stand on
signoff/pending.  This check stands in for them at one point: the
bench of each row in ROWS runs at the typical corner on both netlists,
both figures are printed with the balancing code, and the R/C figure is
held to the row's limit in the locked specification.

    make extract     writes both netlists (signoff extract, with -D
                     parasitics=rc for the R/C one)
    make rccheck     runs this check on them
"""

import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benches, check, figures

LIMITS = Path("signoff/bridge.limits.toml")
ROWS = ("supply_current",)          # rows held here, by name in LIMITS
TEMP = 37.5
PASSED = "rc check: PASS"
FAILED = "rc check: FAIL"


class RcError(RuntimeError):
    """An input is missing or unreadable; the message says which."""


def limits(path, rows=ROWS):
    """{row: (bench, figure, max)} of the named rows of a limits file."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RcError(f"{path}: {error}") from error
    found = {}
    for spec in table.get("spec", []):
        if spec.get("name") in rows:
            figure = spec.get("figure", "")
            bench, _, name = figure.partition(".")
            if not name or "max" not in spec or "min" in spec:
                raise RcError(f"{path}: row {spec.get('name')}: figure '{figure}' with "
                              "a max only is what this check reads")
            found[spec["name"]] = (bench, name, float(spec["max"]))
    missing = [row for row in rows if row not in found]
    if missing:
        raise RcError(f"{path}: no row {', '.join(missing)}")
    return found


def judge(rows, figures_rc):
    """Failures of the R/C figures against the rows' limits."""
    failures = []
    for row, (bench, name, most) in rows.items():
        value = figures_rc.get(bench, {}).get(name)
        if value is None:
            failures.append(f"{row}: no figure {bench}.{name}")
        elif not value <= most:
            failures.append(f"{row}: {bench}.{name} = {value:.6g} on the R/C netlist, "
                            f"above {most:g}")
    return failures


def run_bench(bench, netlist, folder):
    """The bench's figures on one netlist at the typical corner."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise RcError(f"{netlist}: no such netlist")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    setting = benches.Setting(check.header(folder, TEMP), netlist.resolve(), folder.resolve(),
                              check.VDD, TEMP, "typ")
    return benches.RUNS[bench](benches.Runner(setting, bench))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vinebridge.bridge.rc")
    parser.add_argument("--rc", required=True, help="the R/C-extracted block netlist")
    parser.add_argument("--c", required=True, help="the capacitance-only block netlist")
    parser.add_argument("--work", default="build/rccheck")
    parser.add_argument("--limits", default=str(LIMITS))
    args = parser.parse_args(argv)
    try:
        rows = limits(args.limits)
        names = sorted({bench for bench, _, _ in rows.values()})
        jobs = [(bench, kind, netlist) for bench in names
                for kind, netlist in (("rc", args.rc), ("c", args.c))]
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(
                lambda job: run_bench(job[0], job[2], Path(args.work) / f"{job[1]}_{job[0]}"),
                jobs))
    except (RcError, benches.BenchError, figures.FigureError, check.CheckError) as error:
        print(f"rc: {error}", file=sys.stderr)
        print(FAILED)
        return 1
    found = {"rc": {}, "c": {}}
    for (bench, kind, _), values in zip(jobs, results):
        found[kind][bench] = values
    print(f"{'figure':28s} {'rc':>12s} {'c':>12s}")
    for bench in names:
        for name in found["rc"][bench]:
            rc_value = found["rc"][bench][name]
            c_value = found["c"][bench].get(name, float("nan"))
            print(f"{bench + '.' + name:28s} {rc_value:12.6g} {c_value:12.6g}")
    failures = judge(rows, found["rc"])
    for failure in failures:
        print(f"rc: {failure}", file=sys.stderr)
    print(FAILED if failures else PASSED)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
