# ---------------------------------------------------------------------------
# resistor_array.py  interdigitated unit-resistor array primitive
# ---------------------------------------------------------------------------
"""Unit-resistor arrays in rsil, rppd or rhigh.

Straight unit bars stand side by side in one row.  The pattern string
orders the groups along the row (ABAB, ABBA, ...) and is repeated until
every unit is placed.  Each group's units are joined in series by metal
straps, alternately at the top and the bottom of the row, so every
junction is a strap on Metal2 and can be tapped.  Dummy bars close both
ends of the row, with both heads tied to the port `dum`.

Group g with n units has the nets g0 (start) to gn (end); g1 to g(n-1)
are the junctions.
"""

from dataclasses import dataclass, field

from ..netlist import Circuit, Instance, Port
from ..tech import RESISTORS, on_grid


class ArrayError(ValueError):
    """Bad parameters; the message names the parameter or the rule."""


@dataclass
class ResistorArray:
    name: str
    model: str
    w: float                  # bar width, um
    l: float                  # body length, um
    units: dict               # group letter -> units in series
    pattern: str = "AB"
    dummies: int = 1          # dummy bars at each end of the row
    body: str = "sub!"        # substrate net of every bar
    taps: bool = True         # every junction is a port
    description: str = ""
    _order: list = field(default=None, init=False, repr=False)

    def __post_init__(self):
        self.validate()

    # ------------------------------------------------------------ checks
    def validate(self):
        if self.model not in RESISTORS:
            raise ArrayError(f"model: unknown resistor model '{self.model}', "
                             f"expected one of {', '.join(sorted(RESISTORS))}")
        rule = RESISTORS[self.model]
        if not isinstance(self.w, (int, float)) or self.w < rule["min_w"] - 1e-9:
            raise ArrayError(f"w: {self.w} um is under the minimum width "
                             f"{rule['min_w']} um of {self.model}")
        if not isinstance(self.l, (int, float)) or self.l < rule["min_l"] - 1e-9:
            raise ArrayError(f"l: {self.l} um is under the minimum length "
                             f"{rule['min_l']} um of {self.model}")
        if on_grid(self.w) != round(self.w, 4) or on_grid(self.l) != round(self.l, 4):
            raise ArrayError("w, l: not on the 0.005 um grid")
        if not self.units:
            raise ArrayError("units: no groups given")
        for group, count in self.units.items():
            if not (isinstance(group, str) and len(group) == 1 and group.isalpha()
                    and group.isupper()):
                raise ArrayError(f"units: group name '{group}' must be one capital letter")
            if not isinstance(count, int) or count < 1:
                raise ArrayError(f"units: group {group} has {count} units, needs at least 1")
        if not isinstance(self.dummies, int) or self.dummies < 1:
            raise ArrayError(f"dummies: {self.dummies}, every row end needs a dummy bar")
        if not self.pattern or set(self.pattern) != set(self.units):
            raise ArrayError(f"pattern: '{self.pattern}' does not name exactly the groups "
                             f"{''.join(sorted(self.units))}")
        repeats = None
        for group, count in self.units.items():
            per_pass = self.pattern.count(group)
            if count % per_pass:
                raise ArrayError(f"pattern: '{self.pattern}' places {per_pass} units of {group} "
                                 f"per pass, which does not divide its {count} units")
            if repeats is None:
                repeats = count // per_pass
            elif repeats != count // per_pass:
                raise ArrayError(f"pattern: '{self.pattern}' does not match the unit counts "
                                 f"{self.units}")
        self._order = list(self.pattern * repeats)

    # ------------------------------------------------------------ logical view
    def order(self):
        """Group letter of every active bar, left to right."""
        return list(self._order)

    def groups(self):
        return sorted(self.units)

    def net(self, group, index):
        return f"{group.lower()}{index}"

    def ports(self):
        names = []
        for group in self.groups():
            count = self.units[group]
            indices = range(count + 1) if self.taps else (0, count)
            names += [self.net(group, index) for index in indices]
        names.append("dum")
        return names

    def circuit(self):
        """Ports and devices, from the parameters alone."""
        instances = []
        params = {"w": f"{self.w}e-6", "l": f"{self.l}e-6", "m": "1", "b": "0"}
        for group in self.groups():
            for unit in range(self.units[group]):
                instances.append(Instance(
                    name=f"R{group}{unit + 1}", symbol=self.model,
                    pins={"P": self.net(group, unit), "M": self.net(group, unit + 1)},
                    params=dict(params, body=self.body)))
        for side in ("L", "R"):
            for index in range(self.dummies):
                instances.append(Instance(
                    name=f"RD{side}{index + 1}", symbol=self.model,
                    pins={"P": "dum", "M": "dum"}, params=dict(params, body=self.body)))
        ports = [Port(name) for name in self.ports()]
        return Circuit(self.name, ports, instances, self.description)
