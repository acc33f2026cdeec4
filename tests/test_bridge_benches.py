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


def test_deck_starts_at_its_inputs(tmp_path):
    setting = Setting(tmp_path / "h", tmp_path / "n", tmp_path, 3.3, 37.5)
    text = benches.deck(setting, ["op"], start=benches.Start(level=1, enable=0, code=7),
                        netlist=tmp_path / "dc.spice", nodeset_lines=[".param a=1"])
    lines = text.splitlines()
    assert "Vlevel level 0 1" in lines and "Venablesel enablesel 0 0" in lines
    assert "Vcode code 0 7" in lines and f".include {tmp_path / 'dc.spice'}" in lines
    assert lines.index(".param a=1") < lines.index(next(line for line in lines
                                                        if line.startswith("X1 ")))


def test_nested_sweeps():
    assert benches.sweep_temps("t", (27.5, 32.5, 37.5, 42.5, 47.5))[0] == \
        "dc vlevel 0 1 1 temp 27.5 47.5 5"
    assert benches.sweep_supplies("s", 2.7, 3.6, 4)[0] == "dc vlevel 0 3 1 vsupply 2.7 3.6 0.9"
    assert benches.sweep_codes("c", 12, -1)[0] == "dc vcode 12 -1 -1 vlevel 0 1 1"
    assert benches.sweep_codes("c", 31, -1, levels=1)[0] == "dc vcode 31 -1 -1"
    with pytest.raises(BenchError, match="3 levels"):
        benches.sweep_temps("t", (32.5, 42.5), 3)


# ---------------------------------------------------------------- levels and nodeset
@pytest.mark.parametrize("level, dac, pwm", [(0, 0, 0), (1, 1, 0), (2, 1, 1), (3, 0, 1)])
def test_levels_change_one_input_a_step(level, dac, pwm):
    inputs = benches.Start(level=level).inputs()
    assert (inputs["dac"], inputs["pwm"]) == (dac, pwm)
    assert benches.level_of(dac, pwm) == level


def test_nodeset_follows_the_start():
    bridge = Bridge()
    nets = bridge.driven_nets()
    assert len(nets) == 39
    values = benches.nodeset_parameters(benches.Start(level=0, code=9), 3.3,
                                        bridge.circuit(), nets)
    assert values["ns_dac_b"] == 3.3 and values["ns_enable_b"] == 0
    assert values["ns_bypass"] == 3.3 and values["ns_lsb"] == 0
    assert values["ns_trim_b9"] == 0 and values["ns_trim_b10"] == 3.3
    down = benches.nodeset_parameters(benches.Start(level=2, enable=0, code=31), 2.7,
                                      bridge.circuit(), nets)
    assert down["ns_dac_b"] == 0 and down["ns_enable_b"] == 2.7 and down["ns_pwm_b"] == 0
    assert down["ns_bypass"] == 0 and down["ns_lsb"] == 0 and down["ns_lsb_b"] == 2.7
    assert down["ns_trim_b31"] == 0 and down["ns_trim_b9"] == 2.7
    param, nodeset = benches.nodeset({"ns_dac_b": 3.3, "ns_lsb": 0})
    assert param == ".param ns_dac_b=3.3 ns_lsb=0"
    assert nodeset == ".nodeset v(x1.dac_b)={ns_dac_b} v(x1.lsb)={ns_lsb}"
    assert benches.restart({"ns_lsb": 3.3}) == ["alterparam ns_lsb = 3.3"]


def test_nodeset_of_a_net_no_input_decides_fails():
    bridge = Bridge()
    with pytest.raises(benches.logic.LogicError, match="no level for sw1"):
        benches.nodeset_parameters(benches.Start(), 3.3, bridge.circuit(), ["dac_b", "sw1"])


def test_four_level_pairs_by_pwm(tmp_path):
    # pwm 0: L then H; pwm 1: H then L (levels 2 and 3)
    rows = [row(0, vp=2e-7, vn=-1e-7), row(1, vp=-0.5e-7, vn=0.5e-7),
            row(2, vp=-1e-7, vn=1e-7), row(3, vp=3e-7, vn=-1e-7)] * 2
    pairs = benches.level_pairs(benches.read_table(table_file(tmp_path, rows)), 2, 4)
    assert pairs[0] == [pytest.approx(0.5)] * 2
    assert pairs[1] == [pytest.approx(2e-7 / 6e-7)] * 2


def test_four_levels_out_of_order_fail(tmp_path):
    rows = [row(level) for level in (0, 1, 3, 2)]
    with pytest.raises(BenchError, match="not level L then level H"):
        benches.level_pairs(benches.read_table(table_file(tmp_path, rows)), 1, 4)


def test_code_sweep_down_splits_into_levels(tmp_path):
    rows = [row(code, vp=-code * 1e-8) for code in (6, 5, 4)] * 2
    high, low = benches.split_levels(benches.read_table(table_file(tmp_path, rows)), 6, 4)
    assert [round(entry["sweep"]) for entry in low] == [6, 5, 4]
    with pytest.raises(BenchError, match="are not 4 to 6"):
        benches.split_levels(benches.read_table(table_file(tmp_path, rows, "up.txt")), 4, 6)


# ---------------------------------------------------------------- capacitors
def test_capacitors_are_left_out():
    text = "\n".join(["* block", "X1 a b c rsil l=1u w=1u", "C1 a b 1f", "+ m=1",
                      "cw2 a 0 2f", "R1 a b 1k", "+ tc1=0", ".ends", ""])
    assert benches.without_capacitors(text) == "\n".join(
        ["* block", "X1 a b c rsil l=1u w=1u", "R1 a b 1k", "+ tc1=0", ".ends", ""])


# ---------------------------------------------------------------- runs
def fake_runner(tmp_path, monkeypatch, log):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("X1 a b c rsil\nC1 a b 1f\n")
    setting = Setting(tmp_path / "h", netlist, tmp_path, 3.3, 37.5)
    monkeypatch.setattr(benches.spice, "run", lambda *args, **kwargs: log)
    return benches.Runner(setting, "fake")


def test_run_reads_the_netlist_without_capacitors(tmp_path, monkeypatch):
    runner = fake_runner(tmp_path, monkeypatch, "ok\n")
    runner.run(["op"])
    assert runner.dc_netlist.read_text() == "X1 a b c rsil\n"


@pytest.mark.parametrize("log, message", [
    ("Warning: Nodeset on non-existent node x1.dac_b, ignored\n", "must be named"),
    ("Note: Transient op started\nNote: Transient op finished successfully\n",
     "transient op is no DC solution"),
])
def test_run_fails_on_a_lost_nodeset_or_a_transient_op(tmp_path, monkeypatch, log, message):
    runner = fake_runner(tmp_path, monkeypatch, log)
    with pytest.raises(BenchError, match=message):
        runner.run(["op"])


def test_run_notes_gmin_stepping(tmp_path, monkeypatch, capsys):
    runner = fake_runner(tmp_path, monkeypatch, "Note: Starting dynamic gmin stepping\n")
    runner.run(["op"])
    assert "needed gmin stepping" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, monkeypatch):
    runner = fake_runner(tmp_path, monkeypatch, "ok\n")
    runner.setting.netlist.unlink()
    with pytest.raises(BenchError, match="cells.spice"):
        runner.run(["op"])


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
