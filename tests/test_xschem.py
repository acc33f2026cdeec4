# ---------------------------------------------------------------------------
# test_xschem.py  xschem writer and netlister against xschem itself
# ---------------------------------------------------------------------------
from concurrent.futures import ThreadPoolExecutor

import pytest

from vinebridge import xschem
from vinebridge.cells import ARRAYS
from vinebridge.netlist import Circuit, Instance, Port
from vinebridge.primitives import ResistorArray

RSIL   = {"w": "0.5e-6", "l": "10e-6", "m": "1", "b": "0", "body": "sub!"}
RPPD   = {"w": "1e-6", "l": "2e-6", "body": "sub!"}
NMOS   = {"w": "1u", "l": "0.45u", "ng": "2", "m": "1"}
PTAP   = {"w": "1e-6", "l": "1e-6"}

EXPECTED_LINES = [
    "XR1 z a sub! rsil w=0.5e-6 l=10e-6 m=1 b=0",
    "XR2 a m sub! rppd w=1e-6 l=2e-6 m=1 b=0",
    "XM1 z a m sub! sg13_hv_nmos w=1u l=0.45u ng=2 m=1",
    "XT1 m sub! ptap1 R=196 w=1e-6 l=1e-6",
]


def small():
    return Circuit(
        "small",
        ports=[Port("z", "out"), Port("a", "in"), Port("m"), Port("q")],
        instances=[
            Instance("R1", "rsil", {"P": "z", "M": "a"}, dict(RSIL)),
            Instance("R2", "rppd", {"P": "a", "M": "m"}, dict(RPPD)),
            Instance("M1", "sg13_hv_nmos", {"D": "z", "G": "a", "S": "m", "B": "sub!"},
                     dict(NMOS)),
            Instance("T1", "ptap1", {"P": "m", "M": "sub!"}, dict(PTAP)),
        ],
        description="test cell with three kit devices",
    )


def build(circuit, folder, symbol_dirs=None):
    folder.mkdir(parents=True, exist_ok=True)
    dirs = [folder] if symbol_dirs is None else symbol_dirs
    xschem.write_symbol(circuit, folder / f"{circuit.name}.sym")
    xschem.write_schematic(circuit, folder / f"{circuit.name}.sch", dirs)
    return folder / f"{circuit.name}.sch"


def subckt_lines(path, name):
    lines = path.read_text().splitlines()
    start = next(index for index, line in enumerate(lines)
                 if line.split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines))
               if lines[index].startswith(".ends"))
    return lines[start], [line for line in lines[start + 1:end]
                          if line and not line.startswith("*")]


@pytest.fixture
def small_netlist(tmp_path):
    schematic = build(small(), tmp_path / "xschem")
    return xschem.netlist(schematic, tmp_path / "small.spice", [tmp_path / "xschem"],
                          circuit=small())


# ---------------------------------------------------------------- netlist content
def test_subckt_ports_in_circuit_order(small_netlist):
    header, _ = subckt_lines(small_netlist, "small")
    assert header == ".subckt small z a m q"


def test_instances_nets_and_params(small_netlist):
    _, body = subckt_lines(small_netlist, "small")
    assert body == EXPECTED_LINES


def test_open_port_still_listed(small_netlist):
    header, body = subckt_lines(small_netlist, "small")
    assert "q" in header.split()[2:]
    assert all("q" not in line.split() for line in body)


def test_resistor_array(tmp_path):
    circuit = ARRAYS[0].circuit()
    schematic = build(circuit, tmp_path / "xschem")
    out = xschem.netlist(schematic, tmp_path / "array.spice", [tmp_path / "xschem"],
                         circuit=circuit)
    header, body = subckt_lines(out, circuit.name)
    assert header.split()[2:] == circuit.port_names()
    assert len(body) == len(circuit.instances)
    assert "XRA1 a0 a1 sub! rsil w=0.5e-6 l=142.5e-6 m=1 b=0" in body


