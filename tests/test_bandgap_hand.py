import math
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from blocks.bandgap import circuit, hand
from porcell.sizing import kit_models, spice_init

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bandgap_hand"
FIGURE = re.compile(r"^(\S+) = (\S+)$", re.M)


def case(name):
    return (CASES / name).read_text()


def sizes():
    return hand.design_sizes()


# Model cards

def test_cards_read_from_the_cases():
    hbt = hand.read_hbt(case("hbt.lib"), case("hbt_corner.lib"), "hbt_wcs")
    assert hbt.saturation_a == pytest.approx(4.81e-17 * 0.25 * 0.74)
    assert hbt.emitter_ohm == pytest.approx(7.13 * 4 * 1.27)
    assert (hbt.emission, hbt.saturation_exponent, hbt.reverse_early_v) == (1.018, 2.3, 5.3)
    rppd = hand.read_rppd(case("rppd.lib"), case("res_corner.lib"), "res_wcs")
    assert (rppd.sheet_ohm, rppd.width_offset_um, rppd.head_ohm_um) == pytest.approx((286.0, 0.012, 35.0))


@pytest.mark.parametrize("edit", [
    ("+ xis = 2.30\n", ""),
    ("+ nf = 1.018", "+ nf = 1.O18"),
    ("(Nx*0.25)*vbic_is", "(Nx*0.5)*vbic_is"),
    (".ends npn13G2", ""),
])
def test_a_garbled_or_missing_hbt_value_fails(edit):
    old, new = edit
    assert old in case("hbt.lib")
    with pytest.raises(hand.CardError):
        hand.read_hbt(case("hbt.lib").replace(old, new), case("hbt_corner.lib"), "hbt_typ")


@pytest.mark.parametrize("edit", [
    ("+weff=w+0.006e-6", "+weff=w*1.01"),
    ("+rzspec=35e-6\n", ""),
    ("+tc1=170e-6", "+tc1=fast"),
])
def test_a_garbled_or_missing_rppd_value_fails(edit):
    old, new = edit
    assert old in case("rppd.lib")
    with pytest.raises(hand.CardError):
        hand.read_rppd(case("rppd.lib").replace(old, new), case("res_corner.lib"), "res_typ")


def test_a_missing_corner_section_fails():
    with pytest.raises(hand.CardError):
        hand.read_hbt(case("hbt.lib"), case("hbt_corner.lib"), "hbt_nokit")
    with pytest.raises(hand.CardError):
        hand.read_rppd(case("rppd.lib"), case("res_corner.lib"), "res_nokit")


def test_missing_model_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(hand.CardError):
        hand.kit_cards()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(hand.CardError):
        hand.kit_cards()


# Equations

def test_delta_vbe_at_equal_unit_currents_is_nf_vt_ln8():
    hbt, _ = hand.kit_cards()
    ideal = replace(hbt, emitter_ohm=0.0, reverse_early_v=1e12)
    delta = hand.vbe(ideal, 2e-6, 4, 27) - hand.vbe(ideal, 8 * 2e-6 / 8, 32, 27)
    assert delta == pytest.approx(1.018 * hand.thermal_v(27) * math.log(8), rel=1e-6)


def test_rppd_resistance_by_hand():
    rppd = hand.Rppd(sheet_ohm=260.0, width_offset_um=0.012, head_ohm_um=35.0, tc1=170e-6, tc2=0.4e-6)
    assert rppd.ohm(100.0, 1.0) == pytest.approx(260 * 100 / 1.012 + 70)
    assert rppd.ohm(100.0, 1.0, 127.0) == pytest.approx((260 * 100 / 1.012 + 70) * (1 + 0.017 + 0.004))
    with pytest.raises(ValueError):
        rppd.ohm(0.0, 1.0)


def test_trim_code_range():
    _, rppd = hand.kit_cards()
    values = [hand.trim_ohm(sizes(), rppd, code) for code in (0, 1, 16, 31)]
    assert values == sorted(values)
    for code in (-1, 32):
        with pytest.raises(ValueError):
            hand.trim_ohm(sizes(), rppd, code)


def test_offset_moves_vref_against_its_sign_in_both_orders():
    hbt, rppd = hand.kit_cards()
    low = hand.core(sizes(), hbt, rppd, offset_v=1e-3)["vref"]
    middle = hand.core(sizes(), hbt, rppd)["vref"]
    high = hand.core(sizes(), hbt, rppd, offset_v=-1e-3)["vref"]
    assert low < middle < high


@pytest.mark.parametrize("group", ["a", "b"])
def test_a_shunt_takes_its_groups_vbe_over_its_resistance(group):
    hbt, rppd = hand.kit_cards()
    point = hand.core(sizes(), hbt, rppd, **{f"shunt_{group}_ohm": 2e6})
    assert point["current_" + group] + point["vbe_" + group] / 2e6 == pytest.approx(point["branch_" + group])
    assert point["branch_a"] == pytest.approx(point["branch_b"])
    assert point["delta_vbe"] == pytest.approx(point["branch_b"] * point["r1"])
    plain = hand.core(sizes(), hbt, rppd)
    assert point["current_" + group] < plain["current_" + group]


