# ---------------------------------------------------------------------------
# test_contacts.py  Cont count check of heads, columns and ties
# ---------------------------------------------------------------------------
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from vinebridge import build
from vinebridge.bridge.layout import Block
from vinebridge.cells import CELLS
from vinebridge.checks.contacts import (ContactError, device_widths, expected_cuts, find_heads,
                                        load_regions, missing_count, parse_regions,
                                        region_count)
from vinebridge.primitives import ResistorArray, switches
from vinebridge.primitives.switches import cuts_along
from vinebridge.tech import GDS, GRID, KIT, RULES

ROOT = Path(__file__).resolve().parents[1]
FAULT_SCRIPT = ROOT / "tests" / "faults" / "missing_contact.py"
CASES = Path(__file__).resolve().parent / "cases" / "contacts"
BAD = CASES / "bad"

CUT = RULES["Cnt.a"]
SPACE = RULES["Cnt.b"]
ENCLOSURE = RULES["Cnt.d"]
BODY_LENGTH = 2.0
HEAD_LENGTH = 0.43
BAR_PITCH = 2.0

SMALL = {
    "rsil":  ResistorArray("contacts_rsil", "rsil", 0.5, 10.0, {"A": 1, "B": 1}, "AB"),
    "rppd":  ResistorArray("contacts_rppd", "rppd", 1.0, 7.5, {"A": 1, "B": 1}, "AB"),
    "rhigh": ResistorArray("contacts_rhigh", "rhigh", 1.0, 4.75, {"A": 1, "B": 1}, "AB"),
}


