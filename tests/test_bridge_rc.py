# ---------------------------------------------------------------------------
# test_bridge_rc.py  the stand-in check of the rows on the R/C netlist
# ---------------------------------------------------------------------------
import math

import pytest

from vinebridge.bridge import rc

ROW = {"supply_current": ("current", "bridge_ua", 6.0)}


def test_limits_come_from_the_locked_file():
    assert rc.limits(rc.LIMITS) == ROW


@pytest.mark.parametrize("value, fails", [
    (5.9999, False),
    (6.0, False),
    (6.0001, True),         # just past the limit
    (math.nan, True),
])
def test_judge_against_the_limit(value, fails):
    failures = rc.judge(ROW, {"current": {"bridge_ua": value}})
    assert bool(failures) == fails


def test_missing_figure_fails():
    assert rc.judge(ROW, {"current": {"l_level_ua": 4.9}})
    assert rc.judge(ROW, {})


@pytest.mark.parametrize("text", [
    "[[spec]\nname = ",                                                   # garbled
    '[[spec]]\nname = "other"\nfigure = "current.bridge_ua"\nmax = 6\n',  # no such row
    '[[spec]]\nname = "supply_current"\nfigure = "bridge_ua"\nmax = 6\n',  # no bench
    '[[spec]]\nname = "supply_current"\nfigure = "current.bridge_ua"\nmin = 1\n',
])
def test_unreadable_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(rc.RcError):
        rc.limits(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(rc.RcError):
        rc.limits(tmp_path / "none.toml")


def test_missing_netlist_fails(tmp_path, capsys):
    code = rc.main(["--rc", str(tmp_path / "none.spice"), "--c", str(tmp_path / "none.spice"),
                    "--work", str(tmp_path / "work")])
    assert code == 1
    assert capsys.readouterr().out.strip().endswith(rc.FAILED)