def test_threshold_sigma_of_the_input_pair():
    assert hand.threshold_sigma_v(4.5e-3, 40.0, 8.0) == pytest.approx(4.5e-3 / math.sqrt(320))
    pair_only = hand.offset_sigma_v(sizes(), 4.5e-3, 7e-3, 0.0)
    assert pair_only == pytest.approx(math.sqrt(2) * 4.5e-3 / math.sqrt(320))
    assert hand.offset_sigma_v(sizes(), 4.5e-3, 7e-3, 1.0) > pair_only


# Comparison with a simulation of the schematic

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    hbt, rppd = hand.kit_cards()
    point = hand.simulate(folder, "tt")
    offset = point["v(xdut.na)"] - point["v(xdut.nb)"]
    return folder, hbt, rppd, point, hand.core(sizes(), hbt, rppd, offset_v=offset)


def test_core_voltages_against_the_simulation(typical):
    _, _, _, point, calculated = typical
    assert calculated["vbe_a"] == pytest.approx(point["v(xdut.na)"], abs=1e-3)
    assert calculated["delta_vbe"] == pytest.approx(point["v(xdut.na)"] - point["v(xdut.xcore.nq)"], rel=2e-3)
    # The trim switches' on-resistance, left out of the hand figure, adds about 1 mV at code 16
    assert calculated["node_c"] == pytest.approx(point["v(xdut.xcore.vc)"], abs=2e-3)
    assert calculated["vref"] == pytest.approx(point["v(vref)"], abs=2e-3)


def network(index, series, parallel, width, length):
    """Strings of units in parallel from a<index> to ground, each string of its own nodes."""
    lines = [f"V{index} a{index} 0 1"]
    for strand in range(parallel):
        nets = [f"a{index}"] + [f"n{index}_{strand}_{unit}" for unit in range(1, series)] + ["0"]
        lines += [f"X{index}_{strand}_{unit} {nets[unit]} {nets[unit + 1]} 0 rppd w={width}u l={length}u b=0 m=1"
                  for unit in range(series)]
    return lines


def test_rppd_strings_against_the_simulation(tmp_path):
    _, rppd = hand.kit_cards()
    chosen = sizes()
    unit = chosen["unit_l"]
    expected = [(1, 1, 1.0, 105.38, rppd.ohm(105.38, 1.0)), (1, 1, 4.0, 8.0, rppd.ohm(8.0, 4.0)),
                (int(chosen["r1_units"]), 1, 1.0, unit, hand.string_ohm(chosen, rppd, int(chosen["r1_units"])))]
    for bit, (series, parallel) in enumerate(circuit.TRIM_SEGMENTS):
        expected.append((series, parallel, 1.0, unit, hand.segment_ohm(chosen, rppd, bit)))
    lines = [line for index, (series, parallel, width, length, _) in enumerate(expected)
             for line in network(index, series, parallel, width, length)]
    control = "op\n" + "\n".join(f"let r{index} = -1 / i(v{index})\nprint r{index}" for index in range(len(expected)))
    folder = tmp_path / "rppd"
    folder.mkdir()
    (folder / ".spiceinit").write_text(spice_init())
    deck = "\n".join(["rppd", *kit_models("tt"), ".temp 27", *lines, ".control", control, ".endc", ".end", ""])
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    figures = {key: float(value) for key, value in FIGURE.findall(result.stdout)}
    assert len(figures) == len(expected), result.stdout + result.stderr
    for index, (_, _, _, _, ohm) in enumerate(expected):
        assert ohm == pytest.approx(figures[f"r{index}"], rel=1e-3), index


def test_units_and_segments_by_hand():
    _, rppd = hand.kit_cards()
    chosen = sizes()
    unit = rppd.ohm(chosen["unit_l"], 1.0)
    assert hand.string_ohm(chosen, rppd, 8) == pytest.approx(8 * unit)
    assert [hand.segment_ohm(chosen, rppd, bit) / unit for bit in range(5)] == pytest.approx([0.25, 0.5, 1, 2, 4])
    # The sized design has the fixed part RC0 as well; the units have none
    assert hand.trim_ohm(chosen, rppd, 16) == pytest.approx(4 * unit)
    assert hand.trim_ohm(chosen, rppd, 16, rounded=False) == pytest.approx(
        rppd.ohm(chosen["rc0_l"], chosen["trim_w"]) + rppd.ohm(16 * chosen["rlsb_l"], chosen["trim_w"]))


@pytest.mark.parametrize("value", [8.5, 0, -2, "8", True])
def test_a_broken_count_of_units_fails(value):
    _, rppd = hand.kit_cards()
    with pytest.raises(ValueError):
        hand.resistors(dict(sizes(), r1_units=value), rppd)


def test_a_missing_count_of_units_fails():
    _, rppd = hand.kit_cards()
    broken = sizes()
    del broken["rbot_units"]
    with pytest.raises(ValueError):
        hand.resistors(broken, rppd)


