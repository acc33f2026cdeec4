# ---------------------------------------------------------------------------
# test_study.py  resistor study: runs, fits, data file and hand checks
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from vinebridge import study
from vinebridge.cells import ARRAYS
from vinebridge.models import ModelCard

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "study"

BARS = study.deck_bars(study.DECK.read_text())
CLEAN = (CASES / "bars_typ.log").read_text()
EXTRACTED = (CASES / "extracted_typ.log").read_text()


@pytest.fixture(scope="module")
def data():
    return study.StudyData.load()


# ---------------------------------------------------------------- hand checks against the kit
# TC1 and TC2 of resistors_mod.lib, and rsh of cornerRES.lib, as printed there
CARD_TC = {"rsil": (3100e-6, 0.3e-6), "rppd": (170e-6, 0.4e-6), "rhigh": (-2300e-6, 2.1e-6)}
CARD_SHEET = {
    "typ": {"rsil": 7.0,  "rppd": 260.0, "rhigh": 1360.0},
    "bcs": {"rsil": 6.02, "rppd": 234.0, "rhigh": 1020.0},
    "wcs": {"rsil": 7.98, "rppd": 286.0, "rhigh": 1700.0},
}


@pytest.mark.parametrize("model", sorted(CARD_TC))
@pytest.mark.parametrize("corner", sorted(CARD_SHEET))
def test_fitted_tc_against_card(data, model, corner):
    fit = data.fit(model, corner)[1]
    tc1, tc2 = CARD_TC[model]
    assert fit["body_tc1_per_k"] == pytest.approx(tc1, rel=0.01)
    assert fit["body_tc2_per_k2"] == pytest.approx(tc2, rel=0.05)


@pytest.mark.parametrize("model", sorted(CARD_TC))
@pytest.mark.parametrize("corner", sorted(CARD_SHEET))
def test_fitted_sheet_against_corner_file(data, model, corner):
    assert data.fit(model, corner)[1]["sheet_ohm_sq"] == pytest.approx(
        CARD_SHEET[corner][model], rel=0.005)


def test_card_values_are_those_of_the_installed_kit():
    card = ModelCard.load()
    for model, (tc1, tc2) in CARD_TC.items():
        assert card.model(model).tc1 == pytest.approx(tc1)
        assert card.model(model).tc2 == pytest.approx(tc2)
    for corner, sheets in CARD_SHEET.items():
        for model, sheet in sheets.items():
            assert card.sheet(model, corner) == pytest.approx(sheet)


def test_bar_value_against_card_formula(data):
    # second route: the card formula of vinebridge.models at one point
    card = ModelCard.load()
    for model, width in (("rsil", 0.5), ("rhigh", 1.0)):
        expected = card.resistance(model, width, 50.0, 42.5, "wcs")
        assert data.resistance(model, width, 50.0, 42.5, "wcs", end="card") == \
            pytest.approx(expected, rel=1e-4)


def test_pair_slopes_against_architecture(data):
    # section 2: +0.53 %/K for rsil/rhigh, +0.25 %/K for rppd/rhigh,
    # and about 0.1 degC from a line for rsil/rhigh
    rsil = data.pairs[("rsil/rhigh", "typ")]
    rppd = data.pairs[("rppd/rhigh", "typ")]
    assert rsil["slope_pct_per_k"] == pytest.approx(0.53, abs=0.01)
    assert rppd["slope_pct_per_k"] == pytest.approx(0.25, abs=0.01)
    assert 0.05 < rsil["nonlinearity_degc"] < 0.15


def test_extracted_end_is_larger_than_card(data):
    # Magic's rc netlist drops only rqrc / w of the card's end term and adds
    # the contact, via and strap, so every head gains resistance
    for model in ("rsil", "rppd", "rhigh"):
        for corner in ("typ", "bcs", "wcs"):
            assert 2.0 < data.end_shift(model, corner) < 30.0


def test_rsil_head_gain_by_hand(data):
    # one polycont (15 Ohm), one via1 (9 Ohm) and a short strap against the
    # card's 9 Ohm (rzspec 4.5 Ohm um over 0.5 um)
    assert data.end_shift("rsil", "typ") == pytest.approx(24.4 - 9.3, abs=1.0)


