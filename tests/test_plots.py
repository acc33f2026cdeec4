# ---------------------------------------------------------------------------
# test_plots.py  datasheet plot generator, its arithmetic and its data
# ---------------------------------------------------------------------------
import math
import struct
from pathlib import Path
from types import SimpleNamespace

import pytest

from vinebridge.bridge import benches, common, figures, plots
from vinebridge.bridge.common import Corner
from vinebridge.bridge.plots import PlotError
from vinebridge.bridge.sizing import CODES, RANGE

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "doc" / "plots"
COMMAND = ("python3 -m vinebridge.bridge.plots --netlist cells.spice --work build/plots "
           "--out doc/plots")
EDGES = list(benches.SETTLE_EDGES)
END = benches.SETTLE_END
UNIT = 22.3e3

LIMITS = """\
[[corner]]
name = "typical"
process = "tt"
res = "typ"
vdd = 3.3
temp = 37.5

[[corner]]
name = "slow_mos_high_res"
process = "ss"
res = "wcs"
vdd = 3.3
temp = 37.5

[[spec]]
name = "trim_dnl"
figure = "trim_dnl.worst_lsb"
max = 0.5
samples = 3

[[spec]]
name = "settling"
figure = "settling.time_us"
max = 8
"""


# ---------------------------------------------------------------- planted data
def string(units, fixed=500e3):
    """Arm resistance at every code of a string of the given units."""
    values = [fixed]
    for unit in units:
        values.append(values[-1] + unit)
    return dict(enumerate(values))


def units(seed, arm):
    """31 units with one long unit whose size and place follow the sample."""
    found = [UNIT] * CODES
    found[(seed * 7 + arm) % CODES] = UNIT * (1 + 0.01 * seed + 0.003 * arm)
    return found


def pulse(tau_down=0.3e-6, tau_up=0.6e-6, low=1.25e-6, high=-0.34e-6):
    """Ierr at level H until 40 us, then L, then H, each approached with its
    own time constant, on a 20 ns grid."""
    times = [index * 20e-9 for index in range(round(END / 20e-9) + 1)]
    values = []
    for time in times:
        if time <= EDGES[0]:
            values.append(high)
        elif time <= EDGES[1]:
            values.append(low + (high - low) * math.exp(-(time - EDGES[0]) / tau_down))
        else:
            values.append(high + (low - high) * math.exp(-(time - EDGES[1]) / tau_up))
    return times, values


def plant(folder, samples=3):
    """The three CSV files of a planted run."""
    corners = {"typical": (Corner("tt", "typ", 3.3, 37.5), 12,
                           [0.855 - 0.0289 * (temp - 27.5) for temp in RANGE]),
               "slow_mos_high_res": (Corner("ss", "wcs", 3.3, 37.5), 9,
                                     [0.854 - 0.0289 * (temp - 27.5) for temp in RANGE])}
    plots.write_data(folder / "mu_corners.csv", COMMAND, plots.MU_COLUMNS,
                     plots.mu_rows(corners))
    arms = {seed: (string(units(seed, 1)), string(units(seed, 2)))
            for seed in range(1, samples + 1)}
    worst, _ = figures.worst_dnl_lsb(arms[samples][1])
    plots.write_data(folder / "trim_dnl.csv", COMMAND, plots.DNL_COLUMNS, plots.dnl_rows(arms),
                     {plots.CHECK_NOTE: f"sample {samples}: worst_lsb {worst:.9g}"})
    times, values = pulse()
    plots.write_data(folder / "settling.csv", COMMAND, plots.SETTLE_COLUMNS,
                     plots.settle_rows(times, values), {plots.CODE_NOTE: 12})
    limits = folder / "limits.toml"
    limits.write_text(LIMITS)
    return limits


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# ---------------------------------------------------------------- DNL arithmetic
def test_dnl_of_a_planted_string():
    # 30 units of 1 and one of 1.31: LSB 1.01, so that unit is +0.297 and the rest -0.0099
    found = plots.dnl_steps(string([1.0] * 5 + [1.31] + [1.0] * 25, fixed=10.0))
    assert found[5] == pytest.approx(1.31 / 1.01 - 1)
    assert found[0] == pytest.approx(1 / 1.01 - 1)
    assert sum(found) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("place", [2, 28])
