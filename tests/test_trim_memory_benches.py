# ---------------------------------------------------------------------------
# test_trim_memory_benches.py  the memory's bench decks and their parsing
# ---------------------------------------------------------------------------
import pytest

from vinebridge.environment import Setting
from vinebridge.trim_memory import benches
from vinebridge.trim_memory.benches import BenchError
from vinebridge.trim_memory.schematic import BITS


def netlist(tmp_path, cut=None, twice=None):
    """A block of antifuse cells on x0..x11, one cell cut or doubled."""
    lines = [".subckt antifuse plate x vss", "XMAF x plate x vss sg13_lv_nmos w=1u l=1u", ".ends",
             ".subckt trim_memory vdd vss sense load program "
             + " ".join(f"d{bit}" for bit in range(BITS)) + " "
             + " ".join(f"q{bit}" for bit in range(BITS))]
    for bit in range(BITS):
        plate = "loose" if bit == cut else f"pl{bit}"
        lines.append(f"XAF{bit} {plate} x{bit} vss antifuse")
        if bit == twice:
            lines.append(f"XAFB{bit} pl{bit} x{bit} vss antifuse")
    lines += ["XMINH inhibit sense vss vss sg13_hv_nmos w=1u l=0.45u", ".ends"]
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------- patterns
def test_the_28_patterns():
    found = benches.patterns()
    assert len(found) == 28 and len({name for name, _, _ in found}) == 28
    values = {name: sum(bit << index for index, bit in enumerate(bits))
              for name, bits, _ in found}
    assert values["all_zeros"] == 0 and values["all_ones"] == 0xFFF
    assert values["0xAAA"] == 0xAAA and values["0x555"] == 0x555
    assert values["walking_one_11"] == 0x800 and values["walking_zero_0"] == 0xFFE
    models = {model for _, bits, model in found if any(bits)}
    assert models == {"channel", "overlap"}


def test_load_falls_exactly_10_us_after_sense_rises():
    reads = [read for _, _, read in benches.pattern_reads()]
    for read, following in zip(reads, reads[1:]):
        assert read.load_fall - read.sense_rise == pytest.approx(10e-6, abs=1e-15)
        assert read.sense_fall - read.load_fall > 1e-6 - 1e-15
        assert following.sense_rise > read.sense_fall


def test_models_change_in_standby():
    reads = [benches.Read((0,), "channel", 1e-6, 11e-6), benches.Read((1,), "overlap", 14e-6, 24e-6)]
    sense, load, switches = benches.sequence(reads)
    change = reads[0].sense_fall + benches.STANDBY_GAP / 4
    assert reads[0].sense_fall + benches.EDGE < change
    assert change + benches.SWITCH_EDGE < reads[1].sense_rise
    on = dict(benches._clean(switches[(1, "overlap")]))
    assert on[change] == 0 and on[change + benches.SWITCH_EDGE] == 1
    off = dict(benches._clean(switches[(0, "channel")]))
    assert off[change] == 1 and off[change + benches.SWITCH_EDGE] == 0


# ---------------------------------------------------------------- the netlist
def test_every_bit_finds_its_antifuse(tmp_path):
    block = benches.Block.read(netlist(tmp_path))
    assert block.plates[3] == "x1.pl3" and block.nodes[3] == "x1.x3"
    assert block.ports[:3] == ["vdd", "vss", "sense"]


def test_a_cut_plate_is_found_on_its_own_net(tmp_path):
    block = benches.Block.read(netlist(tmp_path, cut=5))
    assert block.plates[5] == "x1.loose"


def test_two_cells_on_one_node_fail(tmp_path):
    with pytest.raises(BenchError, match="2 antifuse devices on node x1.x4"):
        benches.Block.read(netlist(tmp_path, twice=4))


def test_a_missing_node_fails(tmp_path):
    block = benches.Block.read(netlist(tmp_path))
    assert block.need("x1.inhibit") == "x1.inhibit"
    with pytest.raises(BenchError, match="x1.vread is not in the netlist"):
        block.need("x1.vread")


def test_a_netlist_without_the_block_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a\nXM1 a a a a sg13_hv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(BenchError, match="no subcircuit trim_memory"):
        benches.Block.read(path)


def test_the_deck_holds_inhibit_and_refuses_an_unknown_nodeset(tmp_path):
    block = benches.Block.read(netlist(tmp_path))
    setting = Setting(tmp_path / "h", tmp_path / "n", tmp_path, 3.3, 37.5)
    text = benches.deck(setting, block, "t", [], {"sense": 3.3})
    assert "Vhold x1.inhibit 0 0" in text and "Vsense sense 0 3.3" in text
    assert "\nX1 vdd 0 sense load program d0 " in text
    with pytest.raises(BenchError, match="x1.read is not in the netlist"):
        benches.deck(setting, block, "t", [], {}, nodeset={"x1.read": 3.3})


# ---------------------------------------------------------------- printed values
def test_printed_values_once_each():
    log = "i(vhold) = 1.0e-12\n-i(vsupply) = 1.2e-06\n"
    assert benches.printed(log, ["-i(vsupply)"], "t") == {"-i(vsupply)": 1.2e-6}
    with pytest.raises(BenchError, match="printed 0 times"):
        benches.printed(log, ["v(q0)"], "t")
    with pytest.raises(BenchError, match="printed 2 times"):
        benches.printed(log + log, ["i(vhold)"], "t")
    with pytest.raises(BenchError, match="not a number"):
        benches.printed("v(q0) = nan-ish\n", ["v(q0)"], "t")


