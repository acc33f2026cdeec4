# ---------------------------------------------------------------------------
# test_arrays_bench.py  arrays bench figures and log checks
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from vinebridge.benches import arrays
from vinebridge.benches.arrays import (BenchError, conditions, group_mismatch_pct,
                                       parse_log, value_error_pct)
from vinebridge.cells import ARRAYS
from vinebridge.models import ModelCard

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "arrays"

TEMP_C = 37.5
CORNER = "typ"


def limit(figure):
    table = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    for spec in table["spec"]:
        if spec["figure"] == figure:
            return spec["max"]
    raise KeyError(figure)


VALUE_LIMIT = limit("arrays.value_error_pct")
MISMATCH_LIMIT = limit("arrays.group_mismatch_pct")


@pytest.fixture(scope="module")
def card():
    return ModelCard.load()


@pytest.fixture(scope="module")
def model(card):
    """Model-card value of every group at the bench conditions."""
    values = {}
    for cell in ARRAYS:
        unit = card.resistance(cell.model, cell.w, cell.l, TEMP_C, CORNER)
        values[cell.name] = {group: count * unit for group, count in cell.units.items()}
    return values


def scaled(values, factors):
    """Copy of values with (cell, group) -> factor applied."""
    result = {name: dict(groups) for name, groups in values.items()}
    for (name, group), factor in factors.items():
        result[name][group] *= factor
    return result


def pair(mean, spread_pct):
    """Two values with the given mean and spread in percent of the mean."""
    return mean * (1 - spread_pct / 200), mean * (1 + spread_pct / 200)


def log_text(values):
    lines = ["Circuit: * arrays bench", ""]
    lines += [f"resistance {name} {group} {value:.9e}"
              for name, groups in values.items() for group, value in groups.items()]
    return "\n".join(lines) + "\n"


def value_error(results, card):
    return value_error_pct(results, ARRAYS, card, TEMP_C, CORNER)


# ---------------------------------------------------------------- value error
def test_limits_read():
    assert VALUE_LIMIT == 1.0
    assert MISMATCH_LIMIT == 0.2


def test_value_error_zero_on_model(card, model):
    assert value_error(model, card) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("factor", [1.0101, 0.9899])
def test_value_error_just_past_limit(card, model, factor):
    figure = value_error(scaled(model, {("rppd_array", "B"): factor}), card)
    assert figure == pytest.approx(1.01, rel=1e-9)
    assert figure > VALUE_LIMIT


@pytest.mark.parametrize("factor", [1.0099, 0.9901])
def test_value_error_just_inside_limit(card, model, factor):
    figure = value_error(scaled(model, {("rhigh_array", "A"): factor}), card)
    assert figure == pytest.approx(0.99, rel=1e-9)
    assert figure <= VALUE_LIMIT


@pytest.mark.parametrize("factors, worst", [
    ({("rsil_array", "A"): 1.004, ("rppd_array", "B"): 0.998}, 0.4),
    ({("rsil_array", "A"): 1.002, ("rppd_array", "B"): 0.996}, 0.4),
    ({("rppd_array", "A"): 1.001, ("rhigh_array", "B"): 1.007}, 0.7),
    ({("rppd_array", "A"): 0.993, ("rhigh_array", "B"): 1.001}, 0.7),
    ({("rsil_array", "A"): 1.003, ("rsil_array", "B"): 1.001}, 0.3),
    ({("rsil_array", "A"): 1.001, ("rsil_array", "B"): 0.997}, 0.3),
])
def test_value_error_picks_worst(card, model, factors, worst):
    assert value_error(scaled(model, factors), card) == pytest.approx(worst, rel=1e-9)


def test_value_error_counts_units(card, model):
    # one unit instead of eight is far outside
    results = scaled(model, {("rsil_array", "A"): 1 / 8})
    assert value_error(results, card) == pytest.approx(87.5, rel=1e-9)


def test_value_error_follows_corner_and_temperature(card, model):
    assert value_error_pct(model, ARRAYS, card, TEMP_C, "wcs") > 5
    assert value_error_pct(model, ARRAYS, card, 27.0, CORNER) > 1


def test_value_error_missing_group(card, model):
    results = scaled(model, {})
    del results["rppd_array"]["B"]
    with pytest.raises(BenchError, match="rppd_array B"):
        value_error(results, card)