def test_worst_dnl_equals_the_bench_arithmetic(place):
    planted = [UNIT] * CODES
    planted[place] = 1.2 * UNIT
    planted[30 - place] = 0.9 * UNIT
    steps = plots.dnl_steps(string(planted))
    worst, step = figures.worst_dnl_lsb(string(planted))
    assert max(abs(value) for value in steps) == pytest.approx(worst, rel=1e-12)
    assert steps.index(max(steps, key=abs)) == step == place


@pytest.mark.parametrize("resistances, message", [
    ({0: 2.0, 1: 1.0}, "does not rise"),
    ({0: 1.0, 2: 2.0}, "not 0 to N"),
    ({0: 1.0}, "not 0 to N"),
    ({0: 1.0, 1: math.nan}, "not a finite number"),
])
def test_dnl_of_a_bad_string_fails(resistances, message):
    with pytest.raises(PlotError, match=message):
        plots.dnl_steps(resistances)


@pytest.mark.parametrize("first, second", [(0.03, 0.04), (0.04, 0.03)])
def test_worst_sample_in_either_order(first, second):
    rows = [{"seed": 1, "arm": 1, "worst_lsb": first}, {"seed": 2, "arm": 2, "worst_lsb": second}]
    assert plots.worst_sample(rows)["worst_lsb"] == 0.04
    assert plots.worst_sample(rows[::-1])["worst_lsb"] == 0.04


def test_worst_sample_of_none_fails():
    with pytest.raises(PlotError, match="no trim samples"):
        plots.worst_sample([])


# ---------------------------------------------------------------- trim_dnl bench split
def code_table(folder, rn1, rn2, vdd=3.3):
    """codes.txt as the trim_dnl deck writes it, from planted arms."""
    vcm, open_p, open_n = vdd / 2, -2e-9, 3e-9
    lines = [" v-sweep i(vp) i(vn) i(vsupply)"]
    for code in range(CODES, -2, -1):
        outp = open_p if code < 0 else open_p - vcm / rn1[code]
        outn = open_n if code < 0 else open_n + (vdd - vcm) / rn2[code]
        lines.append(f" {code:.12e} {outp:.15e} {outn:.15e} -4.4e-06")
    (folder / "codes.txt").write_text("\n".join(lines) + "\n")


def test_trim_arms_and_the_bench_agree(tmp_path, monkeypatch):
    rn1, rn2 = string(units(4, 1)), string(units(4, 2))
    setting = benches.Setting(tmp_path / "h", tmp_path / "n", tmp_path, 3.3, 37.5)

    def run(self, control, **kwargs):
        code_table(tmp_path, rn1, rn2)
        return tmp_path, "ok\n"

    monkeypatch.setattr(benches.Runner, "run", run)
    arm1, arm2 = benches.trim_arms(benches.Runner(setting, "trim_dnl"))
    assert [arm1[code] for code in range(CODES + 1)] == pytest.approx(list(rn1.values()))
    assert [arm2[code] for code in range(CODES + 1)] == pytest.approx(list(rn2.values()))
    bench = benches.bench_trim_dnl(benches.Runner(setting, "trim_dnl"))
    rows = plots.dnl_rows({4: (arm1, arm2)})
    assert float(rows[bench["arm"] - 1][2]) == pytest.approx(bench["worst_lsb"], rel=1e-9)
    assert int(rows[bench["arm"] - 1][3]) == bench["step"]