# ---------------------------------------------------------------- drawn cases
def draw(path, bars, cell="heads"):
    """bars: (width, bottom cuts, top cuts) left to right; a cut count is
    an int for one row or a tuple for rows stacked along the bar."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    layer = {name: layout.layer(*GDS[name]) for name in ("PolyRes", "GatPoly", "Cont")}

    for index, (width, *heads) in enumerate(bars):
        x0 = index * BAR_PITCH
        top.shapes(layer["PolyRes"]).insert(db.DBox(x0, 0, x0 + width, BODY_LENGTH))
        for head, rows in zip((-1, 1), heads):
            y_body = BODY_LENGTH if head > 0 else 0
            y_far = y_body + head * HEAD_LENGTH
            top.shapes(layer["GatPoly"]).insert(
                db.DBox(x0, min(y_body, y_far), x0 + width, max(y_body, y_far)))
            rows = rows if isinstance(rows, tuple) else (rows,)
            for row, count in enumerate(rows):
                near = y_body + head * (0.05 + row * (CUT + 0.02))
                for cut in range(count):
                    x = x0 + ENCLOSURE + cut * (CUT + SPACE)
                    top.shapes(layer["Cont"]).insert(
                        db.DBox(x, min(near, near + head * CUT), x + CUT,
                                max(near, near + head * CUT)))
    layout.write(str(path))
    return path


def check(*paths):
    return subprocess.run([sys.executable, "-m", "vinebridge.checks.contacts",
                           *map(str, paths)], cwd=ROOT, capture_output=True, text=True)


def count_of(done):
    assert done.returncode == 0, done.stderr
    found = re.findall(r"(?m)^missing_count = (\d+)$", done.stdout)
    assert len(found) == 1, done.stdout
    return int(found[0])


# ---------------------------------------------------------------- rules
def test_cut_count_across_rsil_and_rhigh_heads():
    assert expected_cuts(RULES["Rsil.a"]) == 1
    assert expected_cuts(1.0) == 3


def test_cut_count_steps_at_the_limit():
    # 2 * 0.07 + 3 * 0.16 + 2 * 0.18 = 0.98 um holds three cuts
    assert expected_cuts(0.98) == 3
    assert expected_cuts(0.98 - GRID) == 2


# ---------------------------------------------------------------- drawn heads
def test_full_heads_give_zero(tmp_path):
    path = draw(tmp_path / "full.gds", [(0.5, 1, 1), (1.0, 3, 3), (1.0, 3, 3)])
    count, heads = missing_count([path])
    assert count == 0
    assert len(heads) == 6
    assert {(head.width, head.found, head.expected) for head in heads} == {
        (0.5, 1, 1), (1.0, 3, 3)}


def test_one_cut_short_in_one_head(tmp_path):
    path = draw(tmp_path / "short.gds", [(1.0, 3, 3), (1.0, 3, 2)])
    assert missing_count([path])[0] == 1


def test_one_cut_short_in_two_heads(tmp_path):
    path = draw(tmp_path / "two.gds", [(1.0, 2, 3), (1.0, 3, 2)])
    assert missing_count([path])[0] == 2


@pytest.mark.parametrize("bars", [[(1.0, 2, 3), (1.0, 3, 1)],
                                  [(1.0, 3, 1), (1.0, 2, 3)]],
                         ids=["short_1_then_2", "short_2_then_1"])
def test_shortfalls_add_in_either_order(tmp_path, bars):
    path = draw(tmp_path / "mixed.gds", bars)
    assert missing_count([path])[0] == 3


def test_rsil_head_without_its_cut(tmp_path):
    path = draw(tmp_path / "rsil.gds", [(0.5, 1, 0), (0.5, 1, 1)])
    count, heads = missing_count([path])
    assert count == 1
    assert [(head.found, head.expected) for head in heads if head.missing] == [(0, 1)]


def test_extra_cuts_do_not_offset_a_short_head(tmp_path):
    path = draw(tmp_path / "extra.gds", [(1.0, (3, 3), 2)])
    count, heads = missing_count([path])
    assert count == 1
    assert sorted(head.found for head in heads) == [2, 6]


def test_files_add_up(tmp_path):
    first = draw(tmp_path / "first.gds", [(1.0, 3, 2)], cell="first")
    second = draw(tmp_path / "second.gds", [(0.5, 0, 1)], cell="second")
    count, heads = missing_count([first, second])
    assert count == 2
    assert {head.cell for head in heads if head.missing} == {"first", "second"}


def test_head_on_the_side_of_a_body_is_not_a_head(tmp_path):
    path = draw(tmp_path / "side.gds", [(1.0, 3, 3)])
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.shapes(layout.layer(*GDS["GatPoly"])).insert(db.DBox(1.0, 0.5, 1.5, 1.5))
    layout.write(str(path))
    assert len(find_heads(path)) == 2


# ---------------------------------------------------------------- command
def test_command_prints_the_count_and_each_short_head(tmp_path):
    path = draw(tmp_path / "short.gds", [(1.0, 3, 3), (1.0, 1, 3)])
    done = check(path)
    assert count_of(done) == 2
    short = [line for line in done.stderr.splitlines() if "expected" in line]
    assert short == ["contacts: heads head at (2.500, -0.215) um: found 1, expected 3"]


def garbled(path):
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


def truncated(path):
    draw(path, [(1.0, 3, 3)])
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


def no_heads(path):
    layout = db.Layout()
    top = layout.create_cell("plain")
    top.shapes(layout.layer(*GDS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    top.shapes(layout.layer(*GDS["GatPoly"])).insert(db.DBox(0, 2, 1, 3))
    layout.write(str(path))
    return path


def two_tops(path):
    draw(path, [(1.0, 3, 3)])
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("stray")
    layout.write(str(path))
    return path


def empty(path):
    path.write_bytes(b"")
    return path


@pytest.mark.parametrize("make, says", [
    (lambda path: path, "no such file"),
    (garbled, "not a GDS file"),
    (truncated, "unreadable GDS"),
    (empty, "not a GDS file"),
    (two_tops, "exactly one top cell"),
    (no_heads, "no resistor head"),
], ids=["missing", "garbled", "truncated", "empty", "two_top_cells", "no_heads"])
def test_bad_input_fails_without_a_count(tmp_path, make, says):
    bad = make(tmp_path / "bad.gds")
    good = draw(tmp_path / "good.gds", [(1.0, 3, 3)])
    with pytest.raises(ContactError, match=says):
        missing_count([good, bad])
    for paths in ([bad], [good, bad]):
        done = check(*paths)
        assert done.returncode != 0
        assert "missing_count" not in done.stdout
        assert says in done.stderr


def test_no_file_fails_without_a_count():
    done = check()
    assert done.returncode != 0
    assert "missing_count" not in done.stdout


# ---------------------------------------------------------------- built arrays
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("contacts")
    return {model: build.build_cell(cell, out) for model, cell in SMALL.items()}


def delete_cuts(source, target, removals):
    """removals: {index of the GatPoly shape: cuts to delete from it}."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    cuts = top.shapes(layout.layer(*GDS["Cont"]))
    heads = sorted((shape.bbox() for shape in top.shapes(layout.layer(*GDS["GatPoly"])).each()),
                   key=lambda box: (box.left, box.bottom))
    for index, count in removals.items():
        inside = [cut for cut in cuts.each() if cut.bbox().inside(heads[index])]
        assert len(inside) >= count
        for cut in inside[:count]:
            cuts.erase(cut)
    layout.write(str(target))
    return target


