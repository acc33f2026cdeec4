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
from pathlib import Path

from .. import spice
from . import benches, equation, figures, servo, wiring
from .arms import ArmsError, measure_arms
from .common import NETLIST, TEMPS, VDD, typical_header
from .schematic import Bridge
from .servo import REDUCTION_AGREEMENT, compare_reduction, fitted_copy, largest_reduction_gap

DC_AGREEMENT = 1e-3
SERVO_AGREEMENT = 0.03
WORK = Path("build/equation3")
SERVO_TIMEOUT = 1800
FAILED = "equation (3) check: FAIL"


class CheckError(RuntimeError):
    """A run is missing, unparsed or out of agreement; the message says which."""


def balance_code(folder, netlist):
    """The code nearest mu = 0.5 at 37.5 degC, over every code."""
    setting = benches.Setting(typical_header(folder, 37.5), Path(netlist).resolve(),
                              Path(folder), VDD, 37.5)
    return benches.Runner(setting, "balance").balance(window=(0, benches.CODES)).code


def run_servos(folder, reduced, code):
    """The servo at every temperature at once, one ngspice each."""
    periods = servo.SETTLE_PERIODS + servo.COUNT_PERIODS + 1

    def one(temp):
        run = Path(folder) / f"servo_{temp:g}"
        deck = servo.servo_deck(typical_header(folder, temp), reduced.resolve(), VDD, code,
                                temp, periods)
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
    except (CheckError, ArmsError, benches.BenchError, figures.FigureError,
            servo.ServoError, equation.EquationError, wiring.WiringError, OSError) as error:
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