# ---------------------------------------------------------------- settling trace
def test_edge_traces_of_a_planted_pulse():
    times, values = pulse()
    (down, up) = plots.edge_traces(times, values, EDGES, END)
    assert (down[0], down[1], up[0]) == (EDGES[0], -0.34e-6, EDGES[1])
    assert down[2] == pytest.approx(1.25e-6, rel=1e-9)
    assert up[1] == down[2] and up[2] == pytest.approx(-0.34e-6, rel=1e-9)
    assert down[3][0] > 0 and down[3][-1] == pytest.approx(EDGES[1] - EDGES[0])

    # a step of 1.59 uA: after one time constant exp(-1) of it remains
    index = min(range(len(down[3])), key=lambda index: abs(down[3][index] - 0.3e-6))
    deviation = plots.deviation_percent(down[4], down[1], down[2])
    assert deviation[index] == pytest.approx(-100 * math.exp(-1), rel=1e-6)
    deviation = plots.deviation_percent(up[4], up[1], up[2])
    assert deviation[index] == pytest.approx(100 * math.exp(-0.3 / 0.6), rel=1e-6)


def test_settling_figures_of_a_planted_pulse():
    # 0.1 % of the step is left after ln(1000) time constants
    each, worst, edge = plots.settle_figures(*pulse())
    assert each == pytest.approx([0.3e-6 * math.log(1000), 0.6e-6 * math.log(1000)], rel=5e-3)
    assert (worst, edge) == (each[1], EDGES[1])
    each, worst, edge = plots.settle_figures(*pulse(tau_down=0.6e-6, tau_up=0.3e-6))
    assert (worst, edge) == (each[0], EDGES[0])


def test_settling_trace_and_the_bench_agree(tmp_path, monkeypatch):
    times, values = pulse()
    setting = benches.Setting(tmp_path / "h", tmp_path / "n", tmp_path, 3.3, 37.5)
    monkeypatch.setattr(benches.Runner, "balance", lambda self, *args: SimpleNamespace(code=12))

    def run(self, control, **kwargs):
        lines = [" time i(vp) i(vn) i(vsupply)"]
        lines += [f" {time:.12e} {value:.15e} 0 -4e-06" for time, value in zip(times, values)]
        (tmp_path / "settle.txt").write_text("\n".join(lines) + "\n")
        return tmp_path, "ok\n"

    monkeypatch.setattr(benches.Runner, "run", run)
    balance, found_times, found_values = benches.settling_trace(benches.Runner(setting, "s"))
    assert balance.code == 12 and found_values == pytest.approx(values)
    bench = benches.bench_settling(benches.Runner(setting, "s"))
    _, worst, _ = plots.settle_figures(found_times, found_values)
    assert 1e6 * worst == pytest.approx(bench["time_us"], rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda times, values: (times[::-1], values), "do not rise"),
    (lambda times, values: (times[:100], values[:100]), "does not hold"),
    (lambda times, values: (times, values[:-1]), "times against"),
])
def test_bad_trace_fails(change, message):
    with pytest.raises(PlotError, match=message):
        plots.edge_traces(*change(*pulse()), EDGES, END)


def test_flat_edge_fails():
    with pytest.raises(PlotError, match="no step"):
        plots.deviation_percent([1.0, 1.0], 1.0, 1.0)


# ---------------------------------------------------------------- corners
def balance_and_range(difference):
    mus = [0.855 - 0.0289 * (temp - 27.5) for temp in RANGE]
    balance = SimpleNamespace(code=12, mus={12: mus[RANGE.index(37.5)] + difference})
    return lambda runner: (balance, mus)


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False), (-1.01, False)])
def test_range_and_code_sweeps_must_agree(tmp_path, monkeypatch, share, passes):
    monkeypatch.setattr(benches, "over_range", balance_and_range(share * plots.MU_AGREEMENT))
    corner = Corner("tt", "typ", 3.3, 37.5)
    if passes:
        assert plots.run_corner(tmp_path / "n", tmp_path / "c", corner)[0] == 12
    else:
        with pytest.raises(PlotError, match="in the code sweep at code 12"):
            plots.run_corner(tmp_path / "n", tmp_path / "c", corner)