@pytest.mark.parametrize("model", SMALL)
def test_built_heads_are_full(built, model):
    count, heads = missing_count([built[model]["gds"]])
    assert count == 0
    bars = sum(SMALL[model].units.values()) + 2 * SMALL[model].dummies
    assert len(heads) == 2 * bars
    assert all(head.found == head.expected for head in heads)
    assert {head.expected for head in heads} == {1 if model == "rsil" else 3}


def test_built_rhigh_one_cut_deleted(built, tmp_path):
    path = delete_cuts(built["rhigh"]["gds"], tmp_path / "one.gds", {3: 1})
    assert count_of(check(path)) == 1


def test_built_rhigh_cuts_deleted_in_two_heads(built, tmp_path):
    path = delete_cuts(built["rhigh"]["gds"], tmp_path / "two.gds", {0: 1, 5: 2})
    assert count_of(check(path)) == 3


def test_built_rsil_head_without_its_cut(built, tmp_path):
    path = delete_cuts(built["rsil"]["gds"], tmp_path / "rsil.gds", {2: 1})
    assert count_of(check(path)) == 1


def test_rhigh_head_by_hand_from_the_magic_script(built):
    # Magic fills the polycont box with 0.16 um cuts at 0.18 um space,
    # so a box W wide holds floor((W + 0.18) / 0.34) of them.
    script = built["rhigh"]["tcl"].read_text()
    box = re.search(r"box (\S+) (\S+) (\S+) (\S+); paint polycont", script)
    x0, y0, x1, y1 = (float(value) for value in box.groups())
    steps = round((x1 - x0) / GRID)
    by_hand = (steps + round(SPACE / GRID)) // round((CUT + SPACE) / GRID)
    assert by_hand == 3

    heads = find_heads(built["rhigh"]["gds"])
    head = min(heads, key=lambda head: abs(head.x - (x0 + x1) / 2) + abs(head.y - (y0 + y1) / 2))
    assert head.expected == by_hand
    assert head.found == by_hand


