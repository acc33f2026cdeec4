# ---------------------------------------------------------------------------
# test_guard_ring.py  guard ring check
# ---------------------------------------------------------------------------
import importlib.util
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from vinebridge.checks.guard_ring import (GuardRingError, check_rings, load_rings,
                                          match_netlist, open_count, parse_rings)
from vinebridge.tech import GDS

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "guard_ring"
BAD = CASES / "bad"


def _load_drawings():
    spec = importlib.util.spec_from_file_location("guard_ring_drawings", CASES / "drawings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


drawings = _load_drawings()


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring")
    return {name: drawings.write(name, folder) for name in drawings.CASES}


def check(gds_paths, descriptions, netlist=None):
    rings = load_rings(descriptions)
    if netlist is not None:
        match_netlist(rings, netlist)
    return check_rings(gds_paths, rings)


def only(gds, case, description):
    [result] = check([gds[case]], [CASES / description])
    return result


# ---------------------------------------------------------------- layers
def test_layers_match_the_drawings():
    for name, pair in drawings.LAYERS.items():
        assert GDS[name] == pair


# ---------------------------------------------------------------- one ring
@pytest.mark.parametrize("case, description, status", [
    ("substrate_good",           "substrate.toml", "closed and tied to vss"),
    ("nwell_good",               "nwell.toml",     "closed and tied to vdd"),
    ("substrate_abutting",       "substrate.toml", "closed and tied to vss"),
    ("substrate_label_on_metal", "substrate.toml", "closed and tied to vss"),
    ("substrate_none",           "substrate.toml", "missing"),
    ("substrate_three_sides",    "substrate.toml", "not closed"),
    ("substrate_gap",            "substrate.toml", "not closed"),
    ("substrate_corner",         "substrate.toml", "not closed"),
    ("substrate_gatpoly",        "substrate.toml", "cut by GatPoly"),
    ("substrate_nwell_strip",    "substrate.toml", "cut by NWell"),
    ("substrate_gatpoly_and_nwell", "substrate.toml", "cut by GatPoly and NWell"),
    ("substrate_psd_gap",        "substrate.toml", "partly outside pSD"),
    ("nwell_psd_strip",          "nwell.toml",     "cut by pSD"),
    ("substrate_label_off",      "substrate.toml", "not tied to vss"),
    ("substrate_wrong_label",    "substrate.toml", "not tied to vss"),
    ("substrate_no_cont",        "substrate.toml", "not tied to vss"),
])
def test_ring_status(gds, case, description, status):
    result = only(gds, case, description)
    assert result.status == status
    assert open_count([result]) == (0 if status.startswith("closed") else 1)


def test_nwell_ring_is_not_a_substrate_ring(gds, tmp_path):
    # same place and net, other kind: the n+ taps are no p+ ring
    text = (CASES / "nwell.toml").read_text()
    description = tmp_path / "nwell_as_substrate.toml"
    description.write_text(text.replace('kind   = "nwell"', 'kind   = "substrate"'))
    [result] = check([gds["nwell_good"]], [description])
    assert result.status == "missing"


# ---------------------------------------------------------------- width
def narrow_spot(status):
    found = re.fullmatch(r"narrower than 0\.6 um at \((\S+), (\S+)\)(; .*)?", status)
    assert found, status
    return float(found[1]), float(found[2])


def test_width_exactly_at_the_limit_passes(gds):
    assert only(gds, "substrate_good", "substrate.toml").fine


def test_width_one_unit_under_the_limit_fails(gds):
    result = only(gds, "substrate_narrow", "substrate.toml")
    x, y = narrow_spot(result.status)
    assert y == pytest.approx(drawings.HOLE[3] + 0.3, abs=0.002)
    assert open_count([result]) == 1


def test_gatpoly_notch_is_a_width_fault(gds):
    result = only(gds, "substrate_gatpoly_notch", "substrate.toml")
    x, y = narrow_spot(result.status)
    assert 12.0 <= x <= 12.45 and y > drawings.HOLE[3]


def test_every_fault_listed_and_counted_once(gds):
    result = only(gds, "substrate_narrow_untied", "substrate.toml")
    assert len(result.faults) == 2
    assert result.faults[1] == "not tied to vss"
    assert open_count([result]) == 1


# ---------------------------------------------------------------- several rings
@pytest.mark.parametrize("description", ["twin.toml", "twin_swapped.toml"])
def test_two_rings_in_one_cell(gds, description):
    results = check([gds["twin_rings"]], [CASES / description])
    assert open_count(results) == 1
    assert {result.ring.name: result.status for result in results} == {
        "left": "closed and tied to vss", "right": "not closed"}


@pytest.mark.parametrize("cases", [("substrate_good", "nwell_psd_strip"),
                                   ("nwell_psd_strip", "substrate_good")],
                         ids=["good_first", "open_first"])
@pytest.mark.parametrize("descriptions", [("substrate.toml", "nwell.toml"),
                                          ("nwell.toml", "substrate.toml")],
                         ids=["substrate_first", "nwell_first"])
def test_two_files(gds, cases, descriptions):
    results = check([gds[case] for case in cases], [CASES / name for name in descriptions])
    assert open_count(results) == 1
    assert [result.ring.name for result in results] == [name[:-5] for name in descriptions]
    [bad] = [result for result in results if not result.fine]
    assert bad.gds == str(gds["nwell_psd_strip"])


def test_hierarchy_is_flattened(gds, tmp_path):
    source = db.Layout()
    source.read(str(gds["substrate_good"]))
    layout = db.Layout()
    layout.dbu = source.dbu
    child = layout.create_cell("ring_body")
    child.copy_tree(source.top_cell())
    top = layout.create_cell("substrate_ring")
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    path = tmp_path / "nested.gds"
    layout.write(str(path))
    [result] = check([path], [CASES / "substrate.toml"])
    assert result.fine


# ---------------------------------------------------------------- descriptions
@pytest.mark.parametrize("name, says", [
    ("syntax.toml",        "not valid TOML"),
    ("missing_key.toml",   "ring 1: missing key width"),
    ("unknown_key.toml",   "ring 1: unknown key layer"),
    ("unknown_kind.toml",  "ring 1: key kind is 'ptap'"),
    ("inside_order.toml",  "ring 1: key inside needs x0 < x1"),
    ("inside_count.toml",  "ring 1: key inside must be four numbers"),
    ("width_zero.toml",    "ring 1: key width must be a number above 0"),
    ("width_text.toml",    "ring 1: key width must be a number above 0"),
    ("no_ring.toml",       "no [[ring]] table"),
    ("single_table.toml",  "key ring must be an array of tables"),
])
def test_bad_description(name, says):
    with pytest.raises(GuardRingError, match=re.escape(f"{BAD / name}: {says}")):
        load_rings([BAD / name])


@pytest.mark.parametrize("replace, says", [
    (("width  = 0.6", "width  = true"),          "key width must be a number"),
    (("width  = 0.6", "width  = nan"),           "key width must be a number"),
    (("10.0]", "inf]"),                          "key inside must be four numbers"),
    (('net    = "vss"', "net    = 3"),           "key net must be a non-empty string"),
    (('cell   = "substrate_ring"', 'cell   = ""'), "key cell must be a non-empty string"),
    (("[[ring]]", "top = 1\n[[ring]]"),          "unknown key top"),
])
def test_bad_values(replace, says):
    text = (CASES / "substrate.toml").read_text()
    assert replace[0] in text
    with pytest.raises(GuardRingError, match=re.escape(says)):
        parse_rings(text.replace(*replace), "edited.toml")


def test_second_ring_is_named_in_the_message():
    text = (CASES / "twin.toml").read_text()
    with pytest.raises(GuardRingError, match=r"twin\.toml: ring 2: key kind"):
        parse_rings(text.replace('name   = "right"\nkind   = "substrate"',
                                 'name   = "right"\nkind   = "deep"'), "twin.toml")


# ---------------------------------------------------------------- failing inputs
def garbled(folder, gds):
    path = folder / "garbled.gds"
    path.write_bytes(random.Random(3).randbytes(4096))
    return path


def truncated(folder, gds):
    data = gds["substrate_good"].read_bytes()
    path = folder / "truncated.gds"
    path.write_bytes(data[:len(data) // 2])
    return path


def two_tops(folder, gds):
    layout = db.Layout()
    layout.read(str(gds["substrate_good"]))
    layout.create_cell("stray")
    path = folder / "two_tops.gds"
    layout.write(str(path))
    return path


def renamed(folder, gds):
    """A second file whose top cell has the name of substrate_good's."""
    layout = db.Layout()
    layout.read(str(gds["substrate_nwell_strip"]))
    path = folder / "same_name.gds"
    layout.write(str(path))
    return path


def netlist(text):
    def make(folder, gds):
        path = folder / "cells.spice"
        if text is not None:
            path.write_text(text)
        return path
    return make


# case: GDS files (names in gds, or makers), descriptions, netlist maker, message
FAILS = {
    "missing_gds":        (["absent.gds"], ["substrate.toml"], None, "absent.gds: no such file"),
    "garbled_gds":        ([garbled], ["substrate.toml"], None, "not a GDS file"),
    "truncated_gds":      ([truncated], ["substrate.toml"], None, "unreadable GDS"),
    "two_top_cells":      ([two_tops], ["substrate.toml"], None, "expected exactly one top cell"),
    "same_top_cell":      (["substrate_good", renamed], ["substrate.toml"], None,
                           "top cell substrate_ring is also the top cell"),
    "unknown_cell":       (["substrate_good"], ["bad/unknown_cell.toml"], None,
                           "unknown cell other_ring"),
    "cell_in_no_file":    (["substrate_good"], ["substrate.toml", "nwell.toml"], None,
                           "unknown cell nwell_ring"),
    "gds_undescribed":    (["substrate_good", "nwell_good"], ["substrate.toml"], None,
                           "no ring description names its top cell nwell_ring"),
    "missing_description": (["substrate_good"], ["absent.toml"], None, "absent.toml: no such file"),
    "bad_toml":           (["substrate_good"], ["bad/syntax.toml"], None, "not valid TOML"),
    "missing_key":        (["substrate_good"], ["bad/missing_key.toml"], None, "missing key width"),
    "unknown_kind":       (["substrate_good"], ["bad/unknown_kind.toml"], None, "key kind is 'ptap'"),
    "bad_inside":         (["substrate_good"], ["bad/inside_order.toml"], None, "key inside"),
    "ring_twice":         (["substrate_good"], ["substrate.toml", "substrate.toml"], None,
                           "is also described in"),
    "netlist_no_cell":    (["substrate_good"], ["substrate.toml"],
                           netlist(".subckt nwell_ring vdd\n.ends\n"),
                           "no subcircuit substrate_ring"),
    "netlist_no_port":    (["substrate_good"], ["substrate.toml"],
                           netlist(".subckt substrate_ring sub\nR1 sub vss 1\n.ends\n"),
                           "net vss of ring substrate is not a port of substrate_ring"),
    "netlist_missing":    (["substrate_good"], ["substrate.toml"], netlist(None), "no such netlist"),
    "netlist_garbled":    (["substrate_good"], ["substrate.toml"],
                           netlist("no statement here\n"), "no subcircuit found"),
    "netlist_leading_plus": (["substrate_good"], ["substrate.toml"],
                             netlist("+ vss\n.subckt substrate_ring vss\n.ends\n"),
                             "continuation line"),
}

# case: GDS files, descriptions, netlist, count
COUNTS = {
    "good":           (["substrate_good", "nwell_good"], ["substrate.toml", "nwell.toml"], None, 0),
    "good_netlist":   (["substrate_good", "nwell_good"], ["substrate.toml", "nwell.toml"],
                       CASES / "cells.spice", 0),
    "open_last":      (["substrate_good", "nwell_psd_strip"], ["substrate.toml", "nwell.toml"],
                       None, 1),
    "open_first":     (["nwell_psd_strip", "substrate_good"], ["nwell.toml", "substrate.toml"],
                       None, 1),
    "twin":           (["twin_rings"], ["twin.toml"], None, 1),
    "twin_swapped":   (["twin_rings"], ["twin_swapped.toml"], None, 1),
    "missing":        (["substrate_none"], ["substrate.toml"], None, 1),
    "one_unit_gap":   (["substrate_gap"], ["substrate.toml"], None, 1),
}


def inputs(case, folder, gds):
    names, descriptions, make_netlist, _ = case
    paths = [gds[name] if name in gds else folder / name if isinstance(name, str)
             else name(folder, gds) for name in names]
    netlist_path = (make_netlist(folder, gds) if callable(make_netlist) else make_netlist)
    return paths, [CASES / name for name in descriptions], netlist_path


def command(paths, descriptions, netlist_path):
    argv = [sys.executable, "-m", "vinebridge.checks.guard_ring"]
    for description in descriptions:
        argv += ["--rings", str(description)]
    if netlist_path is not None:
        argv += ["--netlist", str(netlist_path)]
    return argv + [str(path) for path in paths]


@pytest.fixture(scope="module")
def runs(gds, tmp_path_factory):
    """Every command case, started together so that their start-up overlaps."""
    started = {}
    for key, case in {**FAILS, **COUNTS}.items():
        folder = tmp_path_factory.mktemp(key)
        arguments = inputs(case, folder, gds)
        process = subprocess.Popen(command(*arguments), cwd=ROOT, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE)
        started[key] = (arguments, process)

    done = {}
    for key, (arguments, process) in started.items():
        stdout, stderr = process.communicate(timeout=60)
        done[key] = (arguments, subprocess.CompletedProcess(process.args, process.returncode,
                                                            stdout, stderr))
    return done


def count_of(run):
    assert run.returncode == 0, run.stderr
    found = re.findall(r"(?m)^open_count = (\d+)$", run.stdout)
    assert len(found) == 1, run.stdout
    return int(found[0])


@pytest.mark.parametrize("key", FAILS)
def test_bad_input_fails_without_a_count(runs, key):
    arguments, run = runs[key]
    says = FAILS[key][3]
    with pytest.raises(GuardRingError, match=re.escape(says)):
        check(*arguments)
    assert run.returncode != 0
    assert "open_count" not in run.stdout
    assert says in run.stderr


@pytest.mark.parametrize("key", COUNTS)
def test_command_count(runs, key):
    arguments, run = runs[key]
    assert count_of(run) == COUNTS[key][3]
    assert open_count(check(*arguments)) == COUNTS[key][3]


def test_command_prints_one_line_a_ring(runs):
    _, run = runs["open_first"]
    lines = [line for line in run.stderr.splitlines() if " ring " in line]
    assert lines == ["guard_ring: nwell_ring ring nwell: cut by pSD",
                     "guard_ring: substrate_ring ring substrate: closed and tied to vss"]


def test_command_without_arguments_fails():
    done = subprocess.run([sys.executable, "-m", "vinebridge.checks.guard_ring"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "open_count" not in done.stdout