def test_corner_off_the_range_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "over_range", balance_and_range(0))
    with pytest.raises(PlotError, match="no point of the range"):
        plots.run_corner(tmp_path / "n", tmp_path / "c", Corner("tt", "typ", 3.3, 40.0))


# ---------------------------------------------------------------- CSV files
def test_planted_files_read_back(tmp_path):
    plant(tmp_path)
    _, corners = plots.read_mu(tmp_path / "mu_corners.csv")
    assert [entry["code"] for entry in corners.values()] == [12, 9]
    _, notes, samples = plots.read_dnl(tmp_path / "trim_dnl.csv")
    assert len(samples) == 6 and plots.bench_check(notes, samples)[0] == 3
    _, code, times, _ = plots.read_settle(tmp_path / "settling.csv")
    assert code == 12 and times[0] < EDGES[0] <= times[1]


@pytest.mark.parametrize("name, edit, message", [
    ("mu_corners", lambda text: text.replace("# generated by ", "# "), "name the generator"),
    ("mu_corners", lambda text: text.replace("temp_degc", "temp"), "no header line"),
    ("mu_corners", lambda text: text.replace(",27.5,0.855", ",27.5,0.8S5"), "is not a number"),
    ("mu_corners", lambda text: text.replace(",27.5,0.855", ",27.5,nan"), "is not finite"),
    ("mu_corners", lambda text: text.replace(",27.5,0.855", ",27.5,0.855,1"), "7 fields"),
    ("mu_corners", lambda text: text.replace("typical,tt,typ,12,32.5", "typical,tt,typ,13,32.5"),
     "has codes 12 and 13"),
    ("mu_corners", lambda text: "\n".join(text.splitlines()[:4]) + "\n", "temperatures"),
    ("mu_corners", lambda text: "\n".join(text.splitlines()[:2]) + "\n", "no rows"),
    ("trim_dnl", lambda text: text.replace("# bench_check", "# bench check"), "no note"),
    ("trim_dnl", lambda text: text.replace("worst_lsb 0.0", "worst_lsb x0.0"),
     "is not 'sample S"),
    ("trim_dnl", lambda text: text.replace("# bench_check = sample 3", "# bench_check = sample 4"),
     "has no rows"),
    ("trim_dnl", lambda text: text.replace("\n# bench_check", "\nbench_check"), "no header"),
    ("settling", lambda text: text.replace("# code = 12\n", ""), "no note 'code = N'"),
    ("settling", lambda text: text.replace("# code = 12", "# code 12"), "no '# name = value'"),
])
def test_garbled_file_fails(tmp_path, name, edit, message):
    plant(tmp_path)
    path = tmp_path / f"{name}.csv"
    path.write_text(edit(path.read_text()))
    with pytest.raises(PlotError, match=message):
        plots.draw_all(tmp_path, tmp_path / "limits.toml")


def edit_row(tmp_path, column, change):
    """Change one field of the first data row of trim_dnl.csv."""
    path = tmp_path / "trim_dnl.csv"
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("seed,")) + 1
    fields = lines[index].split(",")
    position = plots.DNL_COLUMNS.index(column)
    fields[position] = change(fields[position])
    lines[index] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("share, passes", [(0.9, True), (1.1, False)])
def test_worst_must_match_its_steps(tmp_path, share, passes):
    plant(tmp_path)
    path = tmp_path / "trim_dnl.csv"
    row = path.read_text().splitlines()[3].split(",")
    written = abs(float(row[plots.DNL_COLUMNS.index(f"dnl_{row[3]}")]))
    slack = share * 0.5 * 10 ** -plots.DNL_DIGITS
    path = edit_row(tmp_path, "worst_lsb", lambda text: f"{written + slack:.9g}")
    if passes:
        plots.read_dnl(path)
    else:
        with pytest.raises(PlotError, match="does not match its steps"):
            plots.read_dnl(path)