# ---------------------------------------------------------------- mismatch
def mismatch_results(spreads, swap=()):
    """Two groups per cell around 16 kOhm, spread in percent; B low in swap."""
    results = {}
    for name, spread in spreads.items():
        low, high = pair(16000.0, spread)
        results[name] = {"A": high, "B": low} if name in swap else {"A": low, "B": high}
    return results


@pytest.mark.parametrize("swap", [(), ("rsil_array",)])
def test_mismatch_just_past_limit(swap):
    figure = group_mismatch_pct(mismatch_results({"rsil_array": 0.201, "rppd_array": 0.0},
                                                 swap))
    assert figure == pytest.approx(0.201, rel=1e-9)
    assert figure > MISMATCH_LIMIT


@pytest.mark.parametrize("swap", [(), ("rppd_array",)])
def test_mismatch_just_inside_limit(swap):
    figure = group_mismatch_pct(mismatch_results({"rsil_array": 0.05, "rppd_array": 0.199},
                                                 swap))
    assert figure == pytest.approx(0.199, rel=1e-9)
    assert figure <= MISMATCH_LIMIT


@pytest.mark.parametrize("spreads, worst", [
    ({"rsil_array": 0.15, "rppd_array": 0.05, "rhigh_array": 0.01}, 0.15),
    ({"rsil_array": 0.05, "rppd_array": 0.15, "rhigh_array": 0.01}, 0.15),
    ({"rsil_array": 0.01, "rppd_array": 0.05, "rhigh_array": 0.15}, 0.15),
])
@pytest.mark.parametrize("swap", [(), ("rsil_array", "rppd_array", "rhigh_array")])
def test_mismatch_picks_worst(spreads, worst, swap):
    assert group_mismatch_pct(mismatch_results(spreads, swap)) == pytest.approx(worst,
                                                                                rel=1e-9)


def test_mismatch_three_groups():
    results = {"cell": {"A": 1000.0, "B": 1003.0, "C": 997.0}}
    assert group_mismatch_pct(results) == pytest.approx(0.6, rel=1e-9)


def test_mismatch_of_nothing_fails():
    with pytest.raises(BenchError):
        group_mismatch_pct({})


# ---------------------------------------------------------------- log parsing
def test_parse_clean_log():
    results = parse_log((CASES / "clean.log").read_text())
    assert results == {
        "rsil_array":  {"A": 15994.87, "B": 15995.12},
        "rppd_array":  {"A": 15997.63, "B": 15997.01},
        "rhigh_array": {"A": 56079.70, "B": 56081.12},
    }


@pytest.mark.parametrize("case, message", [
    ("ngspice_error.log", "ngspice reported 'Error on line 14"),
    ("no_output.log",     "no resistance for rsil_array A, rsil_array B"),
])
def test_parse_failed_run(case, message):
    with pytest.raises(BenchError, match=message):
        parse_log((CASES / case).read_text())


CLEAN_LINE = "resistance rhigh_array B 5.608112e+04\n"

GARBLED = [
    (CLEAN_LINE, "",                                              "no resistance for rhigh_array B"),
    (CLEAN_LINE, CLEAN_LINE * 2,                                  "rhigh_array B printed twice"),
    (CLEAN_LINE, CLEAN_LINE + "resistance rhigh_array B 5.6e4\n", "rhigh_array B printed twice"),
    (CLEAN_LINE, "resistance rhigh_array B\n",                    "is not 'resistance"),
    (CLEAN_LINE, "resistance rhigh_array B 5.608112e+04 Ohm\n",   "is not 'resistance"),
    (CLEAN_LINE, "resistance = 5.608112e+04\n",                   "is not 'resistance"),
    (CLEAN_LINE, "resistance rhigh_array B 56.08k\n",             "not a number"),
    (CLEAN_LINE, "resistance rhigh_array B abc\n",                "not a number"),
    (CLEAN_LINE, "resistance rhigh_array B 0.000000e+00\n",       "not a positive finite"),
    (CLEAN_LINE, "resistance rhigh_array B -5.608112e+04\n",      "not a positive finite"),
    (CLEAN_LINE, "resistance rhigh_array B nan\n",                "not a positive finite"),
    (CLEAN_LINE, "resistance rhigh_array B inf\n",                "not a positive finite"),
    (CLEAN_LINE, CLEAN_LINE + "resistance rpoly_array A 1e4\n",   "unknown cell 'rpoly_array'"),
    (CLEAN_LINE, CLEAN_LINE + "resistance rhigh_array C 1e4\n",   "has no group 'C'"),
    (CLEAN_LINE, CLEAN_LINE + "Error: no such vector r_b\n",      "ngspice reported"),
    (CLEAN_LINE, CLEAN_LINE + "stderr error: bad syntax\n",       "ngspice reported"),
]


