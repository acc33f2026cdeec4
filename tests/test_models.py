# ---------------------------------------------------------------------------
# test_models.py  model-card resistance against ngspice
# ---------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess

import pytest

from vinebridge.models import CORNER_FILE, MODEL_FILE, MODEL_FOLDER, ModelCard, ModelError
from vinebridge.tech import pdk_root

# ngspice agrees to about 1e-6 here; 0.01 % still catches any wrong term
TOLERANCE = 1e-4

BARS = [
    ("rsil",  0.5, 142.5),
    ("rsil",  0.5, 50.0),
    ("rsil",  2.0, 1.0),
    ("rppd",  1.0, 7.5),
    ("rppd",  0.5, 50.0),
    ("rppd",  2.0, 1.0),
    ("rhigh", 1.0, 4.75),
    ("rhigh", 0.5, 50.0),
    ("rhigh", 2.0, 1.0),
]

CONDITIONS = [
    ("typ", 27.0),
    ("typ", 37.5),
    ("typ", 47.5),
    ("bcs", 37.5),
    ("wcs", 37.5),
    ("bcs", 125.0),
    ("wcs", -40.0),
]


@pytest.fixture(scope="module")
def card():
    return ModelCard.load()


# ---------------------------------------------------------------- ngspice
def simulate(folder, corner, temp_c, bars):
    """Resistance of every bar from one ngspice operating point."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the model card cannot be compared")
    kit = pdk_root()
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder)

    # 1 mV keeps the r3_cmc depletion and velocity terms out of the value
    deck = ["* single resistor bars", f".lib cornerRES.lib res_{corner}"]
    for index, (model, w, l) in enumerate(bars):
        deck += [f"V{index} n{index} 0 1m",
                 f"XR{index} n{index} 0 0 {model} w={w}u l={l}u"]
    deck += [f".temp {temp_c}", ".control", "op"]
    deck += [f"let r{index} = 1m/(-i(V{index}))" for index in range(len(bars))]
    deck += [f"print r{index}" for index in range(len(bars))]
    deck += [".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")

    # The machine sets PDK to another kit, which breaks the kit's .spiceinit.
    environ = dict(os.environ, PDK=kit.name, PDK_ROOT=str(kit.parent))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environ,
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"Error|error:", output), output

    values = {}
    for name, value in re.findall(r"^r(\d+)\s*=\s*(\S+)\s*$", output, re.M):
        values[int(name)] = float(value)
    assert sorted(values) == list(range(len(bars))), output
    return [values[index] for index in range(len(bars))]


@pytest.mark.parametrize("corner, temp_c", CONDITIONS)
def test_card_matches_ngspice(card, tmp_path, corner, temp_c):
    simulated = simulate(tmp_path, corner, temp_c, BARS)
    for (model, w, l), value in zip(BARS, simulated):
        computed = card.resistance(model, w, l, temp_c, corner)
        assert computed == pytest.approx(value, rel=TOLERANCE), (model, w, l)


def test_card_matches_kit_examples(card):
    assert card.resistance("rsil", 0.5, 50) == pytest.approx(691.08, abs=0.01)
    assert card.resistance("rsil", 0.5, 100) == pytest.approx(1364.15, abs=0.01)
    assert card.resistance("rhigh", 1, 50) == pytest.approx(74073, abs=1)
    assert card.resistance("rhigh", 1, 100) == pytest.approx(147986, abs=1)
    assert card.resistance("rhigh", 0.5, 50) == pytest.approx(162225, abs=1)
    assert card.resistance("rppd", 1, 50) == pytest.approx(12915.85, abs=0.01)


def test_sheet_by_corner(card):
    assert card.sheet("rsil", "typ") == 7.0
    assert card.sheet("rppd", "bcs") == 234.0
    assert card.sheet("rhigh", "wcs") == 1700.0
    assert card.sheet("rhigh", "bcs") < card.sheet("rhigh", "typ") < card.sheet("rhigh", "wcs")


def test_missing_tc2rc_is_zero(card):
    assert card.model("rppd").tc2rc == 0.0
    assert card.model("rsil").tc2rc != 0.0


def test_temperature_moves_body_and_ends(card):
    # rhigh falls and rsil rises with temperature
    assert card.resistance("rhigh", 1, 4.75, 47.5) < card.resistance("rhigh", 1, 4.75, 27)
    assert card.resistance("rsil", 0.5, 142.5, 47.5) > card.resistance("rsil", 0.5, 142.5, 27)


# ---------------------------------------------------------------- bad queries
def test_unknown_model(card):
    with pytest.raises(ModelError, match=r"^model: .*'rpoly'"):
        card.resistance("rpoly", 1, 10)
    with pytest.raises(ModelError, match=r"^model: "):
        card.sheet("rpoly", "typ")


def test_unknown_corner(card):
    with pytest.raises(ModelError, match=r"^corner: .*'fast'"):
        card.resistance("rsil", 1, 10, corner="fast")
    with pytest.raises(ModelError, match=r"^corner: "):
        card.sheet("rsil", "res_typ")


@pytest.mark.parametrize("name, w, l", [
    ("w_um", 0, 10), ("w_um", -0.5, 10), ("w_um", math.nan, 10), ("w_um", math.inf, 10),
    ("l_um", 1, 0), ("l_um", 1, -2), ("l_um", 1, math.nan), ("w_um", "1", 10),
])
def test_bad_geometry(card, name, w, l):
    with pytest.raises(ModelError, match=rf"^{name}: "):
        card.resistance("rsil", w, l)


def test_no_effective_width(card):
    with pytest.raises(ModelError, match=r"^w_um: .*effective width"):
        card.resistance("rhigh", 0.05, 10)


def test_bad_temperature(card):
    with pytest.raises(ModelError, match=r"^temp_c: "):
        card.resistance("rsil", 1, 10, temp_c=math.nan)


# ---------------------------------------------------------------- bad kit files
def kit_copy(tmp_path):
    """The kit's two card files in a kit tree of their own."""
    source = pdk_root() / MODEL_FOLDER
    folder = tmp_path / "kit" / MODEL_FOLDER
    folder.mkdir(parents=True)
    for name in (MODEL_FILE, CORNER_FILE):
        shutil.copy(source / name, folder / name)
    return tmp_path / "kit", folder


