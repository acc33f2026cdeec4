# ---------------------------------------------------------------------------
# test_servo.py  servo count, bit sampling, reduced netlist and the check
# ---------------------------------------------------------------------------
import pytest

from vinebridge.bridge import check, common, servo
from vinebridge.bridge.arms import Arms
from vinebridge.bridge.schematic import Bridge
from vinebridge.bridge.servo import ServoError, ServoResult
from vinebridge.study import StudyData

PERIOD = servo.PERIOD


# ---------------------------------------------------------------- count
@pytest.mark.parametrize("bits, mu", [
    ([1] * 16, 1.0),
    ([0] * 16, 0.0),
    ([1, 0] * 8, 0.5),
    ([1, 0, 0], 0.25),          # weights 1, 2, 1
    ([0, 1, 1, 0], 4 / 6),      # weights 1, 2, 2, 1
])
def test_incremental_count_by_hand(bits, mu):
    assert servo.incremental_count(bits) == pytest.approx(mu)


@pytest.mark.parametrize("bits", [[], [1], [1, 2, 0], [1, 0.5]])
def test_bad_bitstream_fails(bits):
    with pytest.raises(ServoError):
        servo.incremental_count(bits)


def test_count_of_a_first_order_loop_resolves_mu():
    # an ideal first-order loop at mu = 0.3 counts to far better than 0.004
    state, bits = 0.0, []
    for _ in range(512):
        bit = 1 if state > 0 else 0
        bits.append(bit)
        state += 0.3 - bit
    assert servo.incremental_count(bits) == pytest.approx(0.3, abs=1e-3)


# ---------------------------------------------------------------- sampling
def waveform(bits):
    times, levels = [], []
    for number, bit in enumerate(bits):
        for share in (0.0, 0.1, 0.5, 0.9):
            times.append((number + share) * PERIOD)
            levels.append(float(bit))
    return times, levels


def test_bits_are_read_in_each_first_half():
    times, levels = waveform([1, 0, 0, 1, 1])
    assert servo.sample_bits(times, levels, 5) == [1, 0, 0, 1, 1]


def test_undecided_bit_fails():
    times, levels = waveform([1, 0, 1])
    levels[5] = 0.5
    with pytest.raises(ServoError, match="neither 0 nor 1"):
        servo.sample_bits(times, levels, 3)


def test_short_run_fails():
    times, levels = waveform([1, 0, 1])
    with pytest.raises(ServoError, match="before period 3"):
        servo.sample_bits(times, levels, 4)


@pytest.mark.parametrize("text, message", [
    ("", "not a servo table"),
    (" time v(int)\n 0 0\n 1 1\n", "not a servo table"),
    (" time v(bit) v(int)\n 0 x 0\n 1 1 0\n", "not numbers"),
    (" time v(bit) v(int)\n 0 1 0\n 1e-6 nan 0\n", "not finite"),
])
def test_garbled_servo_table_fails(tmp_path, text, message):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(ServoError, match=message):
        servo.read_bits(path, 37.5)


# ---------------------------------------------------------------- reduced netlist
@pytest.fixture(scope="module")
def bridge():
    return Bridge()


def synthetic_netlist(bridge):
    """The block's subcircuit lines as the generator names them, with the
    arrays and parts as headers only."""
    lines = [".subckt wheatstone_bridge " + " ".join(bridge.ports())]
    for arm in (1, 2):
        for code in range(32):
            lines.append(f"XST{arm}_{code} t{arm}_{code} tap{arm} trim{code} trim_b{code} "
                         "vdd vss switch_gate")
    for code in range(32):
        lines.append(f"XIT{code} trim{code} trim_b{code} vdd vss hv_inverter")
    lines.append(".ends")
    for array in bridge.arrays():
        lines += [f".subckt {array.name} {' '.join(array.ports())}", "XR1 a b sub rsil", ".ends"]
    lines += [".subckt switch_gate a b on on_b vdd vss",
              "XMN1 a on b vss sg13_hv_nmos w=5.5u l=0.45u ng=1 m=1",
              "XMP1 a on_b b vdd sg13_hv_pmos w=10.0u l=0.45u ng=1 m=1", ".ends",
              ".subckt hv_inverter in out vdd vss",
              "XMN1 out in vss vss sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1",
              "XMP1 out in vdd vdd sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1", ".ends"]
    return "\n".join(lines) + "\n"


