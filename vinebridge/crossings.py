# ---------------------------------------------------------------------------
# crossings.py  shortest benches at supply and temperature crossings
# ---------------------------------------------------------------------------
"""python3 -m vinebridge.crossings --netlist C [--netlist-rc RC] --switch-cells DIR
       [--work build/crossings] [--jobs 2] [--out data/crossings.csv] [--only NAME,...]

Exit status 0 when every figure holds its row, 1 when an input or a run
fails (a bench that gives no figure included), 3 when every run gave its
figures and one or more of them miss a row.  A bench that is held to no row
prints its figures, and fails only when one of them is missing.
"""

import argparse
import csv
import io
import math
import shlex
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import spice
from .benches import switch
from .bridge import benches as bridge_benches
from .bridge import figures, rc
from .bridge.common import Corner, header
from .bridge.sizing import HIGH_PAIR, LOW_PAIR, TEMP as TRIM_TEMP
from .tech import KIT

BRIDGE_LIMITS = Path("signoff/bridge.limits.toml")
PRIMITIVE_LIMITS = Path("signoff/primitives.limits.toml")
SWITCH_BENCH = Path("benches/switch.sp")
SWITCH_CELLS = ("switch_pair", "switch_gate")
SWITCH_TIMEOUT = 120                  # hang guard, each deck takes under a second
ROW_KEYS_AT = ("vdd", "temp")         # an `at` on these is replaced by the crossing's own
LONGEST = ("trim", "trimmed")         # started first, the R/C decks before all
MU_EXPECTED = (0.07, 0.89)            # both bracketing codes over the range, architecture 4

MET, MISSED, FAILED, PRINTED = "met", "missed", "failed", "printed"
EXIT_FAILED, EXIT_MISSED = 1, 3


class CrossingError(RuntimeError):
    """An input is missing or unreadable, or a run gives no figure."""


# ---------------------------------------------------------------- crossings
@dataclass(frozen=True)
class Crossing:
    name: str
    corner: Corner


CROSSINGS = (
    Crossing("slow_cold",                          Corner("ss", "wcs", 2.7, 27.5)),
    Crossing("fast_hot_low_supply",                Corner("ff", "bcs", 2.7, 47.5)),
    Crossing("slow_mos_low_res_cold_high_supply",  Corner("ss", "bcs", 3.6, 27.5)),
    Crossing("slow_mos_low_res_hot_low_supply",    Corner("ss", "bcs", 2.7, 47.5)),
    Crossing("fast_mos_high_res_cold_high_supply", Corner("ff", "wcs", 3.6, 27.5)),
    Crossing("fast_mos_high_res_hot_low_supply",   Corner("ff", "wcs", 2.7, 47.5)),
    Crossing("slow_mos_low_res_hot_high_supply",   Corner("ss", "bcs", 3.6, 47.5)),
    Crossing("fast_mos_low_res_hot_high_supply",   Corner("ff", "bcs", 3.6, 47.5)),
)


# ---------------------------------------------------------------- rows
@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    least: float = -math.inf
    most: float = math.inf
    strict: bool = False              # the bound itself misses

    def limit(self):
        if self.most < math.inf and self.least > -math.inf:
            return f"{self.least:g} to {self.most:g}"
        below, above = ("<", ">") if self.strict else ("<=", ">=")
        return f"{below} {self.most:g}" if self.most < math.inf else f"{above} {self.least:g}"

    def column(self):
        return f"{self.name}_max" if self.most < math.inf else f"{self.name}_min"

    def bound(self):
        return self.most if self.most < math.inf else self.least

    def holds(self, value):
        if self.strict:
            return self.least < value < self.most
        return self.least <= value <= self.most


# The modulator saturates once mu leaves 0 to 1, and the sensor then reads nothing.
MU_ROWS = (
    Row("mu_above_zero", "mu_least",    least=0.0, strict=True),
    Row("mu_below_one",  "mu_greatest", most=1.0,  strict=True),
)