def test_nokit():
    with pytest.raises(ModelError, match=r"^kit_root: .*nokit"):
        ModelCard.load(kit_root=pdk_root().parent / "nokit")


def test_copy_loads_like_kit(card, tmp_path):
    root, _ = kit_copy(tmp_path)
    copy = ModelCard.load(kit_root=root)
    assert copy.resistors == card.resistors
    assert copy.sheets == card.sheets


@pytest.mark.parametrize("name", [MODEL_FILE, CORNER_FILE])
def test_missing_file(tmp_path, name):
    root, folder = kit_copy(tmp_path)
    (folder / name).unlink()
    with pytest.raises(ModelError, match=rf"^{re.escape(name)}: not found"):
        ModelCard.load(kit_root=root)


GARBLED = [
    (MODEL_FILE,  "+xw=0.01\n",                  "",                       "xw"),
    (MODEL_FILE,  "+xw=-0.04\n",                 "+xw=narrow\n",           "xw"),
    (MODEL_FILE,  "+rzspec=80e-6\n",             "+rzspec=abc\n",          "rzspec"),
    (MODEL_FILE,  "+rzspec=35e-6\n",             "",                       "rzspec"),
    (MODEL_FILE,  "+weff=w-0.04e-6\n",           "+weff=w*0.96\n",         "weff"),
    (MODEL_FILE,  "+weff=w+0.006e-6\n",          "",                       "weff"),
    (MODEL_FILE,  "+tc1=170e-6\n",               "+tc1=fast\n",            "tc1"),
    (MODEL_FILE,  "+tc2=0.3e-6\n",               "",                       "tc2"),
    (MODEL_FILE,  "+tc1rc=-950e-6\n",            "",                       "tc1rc"),
    (MODEL_FILE,  "+tc2rc=2.1e-6\n",             "+tc2rc=2.1e-6.5\n",      "tc2rc"),
    (MODEL_FILE,  "+rsh=rsh_rsil\n",             "+rsh=7\n",               "rsh"),
    (MODEL_FILE,  ".subckt rhigh 1 2 bn",        ".subckt rhi 1 2 bn",     "model"),
    (MODEL_FILE,  ".model res_rppd r3_cmc",      ".model res_rppd r2_cmc", "model"),
    (CORNER_FILE, "  .param rsh_rppd  = 234.0\n", "",                      "rsh_rppd"),
    (CORNER_FILE, "  .param rsh_rsil  = 7.98\n", "  .param rsh_rsil  = 7.98.1\n", "rsh_rsil"),
    (CORNER_FILE, "  .param rsh_rhigh = 1360\n", "  .param rsh_rhigh = -1360\n", "rsh_rhigh"),
    (CORNER_FILE, ".LIB res_wcs\n",              ".LIB res_worst\n",       "corner"),
]


@pytest.mark.parametrize("name, old, new, parameter", GARBLED)
def test_garbled_file(tmp_path, name, old, new, parameter):
    root, folder = kit_copy(tmp_path)
    path = folder / name
    text = path.read_text()
    assert old in text, f"kit text changed, '{old.strip()}' no longer in {name}"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ModelError, match=rf"^{parameter}: "):
        ModelCard.load(kit_root=root)


@pytest.mark.parametrize("name", [MODEL_FILE, CORNER_FILE])
def test_empty_file(tmp_path, name):
    root, folder = kit_copy(tmp_path)
    (folder / name).write_text("* nothing here\n")
    with pytest.raises(ModelError, match=r"^(model|corner): "):
        ModelCard.load(kit_root=root)


def test_kit_missing_under_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ModelError, match=r"^kit_root: "):
        ModelCard.load()