# ---------------------------------------------------------------- data file
def test_make_study_remakes_the_data_byte_for_byte(tmp_path):
    out = tmp_path / "resistor_study.csv"
    done = subprocess.run([sys.executable, "-m", "vinebridge.study", "--out", str(out),
                           "--work", str(tmp_path / "work")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_bytes() == study.DATA.read_bytes()


def test_first_line_names_the_generator():
    first = study.DATA.read_text().splitlines()[0]
    assert first.startswith("# resistor_study.csv") and "make study" in first


def test_fits_agree_with_measured_rows(data):
    rows = study.DATA.read_text().splitlines()[2:]
    results = {}
    for row in rows:
        table, model, corner, width, length, temp, quantity, value = row.split(",")
        if table == "measured" and corner == "typ":
            results.setdefault(float(temp), {})[f"{model}_{float(length):g}"] = float(value)
    bars = {f"{bar.model}_{bar.length:g}": study.Bar(f"{bar.model}_{bar.length:g}", bar.model,
                                                     bar.width, bar.length)
            for bar in BARS.values()}
    width, fit = study.fit_model(results, bars, "rhigh", ModelCard.load())
    assert fit["end_ohm"] == pytest.approx(data.fit("rhigh", "typ")[1]["end_ohm"], rel=1e-6)


# ---------------------------------------------------------------- deck and run output
def test_deck_has_two_lengths_per_model():
    assert len(BARS) == 6
    for model in ("rsil", "rppd", "rhigh"):
        assert len({bar.length for bar in BARS.values() if bar.model == model}) == 2


def test_deck_with_one_length_fails():
    text = study.DECK.read_text().replace("l=140u", "l=20u")
    with pytest.raises(study.StudyError, match="two lengths"):
        study.deck_bars(text)


def test_clean_output_parses():
    results = study.parse_output(CLEAN, BARS)
    assert sorted(results) == list(study.TEMPS)
    assert results[27.5]["rsil_l"] == pytest.approx(1905.564881724)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("study done", ""), "stopped early"),
    (lambda text: text.replace("study temp 42.5", "study temp 42.5\nError: no such vector"),
     "ngspice reported"),
    (lambda text: text.replace("study temp 57.5", "study temp 58.5"), "temperatures"),
    (lambda text: text.replace("rhigh_l = 7.398791044413e+04", "rhigh_x = 7.398791044413e+04"), "no resistance"),
    (lambda text: text.replace("rsil_s = 2.876760486377e+02", "rsil_s = nan"), "not a finite"),
    (lambda text: text.replace("rsil_s = 2.876760486377e+02", "rsil_s = 2.49x"),
     "not a number"),
    (lambda text: text.replace("rsil_s = 2.876760486377e+02", "rsil_s = -2.5e+02"),
     "not positive"),
    (lambda text: text.replace("rsil_s = 2.876760486377e+02",
                               "rsil_s = 2.876760486377e+02\nrsil_s = 2.4e+02"), "twice"),
    (lambda text: "", "stopped early"),
])
def test_garbled_output_fails(change, message):
    text = change(CLEAN)
    assert text != CLEAN
    with pytest.raises(study.StudyError, match=message):
        study.parse_output(text, BARS)


def test_extracted_output_parses_and_fails_when_cut():
    cells = [cell for cell in ARRAYS]
    values = study.parse_extracted(EXTRACTED, cells)
    assert values["rhigh_array"] == pytest.approx(6.914121559947e+05)
    with pytest.raises(study.StudyError, match="no resistance for rhigh_array"):
        study.parse_extracted(EXTRACTED.replace("rhigh_array =", "rhigh_other ="), cells)
    with pytest.raises(study.StudyError, match="stopped early"):
        study.parse_extracted(EXTRACTED.replace("study done", ""), cells)


# ---------------------------------------------------------------- fits
def test_quadratic_recovers_known_coefficients():
    points = [(temp, 100 * (1 + 3e-3 * (temp - 27) + 2e-6 * (temp - 27) ** 2))
              for temp in study.TEMPS]
    value, tc1, tc2, residual = study.quadratic(points)
    assert value == pytest.approx(100)
    assert tc1 == pytest.approx(3e-3)
    assert tc2 == pytest.approx(2e-6)
    assert residual < 1e-12


def test_line_gives_slope_and_worst_deviation():
    points = [(27.5, 1.0), (37.5, 2.1), (47.5, 3.0)]
    offset, slope, worst = study.line(points)
    assert slope == pytest.approx(0.1)
    assert worst == pytest.approx(2 * 0.1 / 3)


@pytest.mark.parametrize("points, worst", [
    ([(27.5, 0.0), (32.5, 0.0), (37.5, 0.0), (42.5, 0.0), (47.5, 1.0)], 0.4),
    ([(27.5, 1.0), (32.5, 0.0), (37.5, 0.0), (42.5, 0.0), (47.5, 0.0)], 0.4),
])
def test_line_worst_deviation_at_either_end(points, worst):
    # one point 1 above four on zero: slope +-0.04, the odd point 0.4 off
    assert study.line(points)[2] == pytest.approx(worst)
    assert study.line(list(reversed(points)))[2] == pytest.approx(worst)


