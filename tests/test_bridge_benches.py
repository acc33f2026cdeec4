# ---------------------------------------------------------------------------
# test_bridge_benches.py  bridge bench runner, tables and environment
# ---------------------------------------------------------------------------
import pytest

from vinebridge.bridge import benches
from vinebridge.bridge.benches import BenchError, Setting
from vinebridge.bridge.schematic import Bridge

HEADER = " v-sweep             i(vp)               i(vn)               i(vsupply)"


def table_file(folder, rows, name="table.txt", header=HEADER):
    path = folder / name
    path.write_text("\n".join([header] + rows) + "\n")
    return path


def row(sweep, vp=-1e-7, vn=2e-7, supply=-4e-6):
    return f" {sweep:.12e} {vp:.12e} {vn:.12e} {supply:.12e}"


# ---------------------------------------------------------------- tables
def test_table_reads_every_row(tmp_path):
    path = table_file(tmp_path, [row(0, vp=-1.5e-7), row(1, vp=-1.25e-7)])
    table = benches.read_table(path, 2)
    assert [entry["sweep"] for entry in table] == [0, 1]
    assert table[1]["i(vp)"] == -1.25e-7


def test_code_sweep_splits_into_levels(tmp_path):
    rows = [row(code, vp=-code * 1e-8) for code in (4, 5, 6)] * 2
    high, low = benches.split_levels(benches.read_table(table_file(tmp_path, rows)), 4, 6)
    assert [round(entry["sweep"]) for entry in high] == [4, 5, 6]
    assert low[1]["i(vp)"] == -5e-8


@pytest.mark.parametrize("codes, message", [
    ((4, 5, 6, 4, 5), "5 rows, expected 6"),
    ((4, 6, 5, 4, 5, 6), "are not 4 to 6"),
])
def test_code_sweep_garbled_fails(tmp_path, codes, message):
    path = table_file(tmp_path, [row(code) for code in codes])
    with pytest.raises(BenchError, match=message):
        benches.split_levels(benches.read_table(path), 4, 6)


