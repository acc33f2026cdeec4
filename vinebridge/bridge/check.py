# ---------------------------------------------------------------------------
# check.py  equation (3) against the DC levels and the servo
# ---------------------------------------------------------------------------
"""python3 -m vinebridge.bridge.check [--netlist SPICE] [--schematic SPICE] [--work FOLDER]

At 27.5, 37.5 and 47.5 degC, typical corner, at the code that balances
the block at 37.5 degC:

    1. Rp at both levels and both Rn arms are measured by a DC run of the
       block netlist (the node currents with no tap selected, and with the
       code), and mu follows from equation (3) of "A 6.6-uW
       Wheatstone-Bridge Temperature Sensor for Biomedical Applications",
       section II-A.
    2. The same run gives mu from the settled levels, which must agree
       within DC_AGREEMENT, because both read one netlist at rest.
    3. The servo (vinebridge.bridge.servo) runs on a reduced copy of the
       schematic netlist, whose arms the same DC run must find equal to
       those of the measured netlist within REDUCTION_AGREEMENT, one
       ngspice thread for each temperature, all at once, and its count
       must agree within SERVO_AGREEMENT.  That margin holds the dynamic
       charge of the clocked loop and the count.  The copy's Rp, RD and Rn
       bars are stretched, and led in by a wire of fixed resistance, as a
       least-squares fit over the temperatures finds from the measured
       arms, because the extracted heads and wires of the R/C netlist have
       no temperature coefficient.

The measured netlist (--netlist) is the extracted block in `make
equation3`; the reduction needs the hierarchy of the schematic netlist
(--schematic).

A step that fails stops the check before the servo, which is the slow part.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..tech import pdk_root
from . import benches, equation, figures, servo, wiring
from .schematic import Bridge

TEMPS = (27.5, 37.5, 47.5)
VDD = 3.3
DC_AGREEMENT = 1e-3
REDUCTION_AGREEMENT = 1e-4            # relative, each arm of the reduced copy
FIT_STEP = 0.01                       # relative stretch of the bars that finds each slope
SERVO_AGREEMENT = 0.03
NETLIST = Path("build/spice/wheatstone_bridge.spice")
WORK = Path("build/equation3")
SERVO_TIMEOUT = 1800
MODELS = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
          ("cornerRES.lib", "res_typ"))
FAILED = "equation (3) check: FAIL"


class CheckError(RuntimeError):
    """A run is missing, unparsed or out of agreement; the message says which."""


@dataclass(frozen=True)
class Arms:
    temp: float
    rp_low: float
    rp_high: float
    rn: float
    mu_levels: float

    @property
    def mu_equation(self):
        return equation.mu_from_arms(self.rp_low, self.rp_high - self.rp_low, self.rn)


def header(folder, temp):
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    path = Path(folder) / f"header_{temp:g}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f".lib {models / name} {section}" for name, section in MODELS]
                              + [f".temp {temp:g}", f".param vdd={VDD:g}", ""]))
    return path.resolve()


def mean_resistance(first, second):
    """Two arms that the loop sees as one, by their mean conductance."""
    return 2 / (1 / first + 1 / second)


def measure_arms(folder, netlist, temp, code, nets=None):
    """Arm resistances with their switches, and mu from the levels, at code;
    nets are those of the nodeset, by default every driven net."""
    setting = benches.Setting(header(folder, temp), Path(netlist).resolve(), Path(folder),
                              VDD, temp)
    runner = benches.Runner(setting, f"arms_{temp:g}", nets)
    run, _ = runner.run(benches.sweep_codes("arms", code, -1), start=benches.Start(code=code))
    high, low = benches.split_levels(benches.read_table(run / "arms.txt"), code, -1)
    half = VDD / 2
    arms = {}
    for level, table in (("high", high), ("low", low)):
        outp = figures.by_code(table, figures.OUTP)
        outn = figures.by_code(table, figures.OUTN)
        if outp[-1] <= 0 or outn[-1] >= 0:
            raise CheckError(f"{temp:g} degC, level {level}: the open-arm currents "
                             f"{outp[-1]:.4g} A and {outn[-1]:.4g} A have the wrong sense")
        rp = mean_resistance((VDD - half) / outp[-1], half / -outn[-1])
        rn1 = figures.rn1_from_outp({code: outp[code]}, outp[-1], half)[code]
        rn2 = figures.rn2_from_outn({code: outn[code]}, outn[-1], VDD, half)[code]
        arms[level] = (rp, mean_resistance(rn1, rn2))
    row_high = [row for row in high if round(row[figures.SWEEP]) == code]
    row_low = [row for row in low if round(row[figures.SWEEP]) == code]
    mu_levels = figures.mu_by_code(row_high, row_low)[code]
    return Arms(temp, arms["low"][0], arms["high"][0], arms["low"][1], mu_levels)


def balance_code(folder, netlist):
    """The code nearest mu = 0.5 at 37.5 degC, over every code."""
    setting = benches.Setting(header(folder, 37.5), Path(netlist).resolve(), Path(folder),
                              VDD, 37.5)
    return benches.Runner(setting, "balance").balance(window=(0, benches.CODES)).code


def reduced_netlist(folder, schematic, code, capacitance=None, fit=None, name=None):
    """The servo's reduced copy of the schematic netlist at code, with the
    wiring capacitance of each group, {(array name, group): farads}, and the
    fit of each section, {section: (scale, series Ohm)}."""
    reduced = Path(folder) / f"{name or 'reduced'}_{code}.spice"
    reduced.parent.mkdir(parents=True, exist_ok=True)
    reduced.write_text(servo.reduce_netlist(Path(schematic).read_text(), code,
                                            wiring=capacitance, fit=fit))
    return reduced


def sections(arms):
    """{section: [Ohm at each temperature]} of what a fit holds: Rp, RD and Rn."""
    return {"rp": [arm.rp_low for arm in arms],
            "rd": [arm.rp_high - arm.rp_low for arm in arms],
            "rn": [arm.rn for arm in arms]}


def fit_sections(measured, base, stretched, step=FIT_STEP, start=None, current=None):
    """(scale, series Ohm) of each section, so that the copy's arms equal the
    measured ones, by least squares over the temperatures.  base holds the
    copy's arms as drawn and stretched the same with every section's bars
    longer by step, so each arm is linear in both; current holds the arms at
    the start fit, by default the copy as drawn."""
    start = start or {}
    target, zero, longer = sections(measured), sections(base), sections(stretched)
    now = sections(current) if current is not None else zero
    fit = {}
    for section, wanted in target.items():
        scale, series = start.get(section, (1.0, 0.0))
        gaps = [value - copy for value, copy in zip(wanted, now[section])]
        slopes = [(more - copy) / step for more, copy in zip(longer[section], zero[section])]
        count = len(gaps)
        determinant = count * sum(slope * slope for slope in slopes) - sum(slopes) ** 2
        if count < 2 or determinant <= 0:
            raise CheckError(f"{section}: the temperatures give no fit of scale and series")
        more = (count * sum(slope * gap for slope, gap in zip(slopes, gaps))
                - sum(slopes) * sum(gaps)) / determinant
        extra = (sum(gaps) - more * sum(slopes)) / count
        fit[section] = (scale + more, series + extra)
    return fit


def fitted_copy(folder, schematic, code, capacitance, measured):
    """The reduced copy held to the measured arms, its arms and its fit: the
    copy as drawn, stretched by FIT_STEP, then fitted, then refitted once."""
    folder = Path(folder)

    nets = servo.kept_nets(Bridge(), code)

    def measure(fit, name):
        copy = reduced_netlist(folder, schematic, code, capacitance, fit, name)
        return copy, [measure_arms(folder / name, copy, temp, code, nets) for temp in TEMPS]

    _, base = measure(None, "reduced_base")
    _, stretched = measure({section: (1 + FIT_STEP, 0.0) for section in ("rp", "rd", "rn")},
                           "reduced_stretched")
    fit = fit_sections(measured, base, stretched)
    reduced, copy = measure(fit, "reduced")
    if compare_reduction(measured, copy):
        fit = fit_sections(measured, base, stretched, start=fit, current=copy)
        reduced, copy = measure(fit, "reduced")
    return reduced, copy, fit


def compare_reduction(measured, reduced):
    """Failures where an arm of the reduced copy differs from the measured
    netlist's by more than REDUCTION_AGREEMENT, at any temperature."""
    if [arm.temp for arm in measured] != [arm.temp for arm in reduced]:
        raise CheckError(f"the reduced copy was measured at {[arm.temp for arm in reduced]} "
                         f"degC, the netlist at {[arm.temp for arm in measured]}")
    failures = []
    for full, small in zip(measured, reduced):
        for name, label in (("rp_low", "Rp at L"), ("rp_high", "Rp at H"), ("rn", "Rn")):
            value, copy = getattr(full, name), getattr(small, name)
            if not abs(copy - value) <= REDUCTION_AGREEMENT * abs(value):
                failures.append(f"{full.temp:g} degC: {label} of the reduced copy is "
                                f"{copy:.6g} Ohm, the netlist's {value:.6g} Ohm")
    return failures