def test_trim_step_against_the_simulation(typical):
    folder, hbt, rppd, _, _ = typical
    step = (hand.simulate(folder, "code17", 17)["v(vref)"] - hand.simulate(folder, "code15", 15)["v(vref)"]) / 2
    # The switches add about 5% to the simulated step
    assert hand.trim_step_v(sizes(), hbt, rppd) == pytest.approx(step, rel=0.12)


def test_offset_gain_against_the_simulation(typical):
    folder, hbt, rppd, _, _ = typical
    plus = hand.simulate(folder, "offset_plus", offset_mv=1.0)
    minus = hand.simulate(folder, "offset_minus", offset_mv=-1.0)
    held = [run["v(xdut.na)"] - run["v(xdut.nb)"] for run in (plus, minus)]
    gain = (plus["v(vref)"] - minus["v(vref)"]) / (held[0] - held[1])
    assert hand.offset_gain(sizes(), hbt, rppd) == pytest.approx(gain, rel=0.02)


@pytest.mark.parametrize("res, hbt_corner", [("wcs", "wcs"), ("bcs", "bcs"), ("bcs", "wcs"), ("wcs", "bcs")])
def test_corner_shift_against_the_simulation(typical, res, hbt_corner):
    folder, hbt, rppd, point, _ = typical
    shifted = hand.simulate(folder, f"{res}_{hbt_corner}", models=("tt", res, "typ", hbt_corner))
    corner_hbt, corner_rppd = hand.kit_cards(hbt_corner, res)
    calculated = hand.core(sizes(), corner_hbt, corner_rppd)["vref"] - hand.core(sizes(), hbt, rppd)["vref"]
    assert calculated == pytest.approx(shifted["v(vref)"] - point["v(vref)"], abs=0.5e-3)


@pytest.mark.parametrize("temp", [0, 105])
def test_core_over_temperature_against_the_simulation(typical, temp):
    folder, hbt, rppd, _, _ = typical
    point = hand.simulate(folder, f"temp{temp}", temp=temp)
    offset = point["v(xdut.na)"] - point["v(xdut.nb)"]
    calculated = hand.core(sizes(), hbt, rppd, temp_c=temp, offset_v=offset)
    assert calculated["vbe_a"] == pytest.approx(point["v(xdut.na)"], abs=0.2e-3)
    assert calculated["delta_vbe"] == pytest.approx(point["v(xdut.na)"] - point["v(xdut.xcore.nq)"], rel=1e-3)
    # The switches' share grows with temperature, to about 1.5 mV at 105 C
    assert calculated["vref"] == pytest.approx(point["v(vref)"], abs=2e-3)


@pytest.mark.parametrize("node, group", [("NA", "a"), ("NQ", "b")])
def test_shunt_shift_against_the_simulation(typical, node, group):
    folder, hbt, rppd, point, _ = typical
    shunted = hand.simulate(folder, f"shunt_{node}", shunts={node: 20000.0})
    shunt = rppd.ohm(20000.0, hand.RATIO_WIDTH_UM)
    calculated = (hand.core(sizes(), hbt, rppd, **{f"shunt_{group}_ohm": shunt})["vref"]
                  - hand.core(sizes(), hbt, rppd)["vref"])
    assert calculated == pytest.approx(shunted["v(vref)"] - point["v(vref)"], rel=0.02)


def test_tilt_after_trim_against_the_simulation(typical):
    # An offset's share of VREF stays put over temperature while the trim step grows with T,
    # so after a 27 C trim the offset leaves a slope; both halves come from the simulation here.
    folder, hbt, rppd, _, _ = typical
    shares, steps = {}, {}
    for temp in (0, 105):
        plus = hand.simulate(folder, f"tilt_plus{temp}", temp=temp, offset_mv=1.0)["v(vref)"]
        minus = hand.simulate(folder, f"tilt_minus{temp}", temp=temp, offset_mv=-1.0)["v(vref)"]
        shares[temp] = (plus - minus) / 2
        steps[temp] = (hand.simulate(folder, f"tilt_17_{temp}", 17, temp)["v(vref)"]
                       - hand.simulate(folder, f"tilt_15_{temp}", 15, temp)["v(vref)"]) / 2
    vref = hand.simulate(folder, "tilt_centre", 16)["v(vref)"]

    def at_27(values):
        return values[0] + (values[105] - values[0]) * 27 / 105

    # Codes that cancel the share at 27 C, and what is left at each end
    codes = -at_27(shares) / at_27(steps)
    left = {temp: shares[temp] + codes * steps[temp] for temp in (0, 105)}
    simulated = (left[105] - left[0]) / 105 / vref * 1e6
    # The source on the gate of XMIA holds V(NA) - V(NB) at minus its value
    calculated = hand.tilt_ppm_per_k(sizes(), hbt, rppd, -1e-3)
    assert calculated == pytest.approx(simulated, rel=0.25)


def test_a_missing_netlist_or_a_failed_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(hand, "NETLIST", tmp_path / "bandgap.spice")
    with pytest.raises(hand.SimulationError):
        hand.simulate(tmp_path, "missing")
    (tmp_path / "bandgap.spice").write_text(".subckt bandgap VDD VSS\n.ends\n")
    with pytest.raises(hand.SimulationError):
        hand.simulate(tmp_path, "garbled")