# ---------------------------------------------------------------- netlist cross-check
def netlist(path, cells):
    """cells: name -> resistor count; one folded instance line each."""
    lines = ["* extracted"]
    for name, count in cells.items():
        lines.append(f".subckt {name} a b")
        for index in range(count):
            lines += [f"X{index} a b sub", f"+ rhigh w=1u l=5u"]
        lines += [f"X{count} a b capx", ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def check_with(netlist_path, *paths):
    return subprocess.run([sys.executable, "-m", "vinebridge.checks.contacts",
                           "--netlist", str(netlist_path), *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)


def test_netlist_with_two_heads_a_resistor(tmp_path):
    gds = draw(tmp_path / "heads.gds", [(1.0, 3, 3), (1.0, 3, 3)])
    assert count_of(check_with(netlist(tmp_path / "n.spice", {"heads": 2}), gds)) == 0


@pytest.mark.parametrize("resistors", [1, 3])
def test_netlist_with_other_bar_count_fails(tmp_path, resistors):
    gds = draw(tmp_path / "heads.gds", [(1.0, 3, 3), (1.0, 3, 3)])
    done = check_with(netlist(tmp_path / "n.spice", {"heads": resistors}), gds)
    assert done.returncode != 0 and "missing_count" not in done.stdout
    assert "not counted" in done.stderr


def test_netlist_without_the_cell_fails(tmp_path):
    gds = draw(tmp_path / "heads.gds", [(1.0, 3, 3)])
    done = check_with(netlist(tmp_path / "n.spice", {"other": 1}), gds)
    assert done.returncode != 0 and "no subcircuit heads" in done.stderr


@pytest.mark.parametrize("text", [None, "", "garbage without subcircuits\n"])
def test_missing_or_garbled_netlist_fails(tmp_path, text):
    gds = draw(tmp_path / "heads.gds", [(1.0, 3, 3)])
    path = tmp_path / "n.spice"
    if text is not None:
        path.write_text(text)
    done = check_with(path, gds)
    assert done.returncode != 0 and "missing_count" not in done.stdout


# ---------------------------------------------------------------- column rule
def test_cuts_along_steps_at_each_added_cut():
    # one cut is 0.16 um, each further one takes 0.34 um
    assert cuts_along(RULES["Cnt.a"]) == 1
    assert cuts_along(0.50) == 2
    assert cuts_along(0.50 - GRID) == 1
    assert cuts_along(0.84) == 3
    assert cuts_along(0.84 - GRID) == 2


# ---------------------------------------------------------------- drawn columns
GOOD = CASES / "good.toml"
COLUMN = (0.0, 0.0, 0.16, 1.0)        # the two regions of good.toml
TIE = (1.0, 0.0, 2.0, 0.36)
DRAWN_PITCH = 0.20                    # denser than Magic, so five cuts fit a column


def draw_columns(path, regions, cell="columns", loose=()):
    """regions: (box, cuts) each, drawn as Activ with the cuts along its
    longer side; loose: Cont boxes drawn as they are."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    active = top.shapes(layout.layer(*GDS["Activ"]))
    cuts = top.shapes(layout.layer(*GDS["Cont"]))
    for (x0, y0, x1, y1), count in regions:
        active.insert(db.DBox(x0, y0, x1, y1))
        for index in range(count):
            step = 0.02 + index * DRAWN_PITCH
            if y1 - y0 >= x1 - x0:
                middle = (x0 + x1) / 2
                cuts.insert(db.DBox(middle - CUT / 2, y0 + step, middle + CUT / 2, y0 + step + CUT))
            else:
                middle = (y0 + y1) / 2
                cuts.insert(db.DBox(x0 + step, middle - CUT / 2, x0 + step + CUT, middle + CUT / 2))
    for box in loose:
        cuts.insert(db.DBox(*box))
    layout.write(str(path))
    return path


def region_check(descriptions, paths, netlist=None):
    argv = [sys.executable, "-m", "vinebridge.checks.contacts"]
    for description in descriptions:
        argv += ["--cuts", str(description)]
    if netlist is not None:
        argv += ["--netlist", str(netlist)]
    return subprocess.run(argv + [str(path) for path in paths], cwd=ROOT,
                          capture_output=True, text=True)


def test_full_columns_give_zero(tmp_path):
    gds = draw_columns(tmp_path / "full.gds", [(COLUMN, 3), (TIE, 3)])
    count, columns, strays = region_count([gds], [GOOD])
    assert count == 0 and strays == []
    assert [(column.region.kind, column.found) for column in columns] == [
        ("nmos_column", 3), ("substrate_tie", 3)]


def test_one_cut_short_in_a_column(tmp_path):
    gds = draw_columns(tmp_path / "short.gds", [(COLUMN, 2), (TIE, 3)])
    assert count_of(region_check([GOOD], [gds])) == 1


def test_one_cut_over_in_a_column(tmp_path):
    gds = draw_columns(tmp_path / "over.gds", [(COLUMN, 4), (TIE, 3)])
    done = region_check([GOOD], [gds])
    assert count_of(done) == 1
    assert "found 4, expected 3" in done.stderr


@pytest.mark.parametrize("counts", [(2, 5), (5, 2)], ids=["short_then_over", "over_then_short"])
def test_short_and_over_add_in_either_order(tmp_path, counts):
    gds = draw_columns(tmp_path / "mixed.gds", [(COLUMN, counts[0]), (TIE, counts[1])])
    assert region_count([gds], [GOOD])[0] == 3


def test_region_without_a_cut_counts_every_cut(tmp_path):
    gds = draw_columns(tmp_path / "empty.gds", [(COLUMN, 0), (TIE, 3)])
    done = region_check([GOOD], [gds])
    assert count_of(done) == 3
    assert "nmos_column of columns at (0.000, 0.000, 0.160, 1.000) um: found 0, expected 3" \
        in done.stderr


def test_cut_on_activ_outside_every_region(tmp_path):
    # a third column that the description leaves out
    gds = draw_columns(tmp_path / "stray.gds", [(COLUMN, 3), (TIE, 3), ((3.0, 0.0, 3.16, 1.0), 2)])
    count, _, strays = region_count([gds], [GOOD])
    assert count == 2
    assert [(stray.x, stray.y) for stray in strays] == [(3.08, 0.1), (3.08, 0.3)]


def test_cut_off_activ_is_not_counted(tmp_path):
    # a gate contact lies on GatPoly, away from Activ
    gds = draw_columns(tmp_path / "gate.gds", [(COLUMN, 3), (TIE, 3)],
                       loose=[(3.0, 3.0, 3.16, 3.16)])
    assert region_count([gds], [GOOD])[0] == 0


def test_cut_across_a_region_edge_is_a_stray(tmp_path):
    gds = draw_columns(tmp_path / "edge.gds", [(COLUMN, 3), (TIE, 2)],
                       loose=[(1.90, 0.10, 2.06, 0.26)])
    count, columns, strays = region_count([gds], [GOOD])
    assert [column.found for column in columns] == [3, 2]
    assert len(strays) == 1 and count == 2


def test_doubled_cut_counts_twice(tmp_path):
    gds = draw_columns(tmp_path / "double.gds", [(COLUMN, 3), (TIE, 3)],
                       loose=[(0.0, 0.02, 0.16, 0.18)])
    assert region_count([gds], [GOOD])[0] == 1


def test_files_and_cells_add_up(tmp_path):
    other = tmp_path / "other.toml"
    other.write_text(GOOD.read_text().replace('"columns"', '"other"'))
    first = draw_columns(tmp_path / "first.gds", [(COLUMN, 2), (TIE, 3)])
    second = draw_columns(tmp_path / "second.gds", [(COLUMN, 3), (TIE, 5)], cell="other")
    count, columns, _ = region_count([first, second], [GOOD, other])
    assert count == 3
    assert {column.region.cell for column in columns if column.off} == {"columns", "other"}


# ---------------------------------------------------------------- bad descriptions
@pytest.mark.parametrize("name, says", [
    ("kit_other.toml",    "kit is 'nokit', the check counts ihp-sg13g2 cuts"),
    ("kit_missing.toml",  "kit is None"),
    ("syntax.toml",       "not valid TOML"),
    ("no_region.toml",    "no [[region]] table"),
    ("single_table.toml", "key region must be an array of tables"),
    ("unknown_key.toml",  "region 1: unknown key net"),
    ("missing_key.toml",  "region 1: missing key part"),
    ("unknown_kind.toml", "key kind is 'nmos_row'"),
    ("box_count.toml",    "key box must be four numbers"),
    ("box_text.toml",     "key box must be four numbers"),
    ("box_order.toml",    "key box needs x0 < x1 and y0 < y1"),
    ("cuts_zero.toml",    "key cuts must be a whole number of at least 1"),
    ("cuts_float.toml",   "key cuts must be a whole number of at least 1"),
    ("cuts_bool.toml",    "key cuts must be a whole number of at least 1"),
    ("overlap.toml",      "regions of columns overlap"),
])
def test_bad_description_fails_without_a_count(tmp_path, name, says):
    with pytest.raises(ContactError, match=re.escape(says)):
        load_regions([BAD / name])
    gds = draw_columns(tmp_path / "full.gds", [(COLUMN, 3), (TIE, 3)])
    done = region_check([BAD / name], [gds])
    assert done.returncode != 0
    assert "missing_count" not in done.stdout
    assert says in done.stderr


def test_missing_and_garbled_descriptions_fail(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_bytes(random.Random(7).randbytes(512))
    with pytest.raises(ContactError, match="no such file"):
        load_regions([tmp_path / "none.toml"])
    with pytest.raises(ContactError, match="not UTF-8 text|not valid TOML"):
        load_regions([garbled])
    with pytest.raises(ContactError, match="no contact description given"):
        load_regions([])


def test_cell_described_twice_fails(tmp_path):
    twin = tmp_path / "twin.toml"
    twin.write_text(GOOD.read_text())
    with pytest.raises(ContactError, match="described in .* too"):
        load_regions([GOOD, twin])


def test_gds_without_a_description_fails(tmp_path):
    gds = draw_columns(tmp_path / "other.gds", [(COLUMN, 3)], cell="other")
    done = region_check([GOOD], [gds])
    assert done.returncode != 0 and "missing_count" not in done.stdout
    assert "no contact description of cell other" in done.stderr


def test_description_without_a_gds_fails(tmp_path):
    other = tmp_path / "other.toml"
    other.write_text(GOOD.read_text().replace('"columns"', '"other"'))
    gds = draw_columns(tmp_path / "full.gds", [(COLUMN, 3), (TIE, 3)])
    with pytest.raises(ContactError, match="no GDS of described cell other"):
        region_count([gds], [GOOD, other])


@pytest.mark.parametrize("make, says", [
    (lambda path: path, "no such file"),
    (garbled, "not a GDS file"),
    (truncated, "unreadable GDS"),
    (empty, "not a GDS file"),
], ids=["missing", "garbled", "truncated", "empty"])
def test_bad_gds_fails_without_a_count(tmp_path, make, says):
    bad = make(tmp_path / "bad.gds")
    done = region_check([GOOD], [bad])
    assert done.returncode != 0 and "missing_count" not in done.stdout
    assert says in done.stderr


def test_no_gds_fails_without_a_count():
    done = region_check([GOOD], [])
    assert done.returncode != 0 and "missing_count" not in done.stdout


# ---------------------------------------------------------------- device widths
def mos_netlist(path, widths, cell="columns"):
    """widths: (model, w) each, as Magic writes its extracted devices."""
    lines = ["* extracted", f".subckt {cell} a b vdd vss"]
    for index, (model, width) in enumerate(widths):
        lines.append(f"X{index} a g b vss {model} ad=0.3p as=0.3p w={width} l=0.45u")
    lines += [f".ends {cell}", ""]
    path.write_text("\n".join(lines))
    return path


def test_device_widths_in_every_unit():
    text = (".subckt one a b\nX1 a g b b sg13_hv_nmos w=1u l=0.45u\n"
            "X2 a g b b sg13_hv_pmos\n+ w=2e-6 l=0.45u\nX3 a b rhigh w=1u l=5u\n.ends\n")
    assert device_widths(text) == {"one": {"nmos_column": {1.0}, "pmos_column": {2.0}}}


def test_thin_oxide_devices_count_as_columns():
    text = (".subckt fuse p x vss\nX1 x p x vss sg13_lv_nmos w=1u l=1u\n"
            "X2 x p x vss sg13_hv_nmos w=2u l=0.45u\n.ends\n")
    assert device_widths(text) == {"fuse": {"nmos_column": {1.0, 2.0}, "pmos_column": set()}}


def test_column_heights_match_device_widths(tmp_path):
    gds = draw_columns(tmp_path / "full.gds", [(COLUMN, 3), (TIE, 3)])
    netlist = mos_netlist(tmp_path / "n.spice", [("sg13_hv_nmos", "1u")])
    assert count_of(region_check([GOOD], [gds], netlist)) == 0


@pytest.mark.parametrize("widths, says", [
    ([("sg13_hv_nmos", "2u")], "nmos_column heights [1.0] um against device widths [2.0] um"),
    ([("sg13_hv_nmos", "1u"), ("sg13_hv_nmos", "2u")], "against device widths [1.0, 2.0] um"),
    ([("sg13_hv_nmos", "1u"), ("sg13_hv_pmos", "2u")], "pmos_column heights [] um"),
    ([("sg13_hv_nmos", "wide")], "X0 in columns has no width w"),
    ([("sg13_lv_nmos", "2u")], "nmos_column heights [1.0] um against device widths [2.0] um"),
], ids=["other_width", "extra_width", "undescribed_pmos", "garbled_width", "thin_oxide_width"])
def test_column_heights_off_the_device_widths_fail(tmp_path, widths, says):
    gds = draw_columns(tmp_path / "full.gds", [(COLUMN, 3), (TIE, 3)])
    done = region_check([GOOD], [gds], mos_netlist(tmp_path / "n.spice", widths))
    assert done.returncode != 0 and "missing_count" not in done.stdout
    assert says in done.stderr


@pytest.mark.parametrize("text", [None, "", "garbage without subcircuits\n"])
def test_missing_or_garbled_netlist_fails_the_column_count(tmp_path, text):
    gds = draw_columns(tmp_path / "full.gds", [(COLUMN, 3), (TIE, 3)])
    path = tmp_path / "n.spice"
    if text is not None:
        path.write_text(text)
    done = region_check([GOOD], [gds], path)
    assert done.returncode != 0 and "missing_count" not in done.stdout


def test_netlist_without_the_cell_fails(tmp_path):
    gds = draw_columns(tmp_path / "full.gds", [(COLUMN, 3), (TIE, 3)])
    netlist = mos_netlist(tmp_path / "n.spice", [("sg13_hv_nmos", "1u")], cell="other")
    done = region_check([GOOD], [gds], netlist)
    assert done.returncode != 0 and "no subcircuit columns" in done.stderr


# ---------------------------------------------------------------- built MOS and ring cells
MOS_CELLS = ("switch_gate", "switch_pair", "hv_inverter", "hv_nand2",
             "substrate_ring", "nwell_ring")


@pytest.fixture(scope="module")
def built_mos(tmp_path_factory):
    out = tmp_path_factory.mktemp("columns")
    return {name: build.build_cell(CELLS[name], out) for name in MOS_CELLS}


@pytest.mark.parametrize("name", MOS_CELLS)
def test_built_columns_and_ties_are_full(built_mos, name):
    views = built_mos[name]
    done = region_check([views["cuts"]], [views["gds"]], views["netlist"])
    assert count_of(done) == 0
    count, columns, strays = region_count([views["gds"]], [views["cuts"]])
    assert count == 0 and strays == []
    assert all(column.found == column.region.expected for column in columns)


def test_description_file_holds_the_generator_regions(built_mos):
    regions = parse_regions(built_mos["switch_pair"]["cuts"].read_text())
    drawn = CELLS["switch_pair"].contacts()
    assert [(region.kind, list(region.box), region.expected) for region in regions] == [
        (region["kind"], region["box"], region["cuts"]) for region in drawn]
    assert "generated by vinebridge.build" in built_mos["switch_pair"]["cuts"].read_text()
    assert f'kit = "{KIT}"' in built_mos["switch_pair"]["cuts"].read_text()


def delete_cut_at(source, target, x, y):
    layout = db.Layout()
    layout.read(str(source))
    cuts = layout.top_cell().shapes(layout.layer(*GDS["Cont"]))
    point = db.DPoint(x, y).to_itype(layout.dbu)
    found = [cut for cut in cuts.each() if cut.bbox().contains(point)]
    assert len(found) == 1
    cuts.erase(found[0])
    layout.write(str(target))
    return target


def test_built_switch_column_one_cut_deleted(built_mos, tmp_path):
    views = built_mos["switch_gate"]
    gds = delete_cut_at(views["gds"], tmp_path / "one.gds", 0.15, 0.20)
    done = region_check([views["cuts"]], [gds])
    assert count_of(done) == 1
    assert "nmos_column of switch_gate at (0.070, 0.000, 0.230, 5.500) um: found 15, expected 16" \
        in done.stderr


def test_built_ring_corner_and_tie_cuts_deleted(built_mos, tmp_path):
    views = built_mos["substrate_ring"]
    gds = delete_cut_at(views["gds"], tmp_path / "corner.gds", -0.30, -0.30)
    gds = delete_cut_at(gds, gds, 3.0, 1.51)
    assert count_of(region_check([views["cuts"]], [gds])) == 2


def test_switch_column_by_hand(built_mos):
    # The NMOS column of switch_gate runs from Cnt.c to wn - Cnt.c, 5.36 um,
    # and holds n cuts where 0.16 n + 0.18 (n - 1) <= 5.36, so n = 16.
    cell = CELLS["switch_gate"]
    length = cell.wn - 2 * RULES["Cnt.c"]
    by_hand = int((length + RULES["Cnt.b"]) / (RULES["Cnt.a"] + RULES["Cnt.b"]) + 1e-9)
    assert by_hand == 16
    assert 16 * 0.16 + 15 * 0.18 <= length < 17 * 0.16 + 16 * 0.18

    views = built_mos["switch_gate"]
    _, columns, _ = region_count([views["gds"]], [views["cuts"]])
    left = [column for column in columns
            if column.region.kind == "nmos_column" and column.region.box[0] == 0.07]
    assert len(left) == 1
    assert left[0].region.expected == by_hand
    assert left[0].found == by_hand


# ---------------------------------------------------------------- fault scripts
@pytest.mark.parametrize("cell, x, y", [("wheatstone_bridge", "220.57", "-34.38"),
                                         ("wheatstone_bridge", "52.93", "3.91"),
                                         ("switch_gate", "0.15", "0.20")])
def test_fault_script_fails_where_no_cut_holds_its_point(tmp_path, cell, x, y):
    folder = tmp_path / "build" / "gds"
    folder.mkdir(parents=True)
    draw_columns(folder / f"{cell}.gds", [((5.0, 5.0, 5.16, 6.0), 3)], cell=cell)
    done = subprocess.run([sys.executable, str(FAULT_SCRIPT), cell, x, y],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert "0 cuts hold" in done.stderr


def test_fault_script_deletes_the_cut_at_its_point(tmp_path):
    folder = tmp_path / "build" / "gds"
    folder.mkdir(parents=True)
    gds = folder / "switch_gate.gds"
    draw_columns(gds, [((5.0, 5.0, 5.16, 6.0), 3)], cell="switch_gate")
    before = gds.read_bytes()
    done = subprocess.run([sys.executable, str(FAULT_SCRIPT), "switch_gate", "5.08", "5.08"],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert gds.read_bytes() != before


@pytest.mark.parametrize("arguments", [[], ["switch_gate", "5.08"], ["switch_gate", "x", "1"]])
def test_fault_script_fails_on_garbled_arguments(tmp_path, arguments):
    done = subprocess.run([sys.executable, str(FAULT_SCRIPT), *arguments],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0


# ---------------------------------------------------------------- block description
@pytest.fixture(scope="module")
def block():
    bridge = Block()
    return bridge, bridge.contacts()


def test_block_has_a_column_more_than_devices_in_each_row(block):
    # a row of g gates has g + 1 columns, and every MOS cell has one row of each
    bridge, regions = block
    cells = [CELLS[instance.symbol] for instance in bridge.circuit().instances
             if instance.symbol in CELLS]
    for kind, model in (("nmos_column", "sg13_hv_nmos"), ("pmos_column", "sg13_hv_pmos")):
        devices = sum(device.symbol == model for cell in cells
                      for device in cell.circuit().instances)
        assert sum(region["kind"] == kind for region in regions) == devices + len(cells)
    assert sum(region["kind"] == "substrate_tie" for region in regions) == len(cells)


def test_block_substrate_ring_cuts_by_hand(block):
    # corner cuts, then each side's cuts keep 0.18 um from them
    bridge, regions = block
    ring = next(ring for ring in bridge.rings() if ring["kind"] == "substrate")
    x0, y0, x1, y1 = ring["inside"]
    middle = (ring["width"] - CUT) / 2
    pitch = CUT + SPACE
    bottom = int((x1 - x0 + 2 * middle - SPACE) / pitch + 1e-9)
    side = int((y1 - y0 + 2 * middle - SPACE) / pitch + 1e-9)
    assert (bottom, side) == (1669, 665)
    cuts = [region["cuts"] for region in regions if region["kind"] == "substrate_ring"]
    assert sum(cuts) == 4 + 2 * bottom + 2 * side == 4672


def test_contact_painted_short_is_not_copied_into_the_description(tmp_path, monkeypatch):
    painted = switches._Drawing.contact_column

    def short(self, contact, x, y0, y1):
        return painted(self, contact, x, y0, y1 - (CUT + SPACE))

    monkeypatch.setattr(switches._Drawing, "contact_column", short)
    views = build.build_cell(CELLS["hv_inverter"], tmp_path)
    done = region_check([views["cuts"]], [views["gds"]])
    assert count_of(done) == 4
    assert done.stderr.count("expected 3") == 2 and done.stderr.count("expected 6") == 2