def test_array_past_the_line_fold(tmp_path):
    cell = ResistorArray("big", "rhigh", 1.0, 4.75, {"A": 16, "B": 16}, "AB")
    circuit = cell.circuit()
    schematic = build(circuit, tmp_path / "xschem")
    out = xschem.netlist(schematic, tmp_path / "big.spice", [tmp_path / "xschem"],
                         circuit=circuit)
    assert "\n+ " in out.read_text()
    ports, body = xschem.subckt_body(out.read_text(), "big")
    assert ports == circuit.port_names()
    assert len(body) == len(circuit.instances)


def test_block_of_project_symbols(tmp_path):
    folder = tmp_path / "xschem"
    array = ARRAYS[0].circuit()
    build(array, folder)
    pins = {name: f"n_{name}" for name in array.port_names()}
    pins.update(a0="top", b8="bottom", dum="top")
    block = Circuit("block", [Port("top"), Port("bottom")],
                    [Instance("XA1", array.name, pins)])
    schematic = build(block, folder)
    out = xschem.netlist(schematic, tmp_path / "block.spice", [folder], circuit=block)
    header, body = subckt_lines(out, "block")
    assert header == ".subckt block top bottom"
    assert body == ["XA1 " + " ".join(pins[name] for name in array.port_names())
                    + " rsil_array"]
    assert subckt_lines(out, array.name)[0].split()[2:] == array.port_names()


# ---------------------------------------------------------------- continuation lines
FOLDED = """\
** sch_path: /tmp/big.sch
.subckt big a0 a1 a2
+ b0 b1 dum
*.PININFO a0:B a1:B
*+ a2:B b0:B b1:B dum:B
XRA1 a0 a1 sub! rhigh
+ w=1.0e-6 l=4.75e-6
* comment between a statement and its continuation
+ m=1 b=0
.param unused=1
XRDL1 dum net3 sub! rhigh w=1.0e-6 l=4.75e-6 m=1 b=0
.ends
"""


def test_folded_lines_joined():
    ports, body = xschem.subckt_body(FOLDED, "big")
    assert ports == ["a0", "a1", "a2", "b0", "b1", "dum"]
    assert body == [
        "XRA1 a0 a1 sub! rhigh w=1.0e-6 l=4.75e-6 m=1 b=0",
        "XRDL1 dum net3 sub! rhigh w=1.0e-6 l=4.75e-6 m=1 b=0",
    ]