def bars(text, name):
    body = text.split(f".subckt {name} ")[1].split(".ends")[0]
    return [line.split() for line in body.splitlines() if line.startswith("XR")]


def test_reduced_sections_keep_their_resistance(bridge):
    data = StudyData.load()
    text = servo.reduce_netlist(synthetic_netlist(bridge), 12, bridge, data)
    rsil = bridge.arrays()[0]
    per_unit = data.resistance("rsil", rsil.w, rsil.l, 37.5, "typ", "card")
    group = [words for words in bars(text, "bridge_rsil") if words[0].startswith("XRa_s")]
    assert len(group) == 5
    length = float(group[0][6].removeprefix("l=").removesuffix("e-6"))
    total = 5 * data.resistance("rsil", rsil.w, length, 37.5, "typ", "card")
    assert total == pytest.approx(rsil.units["A"] * per_unit, rel=1e-6)


def test_string_keeps_the_selected_tap(bridge):
    text = servo.reduce_netlist(synthetic_netlist(bridge), 12, bridge)
    string = bars(text, "bridge_rhigh")
    ends = {words[1] for words in string} | {words[2] for words in string}
    assert {"a0", "a12", "a31", "b0", "b12", "b31", "c0", "c1"} <= ends
    assert "a5" not in ends


def test_open_taps_are_merged(bridge):
    text = servo.reduce_netlist(synthetic_netlist(bridge), 12, bridge)
    top = text.split(".subckt wheatstone_bridge ")[1].split(".ends")[0]
    taps = [line for line in top.splitlines() if line.startswith("XST")]
    assert [line.split()[0] for line in taps] == ["XST1_12", "XST2_12", "XST1_open",
                                                  "XST2_open"]
    assert ".subckt switch_gate_open a b on on_b vdd vss" in text
    assert "w=5.5u l=0.45u ng=1 m=31" in text


@pytest.mark.parametrize("code", [-1, 32])
def test_code_outside_the_string_fails(bridge, code):
    with pytest.raises(ServoError, match="is not 0 to 31"):
        servo.reduce_netlist(synthetic_netlist(bridge), code, bridge)


def test_missing_part_fails(bridge):
    text = synthetic_netlist(bridge).replace(".subckt hv_inverter", ".subckt other")
    with pytest.raises(ServoError, match="no subcircuit hv_inverter"):
        servo.reduce_netlist(text, 12, bridge)


# ---------------------------------------------------------------- the check
def arms(temp, rn, mu_levels=None, rp_low=600e3, rd=240e3):
    predicted = Arms(temp, rp_low, rp_low + rd, rn, 0.0).mu_equation
    return Arms(temp, rp_low, rp_low + rd, rn, predicted if mu_levels is None else mu_levels)


def test_equation_of_the_arms_by_hand():
    assert arms(37.5, 762e3).mu_equation == pytest.approx(6 - 7 * 600 / 762)


@pytest.mark.parametrize("gap, passes", [(0.0299, True), (0.0301, False),
                                         (-0.0299, True), (-0.0301, False)])
def test_servo_agreement_limit(gap, passes):
    measured = [arms(37.5, 762e3)]
    result = [ServoResult(37.5, measured[0].mu_equation + gap, 0, 512)]
    _, failures = check.compare(measured, result)
    assert (not failures) == passes


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_failing_temperature_is_named(order):
    measured = [arms(27.5, 700e3), arms(47.5, 820e3)]
    results = [ServoResult(27.5, measured[0].mu_equation, 0, 512),
               ServoResult(47.5, measured[1].mu_equation + 0.05, 0, 512)]
    measured = [measured[index] for index in order]
    results = [results[index] for index in order]
    _, failures = check.compare(measured, results)
    assert len(failures) == 1 and failures[0].startswith("47.5 degC")


