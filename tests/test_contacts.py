# ---------------------------------------------------------------------------
# test_contacts.py  resistor head Cont count check
# ---------------------------------------------------------------------------
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from vinebridge import build
from vinebridge.checks.contacts import (ContactError, expected_cuts, find_heads,
                                        missing_count)
from vinebridge.primitives import ResistorArray
from vinebridge.tech import GDS, GRID, RULES

ROOT = Path(__file__).resolve().parents[1]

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