# ---------------------------------------------------------------- benches
@dataclass(frozen=True)
class Bench:
    block: str
    name: str
    limits: Path
    printed: tuple
    netlists: tuple                   # labels of the netlists it runs on
    borrows: tuple = ()               # benches whose locked rows it is held to instead
    rows: tuple = ()                  # rows of this module
    held: bool = True                 # False: printed only, held to no locked row


def setting_labels():
    """Column label of the own setting and of each extreme sheet pair."""
    labels = {"own": "own"}
    for name, (_, pair) in bridge_benches.SHEET_PAIRS.items():
        labels[name] = {LOW_PAIR: "low_pair", HIGH_PAIR: "high_pair"}[pair]
    return labels


SETTINGS = setting_labels()
KEPT_CODES = (
    "code", *(f"code_{label}" for label in SETTINGS.values() if label != "own"),
    *(f"mu_{label}_pwm{pwm}" for label in SETTINGS.values() for pwm in (0, 1)),
    *(f"ua_{label}_pwm{pwm}" for label in SETTINGS.values() for pwm in (0, 1)),
    "expected_margin",
)
TRIMMED_PRINTED = (*KEPT_CODES, *(f"bracket_{name}" for name in KEPT_CODES),
                   "bracket_mu_least", "bracket_mu_greatest", "bracket_bridge_ua")

# The trim bench balances the bridge at the crossing's own temperature.  The
# trim_coverage row is a balance at 37.5 degC, where the sensor is trimmed, so
# that bench is printed for information and the trimmed bench holds the row.
BENCHES = (
    Bench("wheatstone_bridge", "current", BRIDGE_LIMITS, ("l_level_ua", "code"), ("c", "rc")),
    Bench("wheatstone_bridge", "trim", BRIDGE_LIMITS, ("residual_lsb", "code", "pwm_step_lsb"),
          ("c", "rc"), held=False),
    Bench("primitives", "switch", PRIMITIVE_LIMITS, ("gate_kohm", "gate_kohm_hot"), ("c",)),
    Bench("wheatstone_bridge", "trimmed", BRIDGE_LIMITS, TRIMMED_PRINTED, ("c", "rc"),
          borrows=("trim", "current"), rows=MU_ROWS),
)


