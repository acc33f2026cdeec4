# ---------------------------------------------------------------------------
# test_sizing_sim.py  sized bridge in ngspice against the sizing's mu
# ---------------------------------------------------------------------------
import re

import pytest

from vinebridge.bridge import equation
from vinebridge.bridge.sizing import LOW_PAIR, VDD, Sizing, drawn_with
from vinebridge.study import StudyData, run_ngspice


def chain(name, model, width, lengths):
    """A subcircuit of straight kit bars in series, each with its own heads."""
    lines = [f".subckt {name} a b"]
    nodes = ["a"] + [f"n{index}" for index in range(1, len(lengths))] + ["b"]
    for index, length in enumerate(lengths):
        lines.append(f"XR{index} {nodes[index]} {nodes[index + 1]} 0 {model} "
                     f"w={width}u l={length}u")
    lines.append(".ends")
    return lines


def bridge_deck(sized, pair, codes):
    """Both DAC levels at each code, outp and outn held at half the supply by
    ideal sources, with the sheets of the pair set after the corner's .lib."""
    rsil_corner, rhigh_corner = pair
    sheets = {corner: sized.data.fit(model, corner)[1]["sheet_ohm_sq"]
              for model, corner in (("rsil", rsil_corner), ("rhigh", rhigh_corner))}
    lines = ["vinebridge sizing check: bridge of lumped kit resistors", ".include corner.inc",
             f".param rsh_rsil = {sized.data.fit('rsil', rsil_corner)[1]['sheet_ohm_sq']:.6g}",
             f".param rsh_rhigh = {sized.data.fit('rhigh', rhigh_corner)[1]['sheet_ohm_sq']:.6g}",
             ".temp 37.5", f"Vdd vdd 0 {VDD}"]
    assert sheets
    unit = 142.5
    lines += chain("rp_low", "rsil", 0.5, [unit] * sized.rp_units)
    lines += chain("rp_high", "rsil", 0.5, [unit] * (sized.rp_units + sized.rd_units))
    for code in codes:
        lengths = [sized.segment_length] * (8 * sized.segment_bars) + [sized.unit_length] * code
        lines += chain(f"rn_{code}", "rhigh", 1.0, lengths)
    saves = []
    for code in codes:
        for level in ("low", "high"):
            tag = f"{level}{code}"
            lines += [f"XP1{tag} vdd p{tag} rp_{level}", f"XN1{tag} p{tag} 0 rn_{code}",
                      f"XN2{tag} vdd n{tag} rn_{code}", f"XP2{tag} n{tag} 0 rp_{level}",
                      f"Vp{tag} p{tag} 0 {VDD / 2}", f"Vn{tag} n{tag} 0 {VDD / 2}"]
            saves.append(f"e{tag}")
    lines += [".control", "set numdgt = 12", "op"]
    for code in codes:
        for level in ("low", "high"):
            tag = f"{level}{code}"
            lines.append(f"let e{tag} = i(vp{tag}) - i(vn{tag})")
    lines += ["print " + " ".join(saves), "echo study done", ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("pair", [("typ", "typ"), LOW_PAIR])
def test_mu_of_the_sized_bridge_in_ngspice(tmp_path, pair):
    sized = drawn_with(Sizing(StudyData.load()), "card")
    low, high = sized.bracket(pair)
    log = run_ngspice(bridge_deck(sized, pair, (low, high)), tmp_path, pair[0], "bridge")
    currents = {name: float(value) for name, value in
                re.findall(r"^(e\w+)\s*=\s*(\S+)$", log, re.MULTILINE)}
    assert len(currents) == 4, log[-2000:]
    for code in (low, high):
        simulated = equation.mu_from_currents(currents[f"ehigh{code}"], currents[f"elow{code}"])
        assert simulated == pytest.approx(sized.mu(code, pair), abs=1e-3)