def largest_reduction_gap(measured, reduced):
    """Largest relative difference of any arm between the two lists."""
    return max(abs(getattr(small, name) - getattr(full, name)) / abs(getattr(full, name))
               for full, small in zip(measured, reduced)
               for name in ("rp_low", "rp_high", "rn"))


def run_servos(folder, reduced, code):
    """The servo at every temperature at once, one ngspice each."""
    periods = servo.SETTLE_PERIODS + servo.COUNT_PERIODS + 1

    def one(temp):
        run = Path(folder) / f"servo_{temp:g}"
        deck = servo.servo_deck(header(folder, temp), reduced.resolve(), VDD, code, temp,
                                periods)
        spice.run(deck, run, "servo", timeout=SERVO_TIMEOUT, error=CheckError)
        return servo.read_bits(run / "bits.txt", temp)

    with ThreadPoolExecutor(max_workers=len(TEMPS)) as pool:
        return list(pool.map(one, TEMPS))


def compare(arms, results=None):
    """Lines of the table, and the failures."""
    lines = [f"{'temp':>6} {'eq (3)':>9} {'levels':>9} {'servo':>9} {'difference':>11}"]
    failures = []
    for index, arm in enumerate(arms):
        try:
            predicted = arm.mu_equation
        except equation.EquationError as error:
            failures.append(f"{arm.temp:g} degC: {error}")
            continue
        if abs(predicted - arm.mu_levels) > DC_AGREEMENT:
            failures.append(f"{arm.temp:g} degC: equation (3) gives {predicted:.4f}, the "
                            f"settled levels {arm.mu_levels:.4f}")
        servo_text, difference = "", ""
        if results is not None:
            result = results[index]
            gap = result.mu - predicted
            servo_text, difference = f"{result.mu:9.4f}", f"{gap:+11.4f}"
            if abs(gap) > SERVO_AGREEMENT:
                failures.append(f"{arm.temp:g} degC: the servo counts {result.mu:.4f}, "
                                f"equation (3) gives {predicted:.4f}")
        lines.append(f"{arm.temp:6g} {predicted:9.4f} {arm.mu_levels:9.4f} "
                     f"{servo_text:>9} {difference:>11}")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vinebridge.bridge.check")
    parser.add_argument("--netlist", default=str(NETLIST), help="the netlist measured")
    parser.add_argument("--schematic", default=str(NETLIST),
                        help="the schematic netlist, which the servo's copy reduces")
    parser.add_argument("--wiring", action="store_true",
                        help="give the servo's copy the wiring capacitance of the measured "
                             "(extracted) netlist")
    parser.add_argument("--work", default=str(WORK))
    args = parser.parse_args(argv)
    work = Path(args.work)
    try:
        for path in (args.netlist, args.schematic):
            if not Path(path).is_file():
                raise CheckError(f"{path}: no such netlist")
        work.mkdir(parents=True, exist_ok=True)
        code = balance_code(work, args.netlist)
        arms = [measure_arms(work, args.netlist, temp, code) for temp in TEMPS]
        lines, failures = compare(arms)
        if not failures:
            capacitance = None
            if args.wiring:
                capacitance = wiring.of_netlist(args.netlist, Bridge())
                named = [farads for (kind, _), farads in capacitance.items()
                         if kind == wiring.BLOCK]
                print("wiring of the servo's copy: " + ", ".join(
                    f"{array} {group} {farads * 1e12:.3f} pF"
                    for (array, group), farads in sorted(capacitance.items())
                    if array != wiring.BLOCK)
                    + f"; {len(named)} named nets {sum(named) * 1e12:.3f} pF")
            reduced, copy, fit = fitted_copy(work, args.schematic, code, capacitance, arms)
            failures = compare_reduction(arms, copy)
            print("reduced copy fitted to the measured arms: " + ", ".join(
                f"{section} bars x{scale:.5f} with {series:.1f} Ohm of wire"
                for section, (scale, series) in fit.items()))
            print(f"reduced copy: arms within {largest_reduction_gap(arms, copy):.2g} "
                  f"of the measured netlist's (at most {REDUCTION_AGREEMENT:g})")
        if not failures:
            lines, failures = compare(arms, run_servos(work, reduced, code))
    except (CheckError, benches.BenchError, figures.FigureError, servo.ServoError,
            equation.EquationError, wiring.WiringError, OSError) as error:
        print(f"{FAILED}: {error}")
        return 1
    print(f"equation (3) at code {code}, typical corner, {VDD:g} V")
    print("\n".join(lines))
    for failure in failures:
        print(f"{FAILED}: {failure}")
    if failures:
        return 1
    print("equation (3) check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
