# ---------------------------------------------------------------------------
# tech.py  SG13G2 layers, grid and layout rule values
# ---------------------------------------------------------------------------
"""Layers and rule values of IHP SG13G2.

Rule values are in micrometres and carry the names of the "SG13G2 Layout
Rules" document (sections 5.8 to 5.19 and 6.x).  Each value is written once.
"""

import os
from pathlib import Path

KIT = "ihp-sg13g2"
GRID = 0.005

# ---------------------------------------------------------------- rules
RULES = {
    "Gat.b":  0.18,   # GatPoly space or notch
    "Cnt.a":  0.16,   # Cont width, min and max
    "Cnt.b":  0.18,   # Cont space
    "Cnt.d":  0.07,   # GatPoly enclosure of Cont
    "M1.a":   0.16,   # Metal1 width
    "M1.b":   0.18,   # Metal1 space or notch
    "M1.c1":  0.05,   # Metal1 endcap enclosure of Cont
    "M1.e":   0.22,   # Metal1 space, one line wider than 0.3 um
    "V1.a":   0.19,   # Via1 width, min and max
    "V1.b":   0.22,   # Via1 space
    "V1.c1":  0.05,   # Metal1 endcap enclosure of Via1
    "M2.a":   0.20,   # Metal2 width
    "M2.b":   0.21,   # Metal2 space or notch
    "M2.c1":  0.05,   # Metal2 endcap enclosure of Via1
    "M2.e":   0.24,   # Metal2 space, one line wider than 0.39 um
    "Sal.d":  0.20,   # SalBlock space to unrelated GatPoly
    "Rsil.a": 0.50,   # rsil GatPoly width
    "Rsil.b": 0.12,   # rsil RES space to Cont
    "Rsil.f": 0.50,   # rsil RES length
    "Rppd.a": 0.50,   # rppd GatPoly width
    "Rppd.c": 0.20,   # rppd SalBlock space to Cont, min and max
    "Rppd.d": 0.18,   # rppd EXTBlock enclosure of GatPoly
    "Rppd.e": 0.50,   # rppd SalBlock length
    "Rhi.a":  0.50,   # rhigh GatPoly width
    "Rhi.d":  0.20,   # rhigh SalBlock space to Cont, min and max
    "Rhi.e":  0.18,   # rhigh EXTBlock enclosure of GatPoly
    "Rhi.f":  0.50,   # rhigh SalBlock length
    "Act.b":  0.21,   # Activ space or notch
    "Act.c":  0.23,   # Activ drain/source extension
    "Cnt.c":  0.07,   # Activ enclosure of Cont
    "Cnt.e":  0.14,   # Cont on GatPoly space to Activ
    "Cnt.f":  0.11,   # Cont on Activ space to GatPoly
    "Gat.a3": 0.45,   # 3.3 V NFET channel length
    "Gat.a4": 0.40,   # 3.3 V PFET channel length
    "Gat.c":  0.18,   # GatPoly endcap over Activ
    "Gat.d":  0.07,   # GatPoly space to Activ
    "M1.d":   0.09,   # Metal1 area, um2
    "NW.c1":  0.62,   # NWell enclosure of P+Activ in ThickGateOx
    "NW.d1":  0.62,   # NWell space to N+Activ in ThickGateOx
    "NW.e1":  0.62,   # NWell enclosure of its tie in ThickGateOx
    "NW.f1":  0.62,   # NWell space to substrate tie in ThickGateOx
    "pSD.j1": 0.40,   # pSD space to NFET gate in ThickGateOx
    "LU.d":   6.00,   # tie Activ extension beyond Cont, max
    "NW.d":   0.31,   # NWell space to N+Activ outside ThickGateOx
    "TGO.a":  0.27,   # ThickGateOx extension over Activ
    "TGO.b":  0.27,   # ThickGateOx space to Activ outside it
    "TGO.d":  0.34,   # ThickGateOx space to a gate outside it
}

# Magic's cifoutput grows SalBlock 0.2 um sideways from an unsalicided
# resistor body (SBLK in ihp-sg13g2-cifout.tech).
SALBLOCK_SIDE = 0.20

# ---------------------------------------------------------------- layers
# Magic type names of the kit's technology file
MAGIC = {
    "nwell":     "nwell",
    "hvndiff":   "hvndiff",
    "hvpdiff":   "hvpdiff",
    "hvndiffc":  "hvndiffc",
    "hvpdiffc":  "hvpdiffc",
    "hvptap":    "hvpsubdiff",
    "hvntap":    "hvnsubdiff",
    "hvptapc":   "hvpsubdiffcont",
    "hvntapc":   "hvnsubdiffcont",
    "poly":      "poly",
    "polycont":  "polycont",
    "rsil":      "rsil",
    "rppd":      "rppd",
    "rhigh":     "rhigh",
    "metal1":    "metal1",
    "via1":      "via1",
    "metal2":    "metal2",
    "via2":      "via2",
    "metal3":    "metal3",
    "via3":      "via3",
    "metal4":    "metal4",
    "ndiff":     "ndiff",
    "ndiffc":    "ndiffc",
    "ptap":      "psubdiff",
    "ptapc":     "psubdiffcont",
}

# GDS layer and datatype pairs
GDS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "nSD":        (7, 0),
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 25),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "RES":        (24, 0),
    "SalBlock":   (28, 0),
    "NWell":      (31, 0),
    "Metal2":     (10, 0),
    "EXTBlock":   (111, 0),
    "PolyRes":    (128, 0),
}

# ---------------------------------------------------------------- resistors
# model name, Magic body type and the rules that bound each unsalicided
# or salicided bar
RESISTORS = {
    "rsil":  {"magic": "rsil",  "min_w": RULES["Rsil.a"], "min_l": RULES["Rsil.f"],
              "cont_space": RULES["Rsil.b"], "salblock": False},
    "rppd":  {"magic": "rppd",  "min_w": RULES["Rppd.a"], "min_l": RULES["Rppd.e"],
              "cont_space": RULES["Rppd.c"], "salblock": True},
    "rhigh": {"magic": "rhigh", "min_w": RULES["Rhi.a"],  "min_l": RULES["Rhi.f"],
              "cont_space": RULES["Rhi.d"], "salblock": True},
}


def pdk_root():
    """The kit's folder under PDK_ROOT; fails when it is not installed."""
    root = os.environ.get("PDK_ROOT", "")
    advice = f"Set PDK_ROOT to the folder that holds the {KIT} kit."
    if not root:
        raise FileNotFoundError(f"PDK_ROOT is not set. {advice}")
    path = Path(root) / KIT
    if not path.is_dir():
        raise FileNotFoundError(f"PDK_ROOT={root} holds no {KIT} folder. {advice}")
    return path


def kit_environment():
    """The process environment with this kit selected for the kit's tools."""
    environment = dict(os.environ)
    environment.update(PDK=KIT, PDK_ROOT=str(pdk_root().parent))
    return environment


def on_grid(value):
    """Round a coordinate in micrometres to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)
