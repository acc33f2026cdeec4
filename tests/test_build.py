# ---------------------------------------------------------------------------
# test_build.py  cell build, GDS layer step and failure clean-up
# ---------------------------------------------------------------------------
import klayout.db as db
import pytest

from vinebridge import build, gdsfix, magic, xschem
from vinebridge.primitives import ResistorArray
from vinebridge.tech import GDS, RULES

SMALL = {
    "rsil":  ResistorArray("small_rsil", "rsil", 0.5, 10.0, {"A": 2, "B": 2}, "AB"),
    "rppd":  ResistorArray("small_rppd", "rppd", 1.0, 7.5, {"A": 2, "B": 2}, "AB"),
    "rhigh": ResistorArray("small_rhigh", "rhigh", 1.0, 4.75, {"A": 2, "B": 2}, "ABBA"),
}


def region(path, name):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = db.Region(top.begin_shapes_rec(layout.layer(*GDS[name])))
    found.merge()
    return found, layout.dbu


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    return {model: build.build_cell(cell, out) for model, cell in SMALL.items()}


# ---------------------------------------------------------------- views
@pytest.mark.parametrize("model", SMALL)
def test_every_view_is_made(built, model):
    for view, path in built[model].items():
        assert path.is_file() and path.stat().st_size > 0, view


@pytest.mark.parametrize("model", SMALL)
def test_netlist_has_every_unit_and_dummy(built, model):
    text = built[model]["netlist"].read_text()
    cell = SMALL[model]
    assert f".subckt {cell.name} {' '.join(cell.ports())}" in text
    devices = [line for line in text.splitlines() if line.startswith("XR")]
    assert len(devices) == sum(cell.units.values()) + 2 * cell.dummies
    assert all(f" {model} w=" in line for line in devices)


# Two groups of 31 units give 32 taps each, as in the block's trim strings, and
# a .subckt line long enough for xschem to fold.
def test_trim_sized_array_netlist(tmp_path):
    cell = ResistorArray("trim_rhigh", "rhigh", 1.0, 4.75, {"A": 31, "B": 31}, "AB")
    netlist = build.build_cell(cell, tmp_path)["netlist"]
    ports, body = xschem.subckt_body(netlist.read_text(), cell.name)
    expected = [f"a{tap}" for tap in range(32)] + [f"b{tap}" for tap in range(32)] + ["dum"]
    assert ports == expected
    assert len(body) == 64
    assert all(line.startswith("XR") and " rhigh w=" in line for line in body)


# ---------------------------------------------------------------- layers added in KLayout
@pytest.mark.parametrize("model", ["rppd", "rhigh"])
def test_extblock_encloses_every_resistor(built, model):
    extblock, dbu = region(built[model]["gds"], "EXTBlock")
    poly, _ = region(built[model]["gds"], "GatPoly")
    assert not extblock.is_empty()
    grown = poly.sized(int(round(RULES["Rppd.d"] / dbu)))
    assert (grown - extblock).is_empty()


def test_rhigh_nsd_equals_psd(built):
    nsd, _ = region(built["rhigh"]["gds"], "nSD")
    psd, _ = region(built["rhigh"]["gds"], "pSD")
    assert not nsd.is_empty()
    assert (nsd ^ psd).is_empty()


def test_rppd_has_no_nsd(built):
    nsd, _ = region(built["rppd"]["gds"], "nSD")
    assert nsd.is_empty()


# ---------------------------------------------------------------- failures
def test_failed_netlist_leaves_nothing(tmp_path, monkeypatch):
    cell = SMALL["rsil"]
    build.build_cell(cell, tmp_path)

    def broken(*args, **kwargs):
        raise xschem.XschemError("netlist failed on purpose")

    monkeypatch.setattr(xschem, "netlist", broken)
    with pytest.raises(xschem.XschemError):
        build.build_cell(cell, tmp_path)
    assert not any(path.is_file() for path in build.outputs(tmp_path, cell.name).values())


def test_failed_magic_leaves_nothing(tmp_path, monkeypatch):
    cell = SMALL["rsil"]
    monkeypatch.setattr(magic, "magic_command", lambda script: ["false"])
    with pytest.raises(magic.MagicError):
        build.build_cell(cell, tmp_path)
    assert not any(tmp_path.rglob("*.*"))


def test_unknown_cell_is_refused(capsys):
    with pytest.raises(SystemExit):
        build.main(["--out", "unused", "no_such_cell"])
    assert "no_such_cell" in capsys.readouterr().err


def test_gdsfix_rejects_a_garbled_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a gds stream")
    with pytest.raises(gdsfix.GdsFixError):
        gdsfix.fix(garbled, tmp_path / "out.gds", {"rhigh": [(0, 0, 1, 5)]})


def test_gdsfix_rejects_a_missing_gds(tmp_path):
    with pytest.raises(gdsfix.GdsFixError):
        gdsfix.fix(tmp_path / "absent.gds", tmp_path / "out.gds", {"rhigh": [(0, 0, 1, 5)]})


def test_gdsfix_rejects_unknown_model(built, tmp_path):
    with pytest.raises(gdsfix.GdsFixError, match="nokit"):
        gdsfix.fix(built["rsil"]["gds"], tmp_path / "out.gds", {"nokit": [(0, 0, 1, 5)]})


def test_gdsfix_rejects_bodies_without_heads(built, tmp_path):
    with pytest.raises(gdsfix.GdsFixError, match="heads"):
        gdsfix.fix(built["rsil"]["gds"], tmp_path / "out.gds", {"rhigh": [(500, 500, 501, 505)]})
