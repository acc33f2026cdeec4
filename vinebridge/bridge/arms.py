# ---------------------------------------------------------------------------
# arms.py  arm resistances of the block from one DC run
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

from . import benches, equation, figures
from .common import VDD, typical_header


class ArmsError(RuntimeError):
    """The open-arm currents have the wrong sense; the message says where."""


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


def mean_resistance(first, second):
    """Two arms that the loop sees as one, by their mean conductance."""
    return 2 / (1 / first + 1 / second)


def measure_arms(folder, netlist, temp, code, nets=None):
    """Arm resistances with their switches, and mu from the levels, at code;
    nets are those of the nodeset, by default every driven net."""
    setting = benches.Setting(typical_header(folder, temp), Path(netlist).resolve(),
                              Path(folder), VDD, temp)
    runner = benches.Runner(setting, f"arms_{temp:g}", nets)
    run, _ = runner.run(benches.sweep_codes("arms", code, -1), start=benches.Start(code=code))
    high, low = benches.split_levels(benches.read_table(run / "arms.txt"), code, -1)
    half = VDD / 2
    arms = {}
    for level, table in (("high", high), ("low", low)):
        outp = figures.by_code(table, figures.OUTP)
        outn = figures.by_code(table, figures.OUTN)
        if outp[-1] <= 0 or outn[-1] >= 0:
            raise ArmsError(f"{temp:g} degC, level {level}: the open-arm currents "
                            f"{outp[-1]:.4g} A and {outn[-1]:.4g} A have the wrong sense")
        rp = mean_resistance((VDD - half) / outp[-1], half / -outn[-1])
        rn1 = figures.rn1_from_outp({code: outp[code]}, outp[-1], half)[code]
        rn2 = figures.rn2_from_outn({code: outn[code]}, outn[-1], VDD, half)[code]
        arms[level] = (rp, mean_resistance(rn1, rn2))
    row_high = [row for row in high if round(row[figures.SWEEP]) == code]
    row_low = [row for row in low if round(row[figures.SWEEP]) == code]
    mu_levels = figures.mu_by_code(row_high, row_low)[code]
    return Arms(temp, arms["low"][0], arms["high"][0], arms["low"][1], mu_levels)
