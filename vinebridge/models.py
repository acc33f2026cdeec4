# ---------------------------------------------------------------------------
# models.py  resistor values from the kit's ngspice model cards
# ---------------------------------------------------------------------------
"""Resistance of the kit's rsil, rppd and rhigh bars, read from its model cards.

The values come from resistors_mod.lib and cornerRES.lib in the installed
kit, read each time a card is loaded.  A straight bar (b = 0) at temperature
T has

    R = rsh * l / (w + dw + xw) * (1 + tc1 dT + tc2 dT^2)
      + 2 * rzspec / w * (1 + tc1rc dT + tc2rc dT^2),      dT = T - tnom

where dw is the subcircuit's width offset (weff = w + dw), xw the r3_cmc
width offset in micrometres and tnom 27 degC.  The end term assumes the
subcircuit's default postsim = 0 (schematic simulation).
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .tech import RESISTORS, pdk_root

MODELS = tuple(RESISTORS)
CORNERS = ("typ", "bcs", "wcs")
MODEL_FILE = "resistors_mod.lib"
CORNER_FILE = "cornerRES.lib"
MODEL_FOLDER = Path("libs.tech") / "ngspice" / "models"

# ngspice default, used when the model card sets no tnom
TNOM = 27.0

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")
ASSIGNMENT = re.compile(r"([a-z_]\w*)\s*=\s*(\S+)")
WIDTH_OFFSET = re.compile(r"^w\s*([+-])\s*(\S+)$")


class ModelError(ValueError):
    """Bad card or bad query; the message names the parameter or the file."""


@dataclass(frozen=True)
class Resistor:
    name: str
    sheet_parameter: str      # corner parameter that sets rsh
    width_offset: float       # subcircuit weff - w, um
    xw: float                 # r3_cmc width offset, um
    rzspec: float             # end resistance times width, Ohm m
    tc1: float
    tc2: float
    tc1rc: float
    tc2rc: float
    tnom: float


# ---------------------------------------------------------------- SPICE text
def spice_number(text, name, where):
    """A SPICE number with an optional scale suffix, such as 4.5e-6 or 80u."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ModelError(f"{name}: '{text}' in {where} is not a number")
    value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise ModelError(f"{name}: '{text}' in {where} is not a finite number")
    return value