@pytest.mark.parametrize("rows, header, message", [
    ([], "", "empty table"),
    ([row(0) + " 1.0"], HEADER, "5 fields for 4 columns"),
    ([row(0).replace("e-07", "e-O7", 1)], HEADER, "not a number"),
    ([row(0).replace("1.000000000000e-07", "nan", 1)], HEADER, "not a finite number"),
    ([" 0 1"], " v-sweep i(vp)", r"no column i\(vn\), i\(vsupply\)"),
    ([row(0)], HEADER, "1 rows, expected 2"),
])
def test_garbled_table_fails(tmp_path, rows, header, message):
    path = table_file(tmp_path, rows, header=header)
    with pytest.raises(BenchError, match=message):
        benches.read_table(path, 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice wrote no table"):
        benches.read_table(tmp_path / "absent.txt")


# ---------------------------------------------------------------- levels
def test_level_pairs_give_mu(tmp_path):
    # Ierr,L = 3e-7 and Ierr,H = -1e-7 give mu = 2e-7 / 4e-7
    path = table_file(tmp_path, [row(0, vp=2e-7, vn=-1e-7), row(1, vp=-0.5e-7, vn=0.5e-7)])
    assert benches.level_pairs(benches.read_table(path), 1) == [pytest.approx(0.5)]


def test_level_pairs_in_the_wrong_order_fail(tmp_path):
    path = table_file(tmp_path, [row(1), row(0)])
    with pytest.raises(BenchError, match="not level L then level H"):
        benches.level_pairs(benches.read_table(path), 1)


def test_level_pairs_count(tmp_path):
    path = table_file(tmp_path, [row(0), row(1), row(0)])
    with pytest.raises(BenchError, match="3 rows, expected 4"):
        benches.level_pairs(benches.read_table(path), 2)


@pytest.mark.parametrize("mus, code", [
    ({10: 0.40, 11: 0.56, 12: 0.71}, 11),
    ({10: 0.45, 11: 0.61, 12: 0.77}, 10),
    ({0: 0.7, 1: 0.8}, 0),
    ({30: 0.2, 31: 0.3}, 31),
])
def test_nearest_code(mus, code):
    assert benches.nearest_code(mus) == code


# ---------------------------------------------------------------- balance search
@pytest.mark.parametrize("mus, first, last, expected", [
    ({10: 0.40, 11: 0.56}, 10, 11, True),
    ({10: 0.56, 11: 0.70}, 10, 11, False),        # below the window
    ({0: 0.56, 1: 0.70}, 0, 1, True),             # below code 0: saturated
    ({29: 0.30, 30: 0.45}, 29, 30, False),        # above the window
    ({30: 0.30, 31: 0.45}, 30, 31, True),         # above code 31: saturated
    ({10: 0.50, 11: 0.66}, 10, 11, True),
])
def test_window_holds_the_balance(mus, first, last, expected):
    assert benches.settled(mus, first, last) == expected


def test_chosen_code_is_read_from_the_log():
    assert benches.chosen_code("x\nbalance code 12\ny\n") == 12


@pytest.mark.parametrize("log, message", [
    ("no code here\n", "0 balance codes"),
    ("balance code 12\nbalance code 13\n", "2 balance codes"),
    ("balance code twelve\n", "not a number"),
])
def test_chosen_code_garbled_fails(log, message):
    with pytest.raises(BenchError, match=message):
        benches.chosen_code(log)


def test_search_sets_the_code_it_echoes():
    control = benches.balance_search(9, 15)
    assert "dc vcode 9 15 1 vdacsel 0 1 1" in control
    assert "let il = current[0,6]" in control and "let ih = current[7,13]" in control
    assert control[-3:] == ['echo "balance code $&code"', 'set code = "$&code"',
                            "alter vcode dc = $code"]
    assert "let code = 9 + best" in control


# ---------------------------------------------------------------- decks
def test_deck_drives_every_port(tmp_path):
    setting = Setting(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 3.3, 37.5)
    text = benches.deck(setting, ["op"])
    line = next(line for line in text.splitlines() if line.startswith("X1 "))
    ports = line.split()[1:-1]
    assert len(ports) == len(Bridge().ports())
    assert ports[:5] == ["vdd", "0", "outp", "outn", "dac"]
    assert ports[-2:] == ["pwm", "enable"]
    assert sum(1 for line in text.splitlines() if line.startswith("Btrim")) == 32
    assert "Bhold_p hold_p 0 V = v(vdd) / 2" in text and "Vp outp hold_p 0" in text


def test_fixed_common_mode_deck(tmp_path):
    setting = Setting(tmp_path / "h", tmp_path / "n", tmp_path, 2.7, 37.5)
    text = benches.deck(setting, ["op"], vcm=1.65)
    assert "Bhold_p hold_p 0 V = 1.65" in text and "Bhold_n hold_n 0 V = 1.65" in text


def test_nested_sweeps():
    assert benches.sweep_temps("t", (27.5, 32.5, 37.5, 42.5, 47.5))[0] == \
        "dc vdacsel 0 1 1 temp 27.5 47.5 5"
    assert benches.sweep_supplies("s", 2.7, 3.6)[0] == "dc vdacsel 0 1 1 vsupply 2.7 3.6 0.9"


# ---------------------------------------------------------------- environment
def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "37.5",
              "SIGNOFF_RES": "wcs"}
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def test_environment_is_read(tmp_path):
    setting = Setting.from_environment(environment(tmp_path))
    assert (setting.vdd, setting.temp, setting.res) == (3.3, 37.5, "wcs")


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_HEADER": None}, "SIGNOFF_HEADER: not set"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "is not a file"),
    ({"SIGNOFF_DIR": "/nonexistent"}, "is not a folder"),
    ({"SIGNOFF_VDD": "3.3V"}, "not a number"),
    ({"SIGNOFF_TEMP": ""}, "SIGNOFF_TEMP: not set"),
    ({"SIGNOFF_RES": "nokit"}, "'nokit' is not one of"),
])
def test_bad_environment_fails(tmp_path, changes, message):
    with pytest.raises(BenchError, match=message):
        Setting.from_environment(environment(tmp_path, **changes))


def test_command_fails_without_a_figure(tmp_path, monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                "SIGNOFF_TEMP", "SIGNOFF_RES"):
        monkeypatch.delenv(key, raising=False)
    assert benches.main(["current"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "SIGNOFF_HEADER: not set" in output.err


def test_unknown_bench_fails():
    with pytest.raises(SystemExit):
        benches.main(["settle"])