def test_levels_disagreeing_with_equation_fail():
    measured = [arms(37.5, 762e3, mu_levels=0.6)]
    _, failures = check.compare(measured)
    assert failures and "settled levels" in failures[0]


def test_inverted_levels_fail():
    # RD measured negative, as with the DAC sense inverted
    measured = [Arms(37.5, 840e3, 600e3, 762e3, 0.5)]
    _, failures = check.compare(measured)
    assert failures and "rd" in failures[0]


def test_missing_netlist_fails(tmp_path, capsys):
    assert check.main(["--netlist", str(tmp_path / "absent.spice"),
                       "--work", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith(check.FAILED)


# ---------------------------------------------------------------- the reduced copy's arms
def shifted(arm, name, share):
    values = {"rp_low": arm.rp_low, "rp_high": arm.rp_high, "rn": arm.rn}
    values[name] *= 1 + share
    return Arms(arm.temp, values["rp_low"], values["rp_high"], values["rn"], arm.mu_levels)


@pytest.mark.parametrize("name", ["rp_low", "rp_high", "rn"])
@pytest.mark.parametrize("share, passes", [(0.99e-4, True), (1.01e-4, False),
                                           (-0.99e-4, True), (-1.01e-4, False)])
def test_reduction_agreement_limit(name, share, passes):
    measured = [arms(37.5, 762e3)]
    failures = servo.compare_reduction(measured, [shifted(measured[0], name, share)])
    assert (not failures) == passes


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_reduced_copy_names_the_failing_temperature(order):
    measured = [arms(27.5, 700e3), arms(47.5, 820e3)]
    reduced = [measured[0], shifted(measured[1], "rn", 1e-3)]
    measured = [measured[index] for index in order]
    reduced = [reduced[index] for index in order]
    failures = servo.compare_reduction(measured, reduced)
    assert len(failures) == 1 and failures[0].startswith("47.5 degC: Rn")


def test_reduced_copy_at_other_temperatures_fails():
    with pytest.raises(ServoError):
        servo.compare_reduction([arms(27.5, 700e3)], [arms(37.5, 700e3)])


def test_missing_schematic_fails(tmp_path, capsys):
    netlist = tmp_path / "block.spice"
    netlist.write_text("* present\n")
    assert check.main(["--netlist", str(netlist), "--schematic", str(tmp_path / "absent.spice"),
                       "--work", str(tmp_path / "work")]) == 1
    assert capsys.readouterr().out.startswith(check.FAILED)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_reduction_gap_picks_the_worst(order):
    measured = [arms(27.5, 700e3), arms(47.5, 820e3)]
    reduced = [shifted(measured[0], "rp_low", 2e-5), shifted(measured[1], "rn", -5e-5)]
    measured = [measured[index] for index in order]
    reduced = [reduced[index] for index in order]
    assert servo.largest_reduction_gap(measured, reduced) == pytest.approx(5e-5)


# ---------------------------------------------------------------- wiring in the copy
def wiring_caps(text, name, prefix):
    body = text.split(f".subckt {name} ")[1].split(".ends")[0]
    return [line.split() for line in body.splitlines() if line.startswith(f"CW{prefix}")]


def test_wiring_is_shared_along_each_group(bridge):
    wiring = {("bridge_rsil", "A"): 3e-12, ("bridge_rhigh", "A"): 0.62e-12}
    text = servo.reduce_netlist(synthetic_netlist(bridge), 12, bridge, wiring=wiring)
    rsil = wiring_caps(text, "bridge_rsil", "a_s")
    assert len(rsil) == 6                         # 5 bars, 6 nodes
    values = [float(words[3]) for words in rsil]
    assert sum(values) == pytest.approx(3e-12)
    assert values[0] == pytest.approx(values[1] / 2) == pytest.approx(values[-1])
    # the string's share follows the units on each side of tap 12
    low = sum(float(words[3]) for words in wiring_caps(text, "bridge_rhigh", "a_low"))
    high = sum(float(words[3]) for words in wiring_caps(text, "bridge_rhigh", "a_high"))
    assert low == pytest.approx(0.62e-12 * 12 / 31) and high == pytest.approx(0.62e-12 * 19 / 31)
    assert not wiring_caps(text, "bridge_rsil", "b_s")


def test_no_wiring_adds_no_capacitor(bridge):
    text = servo.reduce_netlist(synthetic_netlist(bridge), 12, bridge)
    assert "\nCW" not in text


def test_wiring_of_named_block_nets(bridge):
    from vinebridge.bridge.wiring import BLOCK
    wiring = {(BLOCK, "tap1"): 1.7e-13, (BLOCK, "xnb_n1"): 1e-15}
    text = servo.reduce_netlist(synthetic_netlist(bridge), 12, bridge, wiring=wiring)
    top = text.split(".subckt wheatstone_bridge ")[1].split(".ends")[0]
    assert "CW_tap1 tap1 vss 1.7e-13" in top
    assert "xnb_n1" not in top                 # no such net in the block: no capacitor


# ---------------------------------------------------------------- fit to a measured netlist
def test_fit_stretches_bars_and_leads_in_a_wire(bridge):
    fit = {"rp": (0.99, 15e3), "rd": (1.0, 0.0), "rn": (1.01, 1.5e3)}
    plain = servo.reduce_netlist(synthetic_netlist(bridge), 12, bridge)
    text = servo.reduce_netlist(synthetic_netlist(bridge), 12, bridge, fit=fit)

    def length(text, name, prefix):
        words = next(words for words in bars(text, name) if words[0].startswith(prefix))
        return float(words[6].removeprefix("l=").removesuffix("e-6"))

    assert length(text, "bridge_rsil", "XRa_s") == pytest.approx(
        0.99 * length(plain, "bridge_rsil", "XRa_s"), rel=1e-6)
    assert length(text, "bridge_rsil", "XRc_s") == pytest.approx(
        length(plain, "bridge_rsil", "XRc_s"), rel=1e-6)
    assert length(text, "bridge_rhigh", "XRa_low") == pytest.approx(
        1.01 * length(plain, "bridge_rhigh", "XRa_low"), rel=1e-6)
    rsil = text.split(".subckt bridge_rsil ")[1].split(".ends")[0]
    assert "RWa_s a0 a_s_wire 15000" in rsil and "RWb_s b0 b_s_wire 15000" in rsil
    assert "RWc_s" not in rsil
    fixed = text.split(".subckt bridge_rn_fixed ")[1].split(".ends")[0]
    assert "RWa_s a0 a_s_wire 1500" in fixed
    assert "RW" not in text.split(".subckt bridge_rhigh ")[1].split(".ends")[0]


def arm_set(rp, rd, rn):
    return [Arms(temp, rp[index], rp[index] + rd[index], rn[index], 0.5)
            for index, temp in enumerate(common.TEMPS)]


def test_fit_recovers_scale_and_series_by_hand():
    body = {"rp": [580e3, 600e3, 620e3], "rd": [232e3, 240e3, 248e3], "rn": [770e3, 762e3, 754e3]}
    fixed = {"rp": 2e3, "rd": 1e3, "rn": 3e3}          # switches, no stretch
    wanted = {"rp": (0.99, 15e3), "rd": (0.995, 6e3), "rn": (1.002, 1.5e3)}

    def arms_at(scales):
        values = {name: [scales[name][0] * value + fixed[name] + scales[name][1]
                         for value in body[name]] for name in body}
        return arm_set(values["rp"], values["rd"], values["rn"])

    base = arms_at({name: (1.0, 0.0) for name in body})
    stretched = arms_at({name: (1 + servo.FIT_STEP, 0.0) for name in body})
    fit = servo.fit_sections(arms_at(wanted), base, stretched)
    for name, (scale, series) in wanted.items():
        assert fit[name][0] == pytest.approx(scale, rel=1e-9)
        assert fit[name][1] == pytest.approx(series, rel=1e-6)


def test_fit_without_a_slope_over_temperature_fails():
    flat = arm_set([600e3] * 3, [240e3] * 3, [762e3] * 3)
    with pytest.raises(ServoError, match="no fit"):
        servo.fit_sections(flat, flat, flat)


def test_merged_complements_leave_the_nodeset(bridge):
    kept = servo.kept_nets(bridge, 12)
    assert "trim_b12" in kept and "trim_b11" not in kept and "dac_b" in kept
    assert len(kept) == 8


# ---------------------------------------------------------------- behavioural loop
def test_behavioural_loop_has_no_xspice_part(tmp_path):
    first = servo.behavioural_deck(tmp_path / "h", tmp_path / "n", 3.3, 12, 37.5, 73)
    second = servo.behavioural_deck(tmp_path / "h", tmp_path / "n", 3.3, 12, 37.5, 73,
                                    nodeset=[".nodeset v(x1.dac_b)=3.3"], order=2)
    for text in (first, second):
        assert not any(line.startswith("A") for line in text.splitlines())
        assert "Fp 0 int Vp 1" in text and "Fn int 0 Vn 1" in text
        assert f"tran 100n {73 * servo.PERIOD:g} 0" in text
    assert "v(int) - v(held)" in first and "int2" not in first
    assert "v(int2) - v(held)" in second and ".nodeset v(x1.dac_b)=3.3" in second


def test_loop_of_a_third_order_fails(tmp_path):
    with pytest.raises(ServoError, match="order 3"):
        servo.behavioural_deck(tmp_path / "h", tmp_path / "n", 3.3, 12, 37.5, 10, order=3)


def test_count_over_given_periods(tmp_path):
    times, levels = waveform([1] * 4 + [1, 0, 0, 1])
    table = tmp_path / "bits.txt"
    table.write_text("time v(bit) v(int)\n" + "\n".join(
        f"{time:.9e} {level} 0" for time, level in zip(times, levels)) + "\n")
    result = servo.read_bits(table, 37.5, settle=4, count=4)
    assert (result.ones, result.periods) == (2, 4)
    assert result.mu == pytest.approx((1 + 1) / 6)        # weights 1, 2, 2, 1


def test_refit_from_a_fitted_copy_keeps_the_slopes():
    body = {"rp": [580e3, 600e3, 620e3], "rd": [232e3, 240e3, 248e3], "rn": [770e3, 762e3, 754e3]}
    wanted = {"rp": (0.99, 15e3), "rd": (0.995, 6e3), "rn": (1.002, 1.5e3)}
    near = {"rp": (0.991, 14e3), "rd": (0.99, 6.5e3), "rn": (1.0, 1e3)}

    def arms_at(scales):
        values = {name: [scales[name][0] * value + scales[name][1] for value in body[name]]
                  for name in body}
        return arm_set(values["rp"], values["rd"], values["rn"])

    base = arms_at({name: (1.0, 0.0) for name in body})
    stretched = arms_at({name: (1 + servo.FIT_STEP, 0.0) for name in body})
    fit = servo.fit_sections(arms_at(wanted), base, stretched, start=near,
                             current=arms_at(near))
    for name, (scale, series) in wanted.items():
        assert fit[name][0] == pytest.approx(scale, rel=1e-9)
        assert fit[name][1] == pytest.approx(series, rel=1e-6)