@pytest.mark.parametrize("text, message", [
    (FOLDED.replace(".ends\n", ""), "no .ends"),
    (FOLDED.replace(".subckt big", "XS big"), "no '.subckt big'"),
    ("+ a0 a1\n" + FOLDED, "continuation"),
    ("", "no '.subckt big'"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(xschem.XschemError, match=message):
        xschem.subckt_body(text, "big")


# ---------------------------------------------------------------- written files
def test_files_are_deterministic(tmp_path):
    first = build(small(), tmp_path / "one", [])
    second = build(small(), tmp_path / "two", [])
    for suffix in (".sch", ".sym"):
        assert first.with_suffix(suffix).read_bytes() == \
            second.with_suffix(suffix).read_bytes()
    before = first.read_bytes()
    build(small(), tmp_path / "one", [])
    assert first.read_bytes() == before


def test_files_carry_generated_notice(tmp_path):
    schematic = build(small(), tmp_path)
    for path in (schematic, schematic.with_suffix(".sym")):
        top = path.read_text().splitlines()[:6]
        assert any("Generated by vinebridge.xschem" in line for line in top), path


def test_template_attributes_passed(tmp_path):
    schematic = build(small(), tmp_path)
    text = schematic.read_text()
    assert ("{name=R1 w=0.5e-6 l=10e-6 m=1 b=0 body=sub! model=rsil spiceprefix=X}"
            in text)


def test_symbol_pin_order(tmp_path):
    symbol = build(small(), tmp_path).with_suffix(".sym")
    text = symbol.read_text()
    assert 'format="@name @pinlist @symname"' in text
    assert "type=subcircuit" in text
    pins = [line.split("{name=")[1].split()[0] for line in text.splitlines()
            if line.startswith("B 5 ")]
    assert pins == ["z", "a", "m", "q"]


# ---------------------------------------------------------------- failures
def test_unknown_symbol_named(tmp_path):
    circuit = small()
    circuit.instances[0].symbol = "nosuchsym"
    with pytest.raises(xschem.XschemError, match="nosuchsym"):
        xschem.write_schematic(circuit, tmp_path / "small.sch", [tmp_path])


def test_unknown_pin_named(tmp_path):
    circuit = small()
    circuit.instances[0].pins = {"P": "z", "X": "a"}
    with pytest.raises(xschem.XschemError, match="no pin X"):
        xschem.write_schematic(circuit, tmp_path / "small.sch", [tmp_path])


def test_unknown_parameter_named(tmp_path):
    circuit = small()
    circuit.instances[0].params["width"] = "1e-6"
    with pytest.raises(xschem.XschemError, match="width"):
        xschem.write_schematic(circuit, tmp_path / "small.sch", [tmp_path])


def garbage(text):
    return "this is not a schematic\n{{ C {\n"


def truncated(text):
    return text[:text.index("{name=R2") + 12]


def label_removed(text):
    lines = text.splitlines(keepends=True)
    return "".join(line for line in lines if "lab=m}" not in line or "lab_pin" not in line)


def symbol_renamed(text):
    return text.replace("sg13g2_pr/rppd.sym", "sg13g2_pr/nosuchsym.sym")


@pytest.mark.parametrize("damage", [garbage, truncated, label_removed, symbol_renamed])
def test_broken_schematic_fails(tmp_path, damage):
    schematic = build(small(), tmp_path / "xschem", [])
    schematic.write_text(damage(schematic.read_text()))
    out = tmp_path / "small.spice"
    out.write_text("stale netlist\n")
    with pytest.raises(xschem.XschemError):
        xschem.netlist(schematic, out, [])
    assert not out.exists()


def test_erc_error_fails(tmp_path):
    circuit = small()
    del circuit.instances[3]
    schematic = build(circuit, tmp_path / "xschem")
    with pytest.raises(xschem.XschemError, match="undriven node: sub!"):
        xschem.netlist(schematic, tmp_path / "small.spice", [tmp_path / "xschem"])
    assert not (tmp_path / "small.spice").exists()


def test_circuit_mismatch_fails(tmp_path):
    schematic = build(small(), tmp_path / "xschem")
    circuit = small()
    circuit.ports.reverse()
    with pytest.raises(xschem.XschemError, match="ports"):
        xschem.netlist(schematic, tmp_path / "small.spice", [tmp_path / "xschem"],
                       circuit=circuit)
    assert not (tmp_path / "small.spice").exists()


# ---------------------------------------------------------------- environment
def test_empty_home(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    schematic = build(small(), tmp_path / "xschem")
    out = xschem.netlist(schematic, tmp_path / "small.spice", [tmp_path / "xschem"])
    assert subckt_lines(out, "small")[1] == EXPECTED_LINES
    assert list(home.iterdir()) == []


def test_wrong_pdk_in_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    schematic = build(small(), tmp_path / "xschem")
    out = xschem.netlist(schematic, tmp_path / "small.spice", [tmp_path / "xschem"])
    assert subckt_lines(out, "small")[1] == EXPECTED_LINES


def test_many_runs_at_once(tmp_path):
    schematic = build(small(), tmp_path / "xschem")
    outs = [tmp_path / f"run{index}" / "small.spice" for index in range(16)]
    with ThreadPoolExecutor(max_workers=16) as pool:
        done = list(pool.map(lambda out: xschem.netlist(schematic, out,
                                                        [tmp_path / "xschem"]), outs))
    texts = {out.read_text().split("\n", 1)[1] for out in done}
    assert len(texts) == 1