# ---------------------------------------------------------------- specification
def read_limits(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from error


def check_kit(table, path):
    kit = table.get("kit")
    if kit != KIT:
        raise CrossingError(f"{path}: kit '{kit}' is not the project's {KIT}")


def bench_rows(table, bench, path):
    """The binding rows of one bench, each with its limit."""
    found = []
    for spec in table.get("spec", []):
        name = spec.get("name", "?")
        owner, _, figure = str(spec.get("figure", "")).partition(".")
        if owner != bench or spec.get("stretch"):
            continue
        if not figure:
            raise CrossingError(f"{path}: row {name}: figure '{spec.get('figure')}' is not "
                                "BENCH.NAME")
        if "max" not in spec and "min" not in spec:
            raise CrossingError(f"{path}: row {name} has no limit")
        if "samples" in spec or "statistic" in spec:
            raise CrossingError(f"{path}: row {name} is sampled, which a crossing does not run")
        other = sorted(set(spec.get("at", {})) - set(ROW_KEYS_AT))
        if other:
            raise CrossingError(f"{path}: row {name} is held at {', '.join(other)}, which a "
                                "crossing does not set")
        least, most = spec.get("min", -math.inf), spec.get("max", math.inf)
        if any(isinstance(value, bool) or not isinstance(value, (int, float))
               for value in (least, most)):
            raise CrossingError(f"{path}: row {name}: a limit is no number")
        found.append(Row(name, figure, float(least), float(most)))
    if not found:
        raise CrossingError(f"{path}: no binding row for bench {bench}")
    return found


def check_crossings(table, crossings, path):
    """Every crossing's MOS and RES corners must be among the file's corners."""
    corners = table.get("corner", [])
    processes = {corner.get("process") for corner in corners}
    resistors = {corner.get("res") for corner in corners}
    for crossing in crossings:
        if crossing.corner.process not in processes:
            raise CrossingError(f"{path}: no corner has process {crossing.corner.process} "
                                f"of crossing {crossing.name}")
        if crossing.corner.res not in resistors:
            raise CrossingError(f"{path}: no corner has res {crossing.corner.res} "
                                f"of crossing {crossing.name}")


def specification(benches, crossings):
    """{bench name: rows}, each file read and checked once."""
    tables, found = {}, {}
    for bench in benches:
        if bench.limits not in tables:
            table = read_limits(bench.limits)
            check_kit(table, bench.limits)
            check_crossings(table, crossings, bench.limits)
            tables[bench.limits] = table
        table = tables[bench.limits]
        owners = (bench.borrows or (bench.name,)) if bench.held else ()
        found[bench.name] = [row for owner in owners
                             for row in bench_rows(table, owner, bench.limits)]
        found[bench.name] += list(bench.rows)
    return found


# ---------------------------------------------------------------- switch deck
def switch_cells(folder):
    texts = []
    for cell in SWITCH_CELLS:
        path = Path(folder) / f"{cell}.spice"
        try:
            texts.append(path.read_text())
        except OSError as error:
            raise CrossingError(f"{path}: {error}") from error
        if f".subckt {cell} " not in texts[-1]:
            raise CrossingError(f"{path}: no .subckt {cell}")
    return "\n".join(texts)


def switch_deck(header_path, cells_path, bench=SWITCH_BENCH):
    """The deck as signoff composes it: a title, the header, the cells, then
    the bench without its own title line."""
    lines = Path(bench).read_text().splitlines()
    if not lines:
        raise CrossingError(f"{bench}: empty deck")
    return "\n".join([f"* {lines[0].lstrip('* ')}", f".include {header_path}",
                      f".include {cells_path}", *lines[1:], ""])


def run_switch(cells, folder, corner):
    folder = Path(folder).resolve()
    header_path = header(folder, corner)
    cells_path = folder / "cells.spice"
    cells_path.write_text(cells)
    log = spice.run(switch_deck(header_path, cells_path), folder / "run", "bench",
                    timeout=SWITCH_TIMEOUT, error=CrossingError)
    return switch.parse_figures(log, switch.FIGURES)


# ---------------------------------------------------------------- sensor trimmed at 37.5 degC
def period_current(i_high, i_low, mu):
    """Supply current over a period at mu: the second half is H, and the
    first half is H with probability mu.  A mu outside 0 to 1 is held at the
    end it passes, because a saturated modulator gives all ones or all zeros."""
    if not is_figure(mu):
        raise CrossingError(f"mu: {mu!r} is not a finite number")
    try:
        return figures.average_current(i_high, i_low, min(max(mu, 0.0), 1.0))
    except figures.FigureError as error:
        raise CrossingError(str(error)) from None


def lower_bracket(mus, target=bridge_benches.MU_BALANCE):
    """The lower of the two codes whose mu brackets the target, which the
    PWM trim moves up from; the end code where the target lies beyond it."""
    codes = sorted(mus)
    if not codes or any(not is_figure(mus[code]) for code in codes):
        raise CrossingError(f"mu by code {mus!r} holds no finite values")
    below = [code for code in codes if mus[code] <= target]
    return below[-1] if below else codes[0]


def held_control(spans, parameters):
    """Each setting's codes from first to last over all four levels, the own
    setting first, because a sheet pair's alterparam holds to the deck's end."""
    if next(iter(spans), None) != "own":
        raise CrossingError(f"settings {list(spans)}: the own setting must come first")
    return bridge_benches.trim_control(spans, parameters, pair_levels=4)


def held_levels(runner, spans):
    """{setting: {code: [(mu, I_H, I_L) at pwm 0, the same at pwm 1]}} over
    each setting's span of codes."""
    control = held_control(spans, runner.nodeset_parameters)
    folder, _ = runner.run(control, start=bridge_benches.Start(code=spans["own"][0]))
    found = {}
    for index, (name, (first, last)) in enumerate(spans.items()):
        balances = bridge_benches.read_balance(folder / f"setting{index}.txt", first, last, 4)
        found[name] = {code: [(balance.mus[code], abs(balance.row("high", code)["i(vsupply)"]),
                               abs(balance.row("low", code)["i(vsupply)"]))
                              for balance in balances]
                       for code in range(first, last + 1)}
    return found


def trimmed_figures(residual, codes, levels):
    """Figures of a sensor that keeps its 37.5 degC codes: the residual at
    37.5 degC, every mu and period current at the crossing, the least and
    greatest mu, and the own setting's worst current over pwm 0 and 1.
    levels holds [(mu, I_H, I_L) at pwm 0, the same at pwm 1] of each setting."""
    if set(codes) != set(SETTINGS) or set(levels) != set(SETTINGS):
        raise CrossingError(f"settings {sorted(codes)} and {sorted(levels)} are not "
                            f"{sorted(SETTINGS)}")
    if not is_figure(residual):
        raise CrossingError(f"residual: {residual!r} is not a finite number")
    found = {"residual_lsb": residual}
    mus, own = [], []
    for name, label in SETTINGS.items():
        code = codes[name]
        if isinstance(code, bool) or not isinstance(code, int):
            raise CrossingError(f"{name}: code {code!r} is not a whole code")
        found["code" if name == "own" else f"code_{label}"] = code
        if len(levels[name]) != 2:
            raise CrossingError(f"{name}: {len(levels[name])} pwm settings, expected 2")
        for pwm, (mu, i_high, i_low) in enumerate(levels[name]):
            current = 1e6 * period_current(i_high, i_low, mu)
            found[f"mu_{label}_pwm{pwm}"] = mu
            found[f"ua_{label}_pwm{pwm}"] = current
            mus.append(mu)
            if name == "own":
                own.append(current)
    found["mu_least"], found["mu_greatest"] = min(mus), max(mus)
    found["bridge_ua"] = max(own)
    found["expected_margin"] = min(found["mu_least"] - MU_EXPECTED[0],
                                   MU_EXPECTED[1] - found["mu_greatest"])
    return found


def bracket_figures(residual, brackets, levels):
    """The same figures at the lower bracketing codes, each name with the
    prefix bracket_ and printed only."""
    found = trimmed_figures(residual, brackets, levels)
    return {f"bracket_{name}": value for name, value in found.items()
            if name != "residual_lsb"}


def run_trimmed(netlist, folder, corner):
    """The trim search at 37.5 degC with the crossing's corners and supply,
    then every setting at its 37.5 degC code at the crossing."""
    folder = Path(folder).resolve()
    trim_folder, held_folder = folder / "trim", folder / "held"
    trim_corner = replace(corner, temp=TRIM_TEMP)
    settings = bridge_benches.trim_settings(
        bridge_benches.corner_runner("trim", netlist, trim_folder, trim_corner))
    settings.pop(bridge_benches.PWM_SETTING)
    residual, _, results = figures.trim_figure(settings)
    codes = {name: results[name].code for name in settings}
    brackets = {name: lower_bracket(mus) for name, mus in settings.items()}

    spans = {name: tuple(sorted((codes[name], brackets[name]))) for name in settings}
    levels = held_levels(bridge_benches.corner_runner("held", netlist, held_folder, corner),
                         spans)
    found = trimmed_figures(residual, codes,
                            {name: levels[name][codes[name]] for name in settings})
    found.update(bracket_figures(residual, brackets,
                                 {name: levels[name][brackets[name]] for name in settings}))
    return found


# ---------------------------------------------------------------- runs
@dataclass
class Result:
    bench: Bench
    netlist: str
    crossing: Crossing
    figures: dict = field(default_factory=dict)
    seconds: float = 0.0
    error: str = ""


def listing_order(result, crossings):
    """Bench, netlist, then crossing, in the order of the constants."""
    return ([bench.name for bench in BENCHES].index(result.bench.name),
            result.bench.netlists.index(result.netlist), crossings.index(result.crossing))


def jobs(benches, netlists, crossings):
    """(bench, netlist label, crossing) of every run, the longest R/C decks first."""
    todo = [(bench, label, crossing) for bench in benches for label in bench.netlists
            if label in netlists for crossing in crossings]
    return sorted(todo, key=lambda job: (job[1] != "rc", job[0].name not in LONGEST))


def run_one(job, netlists, cells, work):
    """One run; the switch bench takes the cells' text, a bridge bench the
    netlist of its label."""
    bench, label, crossing = job
    folder = Path(work) / bench.name / label / crossing.name
    result = Result(bench, label, crossing)
    start = time.monotonic()

    # a crash of one run is that crossing's failure, and the other runs go on
    try:
        if bench.name == "switch":
            result.figures = run_switch(cells, folder, crossing.corner)
        elif bench.name == "trimmed":
            result.figures = run_trimmed(netlists[label], folder, crossing.corner)
        else:
            result.figures = rc.run_bench(bench.name, netlists[label], folder, crossing.corner)
    except Exception as error:
        result.error = f"{type(error).__name__}: {error}"
    result.seconds = time.monotonic() - start
    return result


# ---------------------------------------------------------------- judging
def is_figure(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) \
        and math.isfinite(value)


def verdicts(result, rows):
    """(row, value, verdict) of each row; a missing or non-finite figure fails."""
    found = []
    for row in rows:
        value = result.figures.get(row.figure)
        if not is_figure(value):
            found.append((row, value, FAILED))
        else:
            found.append((row, value, MET if row.holds(value) else MISSED))
    return found


def missing_printed(result):
    return [name for name in result.bench.printed if not is_figure(result.figures.get(name))]


def status(result, rows):
    if result.error:
        return FAILED
    if not rows:
        return FAILED if missing_printed(result) else PRINTED
    found = {verdict for _, _, verdict in verdicts(result, rows)}
    return FAILED if FAILED in found else MISSED if MISSED in found else MET


def worst(results, rows):
    """Each row's worst figure over the runs given: {row name: (value, result)}.
    A max row's worst is its greatest, a min row's its least."""
    found = {}
    for row in rows:
        for result in results:
            value = result.figures.get(row.figure)
            if not is_figure(value):
                continue
            score = value if row.most < math.inf else -value
            if row.name not in found or score > found[row.name][0]:
                found[row.name] = (score, value, result)
    return {name: (value, result) for name, (_, value, result) in found.items()}


def exit_code(results, rows):
    states = {status(result, rows[result.bench.name]) for result in results}
    if not results or FAILED in states:
        return EXIT_FAILED
    return EXIT_MISSED if MISSED in states else 0


# ---------------------------------------------------------------- output
def columns(benches, rows):
    """The figures of every bench, each row's figure followed by its limit."""
    found = []
    for bench in benches:
        for row in rows[bench.name]:
            for name in (row.figure, row.column()):
                if name not in found:
                    found.append(name)
        for name in bench.printed:
            if name not in found:
                found.append(name)
    return found


def table_rows(results, benches, rows):
    names = columns(benches, rows)
    lines = []
    for result in results:
        judged = rows[result.bench.name]
        corner = result.crossing.corner
        line = {"block": result.bench.block, "bench": result.bench.name,
                "netlist": result.netlist, "crossing": result.crossing.name,
                "mos": corner.process, "res": corner.res, "temp_c": f"{corner.temp:g}",
                "vdd_v": f"{corner.vdd:g}", "status": status(result, judged),
                "seconds": f"{result.seconds:.1f}"}
        line.update({name: "" for name in names})
        for name, value in result.figures.items():
            if name in names:
                line[name] = f"{value:.6g}"
        for row in judged:
            line[row.column()] = f"{row.bound():g}"
        line["misses"] = " ".join(row.name for row, _, verdict in verdicts(result, judged)
                                  if verdict == MISSED)
        line["error"] = result.error
        lines.append(line)
    return lines


def csv_text(results, benches, rows, command):
    fixed = ["block", "bench", "netlist", "crossing", "mos", "res", "temp_c", "vdd_v",
             "status", "seconds"]
    names = fixed + columns(benches, rows) + ["misses", "error"]
    buffer = io.StringIO()
    buffer.write(f"# crossings.csv  generated by `{command}`, do not edit\n")
    writer = csv.DictWriter(buffer, fieldnames=names, lineterminator="\n")
    writer.writeheader()
    writer.writerows(table_rows(results, benches, rows))
    return buffer.getvalue()


def report(results, rows):
    lines = [f"{'crossing':36s} {'bench':8s} {'net':4s} {'figure':14s} {'value':>10s} "
             f"{'limit':>8s}  {'verdict':8s} {'seconds':>8s}  printed"]
    for result in results:
        bench = result.bench
        printed = ", ".join(f"{name} {result.figures[name]:.4g}" for name in bench.printed
                            if name in result.figures)
        for index, (row, value, verdict) in enumerate(verdicts(result, rows[bench.name])):
            shown = f"{value:10.4g}" if verdict != FAILED else f"{'none':>10s}"
            lines.append(f"{result.crossing.name:36s} {bench.name:8s} {result.netlist:4s} "
                         f"{row.figure:14s} {shown} {row.limit():>8s}  {verdict:8s} "
                         f"{result.seconds:8.1f}  {'' if index else printed}".rstrip())
        if not rows[bench.name]:
            verdict = status(result, rows[bench.name])
            lines.append(f"{result.crossing.name:36s} {bench.name:8s} {result.netlist:4s} "
                         f"{'(no row)':14s} {'':10s} {'':>8s}  {verdict:8s} "
                         f"{result.seconds:8.1f}  {printed}".rstrip())
            if verdict == FAILED and not result.error:
                lines.append(f"{'':36s} {bench.name:8s} {result.netlist:4s} failed: no "
                             f"{', '.join(missing_printed(result))}")
        if result.error:
            lines.append(f"{'':36s} {bench.name:8s} {result.netlist:4s} failed: {result.error}")
    lines.append("")
    for bench in {result.bench.name: result.bench for result in results}.values():
        for label in bench.netlists:
            ran = [result for result in results
                   if result.bench is bench and result.netlist == label]
            for name, (value, result) in worst(ran, rows[bench.name]).items():
                lines.append(f"worst {name} on {label}: {value:.4g} at {result.crossing.name}")
    return "\n".join(lines)


# ---------------------------------------------------------------- command
def chosen(only):
    if not only:
        return CROSSINGS
    names = [name.strip() for name in only.split(",") if name.strip()]
    known = {crossing.name: crossing for crossing in CROSSINGS}
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise CrossingError(f"--only: no crossing named {', '.join(unknown) or '(none)'}")
    return tuple(known[name] for name in names)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m vinebridge.crossings")
    parser.add_argument("--netlist", required=True, help="the capacitance-only block netlist")
    parser.add_argument("--netlist-rc", help="Magic's R/C netlist of the block")
    parser.add_argument("--switch-cells", required=True,
                        help="folder of the extracted switch_pair.spice and switch_gate.spice")
    parser.add_argument("--work", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", help="CSV of every run")
    parser.add_argument("--only", help="crossings to run, with commas between them")
    args = parser.parse_args(argv)

    try:
        crossings = chosen(args.only)
        rows = specification(BENCHES, crossings)
        netlists = {"c": Path(args.netlist)}
        if args.netlist_rc:
            netlists["rc"] = Path(args.netlist_rc)
        for label, path in netlists.items():
            if not path.is_file():
                raise CrossingError(f"{path}: no such netlist")
            netlists[label] = path.resolve()
        cells = switch_cells(args.switch_cells)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return EXIT_FAILED

    todo = jobs(BENCHES, netlists, crossings)
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        done = list(pool.map(lambda job: run_one(job, netlists, cells, args.work), todo))
    done.sort(key=lambda result: listing_order(result, crossings))

    print(report(done, rows))
    if args.out:
        command = "python3 -m vinebridge.crossings " + shlex.join(argv)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(csv_text(done, BENCHES, rows, command))
    code = exit_code(done, rows)
    print({0: "crossings: all met", EXIT_MISSED: "crossings: MISSED",
           EXIT_FAILED: "crossings: FAILED"}[code])
    return code


if __name__ == "__main__":
    sys.exit(main())