@pytest.mark.parametrize("column, change, message", [
    ("dnl_20", lambda text: f"{float(text) + 0.01:.5f}", "sum to"),
    ("worst_step", lambda text: "31", "is not a step"),
    ("arm", lambda text: "3", "lacks Rn arm"),
    ("seed", lambda text: "2", "appear twice"),
])
def test_inconsistent_sample_fails(tmp_path, column, change, message):
    plant(tmp_path)
    with pytest.raises(PlotError, match=message):
        plots.read_dnl(edit_row(tmp_path, column, change))


@pytest.mark.parametrize("share, passes", [(0.5, True), (2.0, False)])
def test_bench_check_tolerance(tmp_path, share, passes):
    plant(tmp_path)
    _, notes, samples = plots.read_dnl(tmp_path / "trim_dnl.csv")
    worst = max(sample["worst_lsb"] for sample in samples if sample["seed"] == 3)
    notes[plots.CHECK_NOTE] = (f"sample 3: worst_lsb "
                               f"{worst * (1 + share * plots.BENCH_AGREEMENT):.17g}")
    if passes:
        assert plots.bench_check(notes, samples) == (3, pytest.approx(worst))
    else:
        with pytest.raises(PlotError, match="the trim_dnl bench gives"):
            plots.bench_check(notes, samples)


def test_missing_file_fails(tmp_path):
    plant(tmp_path)
    (tmp_path / "settling.csv").unlink()
    with pytest.raises(PlotError, match="settling.csv"):
        plots.draw_all(tmp_path, tmp_path / "limits.toml")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('name = "typical"', 'name = "nokit"'), "no corner named typical"),
    (lambda text: text.replace("samples = 3\n", ""), "has no 'samples'"),
    (lambda text: text.replace('"settling.time_us"', '"settle.time_us"'),
     "has no 'settling.time_us'"),
    (lambda text: text + "[[", "limits.toml"),
])
def test_bad_limits_fail(tmp_path, edit, message):
    limits = plant(tmp_path)
    limits.write_text(edit(limits.read_text()))
    with pytest.raises(PlotError, match=message):
        plots.read_limits(limits)


# ---------------------------------------------------------------- drawing
def test_redraw_from_data(tmp_path, capsys):
    limits = plant(tmp_path)
    assert plots.main(["--from-data", "--out", str(tmp_path), "--limits", str(limits)]) == 0
    first = {name: (tmp_path / f"{name}.png").read_bytes() for name in plots.NAMES}
    assert png_size(tmp_path / "mu_corners.png")[0] == 800
    assert png_size(tmp_path / "settling.png")[0] == 800
    assert b"tEXt" not in first["trim_dnl"] and b"tIME" not in first["trim_dnl"]
    output = capsys.readouterr().out
    # one unit of 1.036 among 30 of 1: LSB 31.036 / 31, DNL 1.036 / 1.00116 - 1
    assert "worst 0.0348 LSB (sample 3, arm 2, step 23)" in output
    assert "settling: worst 4.145 us, edge at 80 us" in output

    assert plots.main(["--from-data", "--out", str(tmp_path), "--limits", str(limits)]) == 0
    assert all((tmp_path / f"{name}.png").read_bytes() == first[name] for name in plots.NAMES)


def test_redraw_of_garbled_data_fails(tmp_path, capsys):
    limits = plant(tmp_path)
    (tmp_path / "mu_corners.csv").write_text("corner,mu\ntypical,0.5\n")
    assert plots.main(["--from-data", "--out", str(tmp_path), "--limits", str(limits)]) == 1
    assert "does not name the generator" in capsys.readouterr().err