@pytest.mark.parametrize("old, new, message", GARBLED)
def test_parse_garbled_log(old, new, message):
    text = (CASES / "clean.log").read_text()
    assert old in text
    with pytest.raises(BenchError, match=message):
        parse_log(text.replace(old, new))


def test_parse_empty_log():
    with pytest.raises(BenchError, match="no resistance for"):
        parse_log("")


# ---------------------------------------------------------------- environment
GOOD = {"SIGNOFF_TEMP": "37.5", "SIGNOFF_RES": "typ"}


def test_conditions():
    assert conditions(GOOD) == (37.5, "typ")
    assert conditions(dict(GOOD, SIGNOFF_RES="bcs")) == (37.5, "bcs")


@pytest.mark.parametrize("environ, variable", [
    ({"SIGNOFF_RES": "typ"},                      "SIGNOFF_TEMP"),
    ({"SIGNOFF_TEMP": "37.5"},                    "SIGNOFF_RES"),
    (dict(GOOD, SIGNOFF_TEMP=""),                 "SIGNOFF_TEMP"),
    (dict(GOOD, SIGNOFF_TEMP="warm"),             "SIGNOFF_TEMP"),
    (dict(GOOD, SIGNOFF_TEMP="nan"),              "SIGNOFF_TEMP"),
    (dict(GOOD, SIGNOFF_RES="res_typ"),           "SIGNOFF_RES"),
    (dict(GOOD, SIGNOFF_RES="typical"),           "SIGNOFF_RES"),
])
def test_conditions_fail(environ, variable):
    with pytest.raises(BenchError, match=rf"^{variable}: "):
        conditions(environ)


# ---------------------------------------------------------------- script
def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def bench_folder(tmp_path, model, factors):
    (tmp_path / "run.log").write_text(log_text(scaled(model, factors)))
    return tmp_path


def test_main_end_to_end(tmp_path, monkeypatch, capsys, model):
    folder = bench_folder(tmp_path, model, {("rppd_array", "B"): 1.005})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_TEMP", "37.5")
    monkeypatch.setenv("SIGNOFF_RES", "typ")
    assert arrays.main() == 0
    output = capsys.readouterr().out
    values = figures(output)
    assert list(values) == ["value_error_pct", "group_mismatch_pct"]
    assert values["value_error_pct"] == pytest.approx(0.5, rel=1e-5)
    assert values["group_mismatch_pct"] == pytest.approx(100 * 0.005 / 1.0025, rel=1e-5)


@pytest.mark.parametrize("unset", ["SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_RES"])
def test_main_missing_environment(tmp_path, monkeypatch, capsys, model, unset):
    folder = bench_folder(tmp_path, model, {})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_TEMP", "37.5")
    monkeypatch.setenv("SIGNOFF_RES", "typ")
    monkeypatch.delenv(unset)
    assert arrays.main() != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert unset in output.err


@pytest.mark.parametrize("content", [None, "", "resistance rsil_array A 0\n"])
def test_main_bad_log(tmp_path, capsys, content):
    if content is not None:
        (tmp_path / "run.log").write_text(content)
    environ = dict(GOOD, SIGNOFF_DIR=str(tmp_path))
    assert arrays.main(environ) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("arrays: ")


def test_module_run(tmp_path, model):
    folder = bench_folder(tmp_path, model, {("rsil_array", "A"): 1.002})
    command = [sys.executable, "-m", "vinebridge.benches.arrays"]
    environ = {name: value for name, value in os.environ.items()
               if not name.startswith("SIGNOFF_")}
    environ.update(GOOD, SIGNOFF_DIR=str(folder))
    run = subprocess.run(command, cwd=ROOT, env=environ, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["value_error_pct"] == pytest.approx(0.2, rel=1e-5)

    del environ["SIGNOFF_DIR"]
    run = subprocess.run(command, cwd=ROOT, env=environ, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "SIGNOFF_DIR" in run.stderr