def logical_lines(text):
    """Lines with continuations joined and comments removed, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if lines:
                lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)
    return [line.lower() for line in lines]


def assignments(line):
    return dict(ASSIGNMENT.findall(line))


def read_text(path):
    if not path.is_file():
        raise ModelError(f"{path.name}: not found at {path}")
    return path.read_text(errors="replace")


# ---------------------------------------------------------------- resistors_mod.lib
def subcircuits(lines):
    """Lines of every .subckt block, by subcircuit name."""
    blocks = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1:
            current = words[1]
            blocks[current] = []
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            blocks[current].append(line)
    return blocks


def parse_resistor(name, block, where):
    where = f"subckt {name} of {where}"
    params = {}
    models = []
    for line in block:
        if line.startswith(".param"):
            params.update(assignments(line))
        elif line.startswith(".model"):
            words = line.split()
            if len(words) >= 3 and words[2] == "r3_cmc":
                models.append((words[1], assignments(line)))
    if len(models) != 1:
        raise ModelError(f"model: subckt {name} holds {len(models)} r3_cmc models, "
                         f"expected one, in {where}")
    model_name, card = models[0]
    where_card = f"model {model_name} in {where}"

    def needed(table, key, place):
        if key not in table:
            raise ModelError(f"{key}: missing from {place}")
        return table[key]

    if spice_number(params.get("postsim", "0"), "postsim", where) != 0:
        raise ModelError(f"postsim: default is not 0 in {where}")

    weff = needed(params, "weff", where)
    match = WIDTH_OFFSET.match(weff)
    if not match:
        raise ModelError(f"weff: '{weff}' in {where} is not of the form w+offset")
    offset = spice_number(match.group(2), "weff", where) * 1e6
    if match.group(1) == "-":
        offset = -offset

    sheet_parameter = needed(card, "rsh", where_card)
    if not re.fullmatch(r"[a-z_]\w*", sheet_parameter):
        raise ModelError(f"rsh: '{sheet_parameter}' in {where_card} does not name "
                         f"a corner parameter")

    def number(table, key, place, default=None):
        if key not in table and default is not None:
            return default
        return spice_number(needed(table, key, place), key, place)

    return Resistor(
        name=name,
        sheet_parameter=sheet_parameter,
        width_offset=offset,
        xw=number(card, "xw", where_card),
        rzspec=number(params, "rzspec", where),
        tc1=number(card, "tc1", where_card),
        tc2=number(card, "tc2", where_card),
        tc1rc=number(card, "tc1rc", where_card),
        tc2rc=number(card, "tc2rc", where_card, default=0.0),
        tnom=number(card, "tnom", where_card, default=TNOM),
    )


# ---------------------------------------------------------------- cornerRES.lib
def library_sections(lines):
    """Parameters and included files of every .lib section, by section name."""
    sections = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".lib" and len(words) == 2:
            current = words[1]
            sections[current] = {"params": {}, "includes": []}
        elif words[0] == ".endl":
            current = None
        elif current is None:
            continue
        elif words[0] == ".param":
            sections[current]["params"].update(assignments(line))
        elif words[0] == ".include" and len(words) > 1:
            sections[current]["includes"].append(Path(words[1].strip("'\"")).name)
    return sections


# ---------------------------------------------------------------- card
class ModelCard:
    """Sheet resistances by corner and bar geometry terms by model."""

    def __init__(self, resistors, sheets, source):
        self.resistors = resistors       # model -> Resistor
        self.sheets = sheets             # corner -> model -> Ohm/sq
        self.source = source

    @classmethod
    def load(cls, kit_root=None):
        """Read the cards of the kit at kit_root (the installed SG13G2 if None)."""
        try:
            root = pdk_root() if kit_root is None else Path(kit_root)
        except FileNotFoundError as error:
            raise ModelError(f"kit_root: {error}") from None
        if not root.is_dir():
            raise ModelError(f"kit_root: no kit folder at {root}")
        folder = root / MODEL_FOLDER
        return cls.from_files(folder / MODEL_FILE, folder / CORNER_FILE)

    @classmethod
    def from_files(cls, model_path, corner_path):
        model_path, corner_path = Path(model_path), Path(corner_path)
        blocks = subcircuits(logical_lines(read_text(model_path)))
        resistors = {}
        for name in MODELS:
            if name not in blocks:
                raise ModelError(f"model: subckt {name} missing from {model_path}")
            resistors[name] = parse_resistor(name, blocks[name], model_path)

        sections = library_sections(logical_lines(read_text(corner_path)))
        sheets = {}
        for corner in CORNERS:
            section = f"res_{corner}"
            where = f"section {section} of {corner_path}"
            if section not in sections:
                raise ModelError(f"corner: {where} missing")
            if MODEL_FILE.lower() not in sections[section]["includes"]:
                raise ModelError(f"corner: {where} does not include {MODEL_FILE}")
            params = sections[section]["params"]
            sheets[corner] = {}
            for name, resistor in resistors.items():
                key = resistor.sheet_parameter
                if key not in params:
                    raise ModelError(f"{key}: missing from {where}")
                value = spice_number(params[key], key, where)
                if value <= 0:
                    raise ModelError(f"{key}: {value} in {where} is not positive")
                sheets[corner][name] = value
        return cls(resistors, sheets, (model_path, corner_path))

    # ------------------------------------------------------------ queries
    def corners(self):
        return list(self.sheets)

    def model(self, model):
        if model not in self.resistors:
            raise ModelError(f"model: unknown resistor model '{model}', expected one of "
                             f"{', '.join(sorted(self.resistors))}")
        return self.resistors[model]

    def sheet(self, model, corner="typ"):
        """Sheet resistance in Ohm per square."""
        resistor = self.model(model)
        if corner not in self.sheets:
            raise ModelError(f"corner: unknown resistor corner '{corner}', expected one of "
                             f"{', '.join(self.sheets)}")
        return self.sheets[corner][resistor.name]

    def resistance(self, model, w_um, l_um, temp_c=27.0, corner="typ"):
        """Resistance in Ohm of one straight bar, w and l in um."""
        resistor = self.model(model)
        rsh = self.sheet(model, corner)
        for name, value in (("w_um", w_um), ("l_um", l_um)):
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ModelError(f"{name}: {value!r} is not a positive length")
        if not isinstance(temp_c, (int, float)) or not math.isfinite(temp_c):
            raise ModelError(f"temp_c: {temp_c!r} is not a temperature")

        width = w_um + resistor.width_offset + resistor.xw
        if width <= 0:
            raise ModelError(f"w_um: {w_um} um leaves no effective width for {model}")

        delta = temp_c - resistor.tnom
        body = rsh * l_um / width * (1 + resistor.tc1 * delta + resistor.tc2 * delta ** 2)
        end = 2 * resistor.rzspec / (w_um * 1e-6) * (
            1 + resistor.tc1rc * delta + resistor.tc2rc * delta ** 2)
        return body + end