def test_pair_nonlinearity_by_hand():
    # a ratio bent by 0.001 at 37.5 degC on a slope of 0.01 /K: the line
    # through the five points leaves 0.0008 at 37.5 degC, which is 0.08 degC
    bars = {"p_l": study.Bar("p_l", "rsil", 0.5, 140.0),
            "q_l": study.Bar("q_l", "rhigh", 1.0, 50.0)}
    results = {temp: {"p_l": 1.0 + 0.01 * (temp - 37.5) + (0.001 if temp == 37.5 else 0.0),
                      "q_l": 1.0} for temp in study.TEMPS}
    figures = study.pair_figures(results, bars, "rsil", "rhigh")
    assert figures["slope_pct_per_k"] == pytest.approx(1.0, rel=0.01)
    assert figures["nonlinearity_degc"] == pytest.approx(0.08)


def test_deck_order_does_not_choose_the_short_bar():
    text = study.DECK.read_text()
    lines = text.splitlines()
    bars = [line for line in lines if line.startswith("XR")]
    others = [line for line in lines if not line.startswith("XR")]
    reordered = study.deck_bars("\n".join(others + list(reversed(bars))))
    results = study.parse_output(CLEAN, BARS)
    forward = study.split_bars(results, BARS, "rsil")
    backward = study.split_bars(results, reordered, "rsil")
    assert forward == backward


def test_split_bars_by_hand():
    bars = {"a_s": study.Bar("a_s", "rhigh", 1.0, 5.0),
            "a_l": study.Bar("a_l", "rhigh", 1.0, 50.0)}
    results = {27.0: {"a_s": 1000 * 5 + 2 * 80, "a_l": 1000 * 50 + 2 * 80}}
    width, body, end = study.split_bars(results, bars, "rhigh")
    assert body == [(27.0, pytest.approx(1000))]
    assert end == [(27.0, pytest.approx(80))]


def test_too_few_points_fail():
    with pytest.raises(study.StudyError):
        study.quadratic([(27.0, 1.0), (37.0, 2.0)])
    with pytest.raises(study.StudyError):
        study.line([(27.0, 1.0), (27.0, 2.0)])


# ---------------------------------------------------------------- reader
def good_text():
    return study.DATA.read_text()


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(study.StudyError, match="make study"):
        study.StudyData.load(tmp_path / "none.csv")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("# resistor_study.csv", "# other.csv", 1), "header"),
    (lambda text: text.replace("table,subject", "table,model", 1), "columns"),
    (lambda text: text.replace("fit,rsil,typ,0.5,,,body_ohm_per_um,",
                               "fit,rsil,typ,0.5,,,body_ohm_per_um,x"), "not a number"),
    (lambda text: text.replace("fit,rsil,typ,", "fit,nokit,typ,", 1), "unknown model"),
    (lambda text: text.replace("fit,rhigh,bcs,", "fit,rhigh,xcs,", 1), "unknown RES corner"),
    (lambda text: text.replace("fit,rhigh,typ,1,,,sheet_ohm_sq,",
                               "fit,rhigh,typ,1,,,sheet_ohm_sq,-"), "not positive"),
    (lambda text: "\n".join(line for line in text.splitlines()
                            if not line.startswith("fit,rppd,wcs,1,,,end_ohm")), "no fit end_ohm"),
    (lambda text: "\n".join(line for line in text.splitlines()
                            if not line.startswith("extracted,rsil,typ")), "no extracted"),
    (lambda text: text.replace("measured,rsil,typ,0.5,20,17.5,resistance_ohm,",
                               "measured,rsil,typ,0.5,20,17.5,resistance_ohm,-"), "not positive"),
    (lambda text: text + "fit,rsil,typ,0.5\n", "fields"),
    (lambda text: "", "header"),
])
def test_garbled_data_fails(change, message):
    text = change(good_text())
    assert text != good_text()
    with pytest.raises(study.StudyError, match=message):
        study.StudyData.parse(text)


@pytest.mark.parametrize("call, message", [
    (lambda data: data.resistance("nokit", 1.0, 10.0, 37.5, "typ"), "unknown resistor model"),
    (lambda data: data.resistance("rhigh", 1.0, 10.0, 37.5, "xcs"), "unknown RES corner"),
    (lambda data: data.resistance("rhigh", 2.0, 10.0, 37.5, "typ"), "measured rhigh at"),
    (lambda data: data.resistance("rhigh", 1.0, -10.0, 37.5, "typ"), "not a positive"),
    (lambda data: data.resistance("rhigh", 1.0, 0.0, 37.5, "typ"), "not a positive"),
    (lambda data: data.resistance("rhigh", 1.0, 10.0, 37.5, "typ", end="magic"), "neither"),
])
def test_bad_query_fails(data, call, message):
    with pytest.raises(study.StudyError, match=message):
        call(data)
