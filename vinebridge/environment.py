# ---------------------------------------------------------------------------
# environment.py  a bench's corner and files from signoff
# ---------------------------------------------------------------------------
import os
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .models import CORNERS


@dataclass(frozen=True)
class Setting:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    res: str = "typ"

    @classmethod
    def from_environment(cls, environ=os.environ, error=RuntimeError):
        """The setting of one run of a command bench; anything missing or
        garbled raises error."""
        def value(name):
            text = environ.get(name, "").strip()
            if not text:
                raise error(f"{name}: not set in the environment")
            return text

        paths = {}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            path = Path(value(name))
            if not path.is_file():
                raise error(f"{name}: {path} is not a file")
            paths[name] = path
        folder = Path(value("SIGNOFF_DIR"))
        if not folder.is_dir():
            raise error(f"SIGNOFF_DIR: {folder} is not a folder")
        numbers = {name: spice.number(value(name), name, error)
                   for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP")}
        res = value("SIGNOFF_RES")
        if res not in CORNERS:
            raise error(f"SIGNOFF_RES: '{res}' is not one of {', '.join(CORNERS)}")
        return cls(paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], folder,
                   numbers["SIGNOFF_VDD"], numbers["SIGNOFF_TEMP"], res)
