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

from ..magic import MagicScript
from ..netlist import Circuit, Instance, Port
from ..tech import RESISTORS, RULES, SALBLOCK_SIDE, on_grid

# ---------------------------------------------------------------- geometry
STUB = 0.28                    # Metal1 riser from a head to its track
TRACK = 0.30                   # Metal2 strap width
TRACK_SPACE = 0.30
TRACK_GAP = 0.30               # head pad to the first track
VIA = 0.20                     # Via1 region, one 0.19 um cut
END_STRAP = 0.60               # Metal2 length at a group's free end


class ArrayError(ValueError):
    """Bad parameters; the message names the parameter or the rule."""


def interleave(units):
    """A pattern that places every unit once, each group spread evenly
    along the row, for groups whose counts share no pattern."""
    if not units or any(not isinstance(count, int) or count < 1 for count in units.values()):
        raise ArrayError(f"units: {units} needs one or more units in every group")
    total = sum(units.values())
    placed = {group: 0 for group in units}
    pattern = []
    for position in range(total):
        # the group furthest behind its even share goes next
        group = max(sorted(units), key=lambda name: (position + 1) * units[name] / total
                    - placed[name])
        pattern.append(group)
        placed[group] += 1
    return "".join(pattern)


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
    body_port: bool = False   # the substrate net is a port, for use in a block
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
        if self.body_port:
            names.append(self.body)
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

    # ------------------------------------------------------------ layout
    def pitch(self):
        rule = RESISTORS[self.model]
        space = RULES["Gat.b"]
        if rule["salblock"]:
            space = max(space, SALBLOCK_SIDE + RULES["Sal.d"])
        return on_grid(self.w + space)

    def head(self):
        """Contact offset from the body and head length beyond the body."""
        offset = RESISTORS[self.model]["cont_space"]
        return offset, offset + RULES["Cnt.a"] + RULES["Cnt.d"]

    def bars(self):
        """(group or None for a dummy, unit index) of every bar, left to right."""
        placed = {group: 0 for group in self.units}
        row = [(None, index) for index in range(self.dummies)]
        for group in self._order:
            row.append((group, placed[group]))
            placed[group] += 1
        row += [(None, self.dummies + index) for index in range(self.dummies)]
        return row

    def layout(self):
        script = MagicScript(self.name, "vinebridge.primitives.resistor_array")
        pitch = self.pitch()
        offset, head = self.head()
        enclosure = RULES["Cnt.d"]
        endcap = RULES["M1.c1"]
        groups = self.groups()
        track_pitch = TRACK + TRACK_SPACE

        def track_y(index, top):
            if top:
                return self.l + head + TRACK_GAP + index * track_pitch
            return -head - TRACK_GAP - TRACK - index * track_pitch

        def centre(bar):
            return bar * pitch + self.w / 2

        def via(x, y):
            script.paint("via1", (x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))

        row = self.bars()
        heads = {}
        for bar, (group, unit) in enumerate(row):
            x0, x1 = bar * pitch, bar * pitch + self.w
            script.paint(self.model, (x0, 0, x1, self.l))
            for top in (False, True):
                y_body = self.l if top else 0
                sign = 1 if top else -1
                script.paint("poly", (x0, min(y_body, y_body + sign * head),
                                      x1, max(y_body, y_body + sign * head)))
                c_near = y_body + sign * offset
                c_far = c_near + sign * RULES["Cnt.a"]
                contact = (x0 + enclosure, min(c_near, c_far),
                           x1 - enclosure, max(c_near, c_far))
                script.paint("polycont", contact)
                pad = (contact[0] - endcap, contact[1] - endcap,
                       contact[2] + endcap, contact[3] + endcap)
                script.paint("metal1", pad)
                heads[(bar, top)] = pad

        # dummies: one riser over the bar from the lower pad to the top track
        dummy_track = track_y(len(groups), True)
        dummy_bars = [bar for bar, (group, _) in enumerate(row) if group is None]
        for bar in dummy_bars:
            x = centre(bar)
            script.paint("metal1", (x - STUB / 2, heads[(bar, False)][1],
                                    x + STUB / 2, dummy_track + TRACK))
            via(x, dummy_track + TRACK / 2)
        dummy_strap = (centre(dummy_bars[0]) - TRACK / 2, dummy_track,
                       centre(dummy_bars[-1]) + TRACK / 2, dummy_track + TRACK)
        script.paint("metal2", dummy_strap)

        # series straps, alternately top and bottom
        position = {(group, unit): bar for bar, (group, unit) in enumerate(row)
                    if group is not None}
        straps = {}
        for index, group in enumerate(groups):
            count = self.units[group]
            for node in range(count + 1):
                top = node % 2 == 1
                members = [unit for unit in (node - 1, node) if 0 <= unit < count]
                y = track_y(index, top)
                xs = []
                for unit in members:
                    bar = position[(group, unit)]
                    x = centre(bar)
                    pad = heads[(bar, top)]
                    riser = ((x - STUB / 2, pad[1], x + STUB / 2, y + TRACK) if top
                             else (x - STUB / 2, y, x + STUB / 2, pad[3]))
                    script.paint("metal1", riser)
                    via(x, y + TRACK / 2)
                    xs.append(x)
                if len(xs) == 1:
                    strap = (xs[0] - END_STRAP / 2, y, xs[0] + END_STRAP / 2, y + TRACK)
                else:
                    strap = (min(xs) - TRACK / 2, y, max(xs) + TRACK / 2, y + TRACK)
                script.paint("metal2", strap)
                straps[self.net(group, node)] = strap

        # ports, in the schematic's order; the substrate has no metal
        for name in self.ports():
            if self.body_port and name == self.body:
                continue
            if name == "dum":
                script.label(name, "metal2", dummy_strap)
            else:
                script.label(name, "metal2", straps[name])
        if not self.taps:
            for name, strap in straps.items():
                if name not in self.ports():
                    script.label(name, "metal2", strap, port=False)
        return script
