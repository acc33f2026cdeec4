# ---------------------------------------------------------------------------
# test_bridge_rc.py  the stand-in check of the rows on the R/C netlist
# ---------------------------------------------------------------------------
import math

import pytest

from vinebridge.bridge import common, rc

CURRENT = rc.Row("supply_current", "current", "bridge_ua", most=6.0)
DNL = rc.Row("trim_dnl", "trim_dnl", "worst_lsb", most=0.5, samples=3)
FLOOR = rc.Row("floor", "current", "l_level_ua", least=1.0)


# ---------------------------------------------------------------- specification
def test_binding_rows_come_from_the_locked_file():
    table = rc.read_limits(rc.LIMITS)
    binding = {row.name: row for row in rc.rows(table)}
    assert sorted(binding) == ["guard_ring", "nonlinearity", "settling", "supply_current",
                               "supply_sensitivity", "trim_coverage", "trim_dnl"]
    assert binding["supply_current"] == rc.Row("supply_current", "current", "bridge_ua",
                                               most=6.0)
    assert binding["trim_dnl"].samples == 40 and binding["settling"].most == 8
    assert rc.typical_corner(table) == common.Corner("tt", "typ", 3.3, 37.5)


@pytest.mark.parametrize("text, message", [
    ("[[spec]\nname = ", "Expected"),                                       # garbled
    ('[[spec]]\nname = "a"\nfigure = "bridge_ua"\nmax = 6\n', "not BENCH.NAME"),
    ('[[spec]]\nname = "a"\nfigure = "current.bridge_ua"\n', "no limit"),
    ('[[spec]]\nname = "a"\nfigure = "x.y"\nmax = 1\nstatistic = "mean"\n', "statistic"),
    ('[[spec]]\nname = "a"\nfigure = "x.y"\nmax = "six"\n', "no number"),
    ('[[spec]]\nname = "a"\nfigure = "x.y"\nmax = 1\nstretch = true\n', "no binding row"),
])
def test_unreadable_rows_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(rc.RcError, match=message):
        rc.rows(rc.read_limits(path), path)


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "slow"\nprocess = "ss"\nres = "wcs"\nvdd = 3.3\ntemp = 37.5\n',
     "no corner named typical"),
    ('[[corner]]\nname = "typical"\nprocess = "tt"\nvdd = 3.3\ntemp = 37.5\n', "'res'"),
])
def test_missing_typical_corner_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(rc.RcError, match=message):
        rc.typical_corner(rc.read_limits(path), path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(rc.RcError):
        rc.read_limits(tmp_path / "none.toml")


def test_header_of_a_sample_draws_mismatch(tmp_path):
    corner = common.Corner("tt", "typ", 3.3, 37.5)
    nominal = common.header(tmp_path / "n", corner).read_text()
    sample = common.header(tmp_path / "s", corner, 7).read_text()
    assert "cornerMOShv.lib mos_tt\n" in nominal and ".option seed=1" in nominal
    assert "cornerRES.lib res_typ_mismatch" in sample and ".option seed=7" in sample
    assert ".temp 37.5" in sample and ".param vdd=3.3" in sample


# ---------------------------------------------------------------- runs and judging
def test_jobs_start_with_the_longest_and_expand_samples():
    settling = rc.Row("settling", "settling", "time_us", most=8)
    todo = rc.jobs([CURRENT, DNL, settling])
    assert todo[0] == ("settling", None)
    assert ("trim_dnl", 1) in todo and ("trim_dnl", 3) in todo and len(todo) == 5


@pytest.mark.parametrize("value, fails", [
    (5.9999, False),
    (6.0, False),
    (6.0001, True),         # just past the limit
    (math.nan, True),
])
def test_judge_against_the_limit(value, fails):
    failures = rc.judge([CURRENT], {("current", None): {"bridge_ua": value}})
    assert bool(failures) == fails


@pytest.mark.parametrize("value, fails", [(1.0001, False), (0.9999, True)])
def test_judge_against_a_floor(value, fails):
    assert bool(rc.judge([FLOOR], {("current", None): {"l_level_ua": value}})) == fails


def test_every_sample_must_hold():
    results = {("trim_dnl", seed): {"worst_lsb": 0.1} for seed in (1, 2, 3)}
    assert rc.judge([DNL], results) == []
    results[("trim_dnl", 2)] = {"worst_lsb": 0.5001}
    assert rc.judge([DNL], results) == ["trim_dnl, sample 2: trim_dnl.worst_lsb = 0.5001 "
                                        "on the R/C netlist, outside -inf to 0.5"]
    del results[("trim_dnl", 3)]
    assert "sample 3: no figure" in rc.judge([DNL], results)[-1]


def test_missing_figure_fails():
    assert rc.judge([CURRENT], {("current", None): {"l_level_ua": 4.9}})
    assert rc.judge([CURRENT], {})


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_of_a_max_row_is_the_greatest(order):
    values = {1: 0.2, 2: 0.3}
    results = {("trim_dnl", seed): {"worst_lsb": values[seed]} for seed in order}
    assert rc.worst([DNL], results) == [(DNL, 0.3, 2)]


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_of_a_min_row_is_the_least(order):
    row = rc.Row("floor", "trim_dnl", "worst_lsb", least=0.0, samples=2)
    values = {1: 0.2, 2: 0.3}
    results = {("trim_dnl", seed): {"worst_lsb": values[seed]} for seed in order}
    assert rc.worst([row], results) == [(row, 0.2, 1)]


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(rc.RcError, match="no bench nokit"):
        rc.run_bench("nokit", tmp_path / "n.spice", tmp_path, common.Corner("tt", "typ", 3.3, 37.5))


def test_missing_netlist_fails(tmp_path, capsys):
    code = rc.main(["--netlist", str(tmp_path / "none.spice"), "--work", str(tmp_path / "work")])
    assert code == 1
    output = capsys.readouterr()
    assert output.out.strip().endswith(rc.FAILED)
    assert "no such netlist" in output.err