@pytest.mark.parametrize("current", [1.01e-9, -1.01e-9], ids=["into", "out_of"])
def test_a_hold_past_the_leakage_limit_fails(current):
    benches.check_hold(0.99e-9, "t")
    with pytest.raises(BenchError, match="does not hold its read state"):
        benches.check_hold(current, "t")


def test_wrdata_columns_and_garbled_files(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n1e-6 3 1e-6 4\n")
    assert benches.read_wrdata(path, ["a", "b"], "t") == ([0.0, 1e-6], [[1.0, 3.0], [2.0, 4.0]])
    path.write_text("0 1 0\n")
    with pytest.raises(BenchError, match="3 fields"):
        benches.read_wrdata(path, ["a", "b"], "t")
    path.write_text("")
    with pytest.raises(BenchError, match="no data"):
        benches.read_wrdata(path, ["a"], "t")
    with pytest.raises(BenchError):
        benches.read_wrdata(tmp_path / "missing.txt", ["a"], "t")


# ---------------------------------------------------------------- restarts
class FakeTransient:
    """Stands in for ngspice: writes the outputs of a segment up to a stop
    time, at every read's sample instant with q<bit> = bit level 1."""

    def __init__(self, stops):
        self.stops = list(stops)    # None finishes the segment, a time stops it there
        self.decks = []

    def __call__(self, setting, text, name, timeout=0):
        self.decks.append(text)
        stop = self.stops.pop(0)
        end = float(next(line.split()[2] for line in text.splitlines()
                         if line.startswith("tran ")))
        last = end if stop is None else stop
        folder = setting.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        rows = []
        for step in range(0, 201):
            time = last * step / 200
            rows.append(" ".join(f"{time:.9g} 3.3" for _ in range(BITS)))
        (folder / f"{name.split('_')[0]}.txt").write_text("\n".join(rows) + "\n")
        if stop is not None:
            (folder / f"{name}.out").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise BenchError(f"ngspice exited 1 on {name}.sp")
        return ""


def transient(tmp_path, monkeypatch, stops, count=4):
    fake = FakeTransient(stops)
    monkeypatch.setattr(benches, "run", fake)
    block = benches.Block.read(netlist(tmp_path))
    setting = Setting(tmp_path / "h", tmp_path / "n", tmp_path, 3.3, 37.5)
    reads = [read for _, _, read in benches.pattern_reads()[:count]]
    return fake, benches.read_transient(setting, block, reads, "pattern", 1e-6)


def test_a_transient_without_a_stop_reads_every_pattern(tmp_path, monkeypatch):
    fake, (held, waves, restarts) = transient(tmp_path, monkeypatch, [None])
    assert len(held) == 4 and restarts == 0 and len(fake.decks) == 1


def test_a_stop_restarts_at_the_first_unfinished_read(tmp_path, monkeypatch):
    reads = [read for _, _, read in benches.pattern_reads()[:4]]
    stop = (reads[1].sample + reads[2].sample) / 2          # two reads finished
    fake, (held, _, restarts) = transient(tmp_path, monkeypatch, [stop, None])
    assert len(held) == 4 and restarts == 1
    assert "method=trap" in fake.decks[0] and "method=trap" in fake.decks[1]
    assert "tran 100n" in fake.decks[1] and " 0 1e-06\n" in fake.decks[1]


def test_a_stall_shortens_the_step_and_a_second_stall_fails(tmp_path, monkeypatch):
    fake, (held, _, restarts) = transient(tmp_path, monkeypatch, [1e-7, None])
    assert restarts == 1 and " 0 1e-06\n" in fake.decks[0] and " 0 2.5e-07\n" in fake.decks[1]
    with pytest.raises(BenchError, match="at every step tried"):
        transient(tmp_path, monkeypatch, [1e-7, 1e-7])


def test_other_failures_are_not_restarted(tmp_path, monkeypatch):
    def broken(setting, text, name, timeout=0):
        raise BenchError("ngspice exited 1")
    monkeypatch.setattr(benches, "run", broken)
    block = benches.Block.read(netlist(tmp_path))
    setting = Setting(tmp_path / "h", tmp_path / "n", tmp_path, 3.3, 37.5)
    reads = [read for _, _, read in benches.pattern_reads()[:2]]
    with pytest.raises(BenchError, match="exited 1"):
        benches.read_transient(setting, block, reads, "pattern", 1e-6)


# ---------------------------------------------------------------- edge grid
def test_the_grid_covers_every_edge_and_nothing_else():
    sense = [(0, 0), (1e-6, 0), (1.2e-6, 1), (5e-6, 1), (5.2e-6, 0)]
    grid = benches.edge_grid(sense)
    times = [time for time, _ in grid[1:]]
    inside = [time for time in times if 0.9e-6 - 1e-12 <= time <= 1.3e-6 + 1e-12]
    assert len(inside) == 81 and max(b - a for a, b in zip(inside, inside[1:])) <= 5e-9 + 1e-15
    assert not [time for time in times if 1.31e-6 < time < 4.89e-6]
    assert times[-1] == pytest.approx(5.3e-6)
    assert [value for _, value in grid[1:5]] == [0, 1, 0, 1]


def test_a_wave_without_edges_sets_no_grid():
    assert benches.edge_grid([(0, 1), (1e-6, 1)]) == [(0.0, 0)]
