# ---------------------------------------------------------------------------
# common.py  model headers and paths shared by the bridge's runs
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

from ..tech import pdk_root

NETLIST = Path("build/spice/wheatstone_bridge.spice")
VDD = 3.3
TEMPS = (27.5, 37.5, 47.5)            # equation (3) and the servo's fit
BLOCK_WIRING = "block"                # wiring key of a named net of the block

LIBRARIES = (("cornerMOSlv.lib", "mos_{process}"), ("cornerMOShv.lib", "mos_{process}"),
             ("cornerRES.lib", "res_{res}"), ("cornerCAP.lib", "cap_typ"),
             ("cornerHBT.lib", "hbt_typ"))


@dataclass(frozen=True)
class Corner:
    process: str
    res: str
    vdd: float
    temp: float


TYPICAL = Corner("tt", "typ", VDD, 37.5)


def models():
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def header(folder, corner, seed=None, name="header.spice"):
    """Models at the corner, mismatch sections with the seed of a sample."""
    suffix = "" if seed is None else "_mismatch"
    lines = [f".lib {models() / library} {section.format(**corner.__dict__)}{suffix}"
             for library, section in LIBRARIES]
    lines += [f".lib {models() / 'cornerDIO.lib'} dio_tt",
              f".option seed={1 if seed is None else seed}",
              f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ""]
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path.resolve()


def typical_header(folder, temp):
    """The typical corner at another temperature, one file for each."""
    corner = Corner(TYPICAL.process, TYPICAL.res, VDD, temp)
    return header(folder, corner, name=f"header_{temp:g}.spice")