def test_run_needs_a_netlist(tmp_path, capsys):
    with pytest.raises(SystemExit):
        plots.main(["--out", str(tmp_path)])
    assert plots.main(["--netlist", str(tmp_path / "absent.spice"), "--out", str(tmp_path),
                       "--work", str(tmp_path / "work")]) == 1
    assert "no such netlist" in capsys.readouterr().err


def test_run_writes_the_data_it_draws(tmp_path, monkeypatch, capsys):
    (tmp_path / "planted").mkdir()
    limits = plant(tmp_path / "planted")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    times, values = pulse()
    monkeypatch.setattr(common, "header", lambda folder, corner, seed=None: Path(folder) / "h")
    monkeypatch.setattr(benches, "settling_trace",
                        lambda runner: (SimpleNamespace(code=12), times, values))
    monkeypatch.setattr(benches, "over_range", balance_and_range(0))

    def arms(runner):
        seed = int(runner.setting.folder.name.rsplit("_", 1)[1])
        return string(units(seed, 1)), string(units(seed, 2))

    monkeypatch.setattr(benches, "trim_arms", arms)
    monkeypatch.setattr(benches, "bench_trim_dnl", lambda runner: {
        "worst_lsb": figures.worst_dnl_lsb(arms(runner)[1])[0]})
    out = tmp_path / "out"
    assert plots.main(["--netlist", str(netlist), "--work", str(tmp_path / "work"),
                       "--out", str(out), "--limits", str(limits), "--jobs", "2"]) == 0
    assert (tmp_path / "work" / "trim_dnl_check_sample_3").is_dir()
    assert (out / "trim_dnl.csv").read_text().startswith(
        f"# generated by python3 -m vinebridge.bridge.plots --netlist {netlist}")
    assert all((out / f"{name}.png").is_file() for name in plots.NAMES)
    assert "sample 3, bench_trim_dnl worst_lsb" in capsys.readouterr().out


# ---------------------------------------------------------------- committed data
def test_committed_mu_against_equation_3():
    """mu of the typical corner against equation (3) on the sizing's arms.
    The extracted end term puts the balance about half a code off the
    sizing's, so 0.1 in mu is allowed; the span must agree to 5 %."""
    from vinebridge.bridge.sizing import Sizing
    from vinebridge.study import StudyData

    _, corners = plots.read_mu(DATA / "mu_corners.csv")
    typical = corners["typical"]
    sizing = Sizing(StudyData.load())
    hand = [sizing.mu(typical["code"], ("typ", "typ"), temp) for temp in RANGE]
    assert typical["mus"][RANGE.index(37.5)] == pytest.approx(hand[RANGE.index(37.5)], abs=0.1)
    assert typical["mus"][0] - typical["mus"][-1] == pytest.approx(hand[0] - hand[-1], rel=0.05)


def test_committed_dnl_matches_the_bench_run():
    _, notes, samples = plots.read_dnl(DATA / "trim_dnl.csv")
    seed, bench = plots.bench_check(notes, samples)
    assert plots.worst_sample(samples)["seed"] == seed
    assert plots.worst_sample(samples)["worst_lsb"] == bench


def test_committed_settling_against_an_exponential_tail():
    """Each edge's settling time against one time constant fitted to the
    deviation 1 us and 2 us after the edge and carried on to 0.1 %."""
    _, _, times, values = plots.read_settle(DATA / "settling.csv")
    each, _, _ = plots.settle_figures(times, values)
    for result, (_, before, final, after, trace) in zip(
            each, plots.edge_traces(times, values, EDGES, END)):
        deviation = [abs(value) for value in plots.deviation_percent(trace, before, final)]
        points = [min(range(len(after)), key=lambda index: abs(after[index] - moment))
                  for moment in (1e-6, 2e-6)]
        (early, late) = [(after[index], deviation[index]) for index in points]
        tau = (late[0] - early[0]) / math.log(early[1] / late[1])
        assert early[0] + tau * math.log(early[1] / 0.1) == pytest.approx(result, abs=0.1e-6)
