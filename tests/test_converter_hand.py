import pytest

from blocks.converter import hand
from porcell.figures import FigureError


RPPD_CARD = """.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0
+weff=w+0.006e-6
+rzspec=35e-6
.model res_rppd r3_cmc
+rsh=rsh_rppd
+xw=0.006
+tc1=170e-6
+tc2=0.4e-6
.ends rppd
"""
RES_CORNER = """.LIB res_typ
  .param rsh_rppd  = 260.0
.ENDL res_typ
"""
CMIM_CARD = ".model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)\n"
CAP_CORNER = """.LIB cap_typ
.param cap_carea = 1.5E-15
.ENDL cap_typ
"""


# Model cards

def test_cards_read_from_text():
    rppd = hand.read_rppd(RPPD_CARD, RES_CORNER, "res_typ")
    assert (rppd.sheet_ohm, rppd.width_offset_um, rppd.head_ohm_um) == pytest.approx((260.0, 0.012, 35.0))
    cmim = hand.read_cmim(CMIM_CARD, CAP_CORNER)
    assert (cmim.area_f_um2, cmim.perimeter_f_um) == pytest.approx((1.5e-15, 40e-18))


@pytest.mark.parametrize("old, new", [("+rzspec=35e-6\n", ""), ("+xw=0.006", "+xw=fine"),
                                      ("+weff=w+0.006e-6", "+weff=w*1.01")])
def test_a_missing_rppd_value_fails(old, new):
    with pytest.raises(hand.CardError):
        hand.read_rppd(RPPD_CARD.replace(old, new), RES_CORNER, "res_typ")


@pytest.mark.parametrize("card, corner", [(CMIM_CARD.replace(" CJSW=40E-18", ""), CAP_CORNER),
                                          (CMIM_CARD, CAP_CORNER.replace("1.5E-15", "")),
                                          (CMIM_CARD, CAP_CORNER.replace("cap_typ", "cap_wcs"))])
def test_a_missing_cmim_value_fails(card, corner):
    with pytest.raises(hand.CardError):
        hand.read_cmim(card, corner)


def test_missing_model_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(hand.CardError):
        hand.kit_cards()


# Formulas on numbers worked by hand

def test_rppd_unit_and_cmim_unit():
    rppd = hand.Rppd(sheet_ohm=260.0, width_offset_um=0.012, head_ohm_um=35.0, tc1=170e-6, tc2=0.4e-6)
    assert rppd.ohm(38.3, 1.0) == pytest.approx(9909.92, abs=0.01)
    cmim = hand.Cmim(area_f_um2=1.5e-15, perimeter_f_um=40e-18)
    assert hand.cmim_farad(cmim, 11.5, 10) == pytest.approx(2.00215e-12)
    with pytest.raises(ValueError):
        rppd.ohm(0.0, 1.0)


def test_current_charge_and_output_step():
    assert hand.converter_current(0.6, 240e3) == pytest.approx(2.5e-6)
    assert hand.step_charge(20e-6, 50e-9) == pytest.approx(1e-12)
    assert hand.output_step(1e-12, 2e-12) == pytest.approx(0.5)


def test_latch_and_amplifier_formulas():
    assert hand.latch_time_constant(10e-15, 100e-6) == pytest.approx(100e-12)
    assert hand.tracking_error(20e-6, 2e-12, 40e-6, 160e-15) == pytest.approx(40e-3)
    assert hand.slew_rate(4e-6, 160e-15) == pytest.approx(25e6)
    assert hand.output_stage_excursion(20e-6, 200e-6, 150e-15, 50e-15) == pytest.approx(0.4 / 3)


def test_agreement_just_inside_and_just_past():
    assert hand.agrees(1.0099, 1.0, 0.01)
    assert not hand.agrees(1.0101, 1.0, 0.01)
    assert not hand.agrees(-1.0, 1.0, 0.01)
    assert hand.within_factor(1.49, 1.0, 1.5) and hand.within_factor(1 / 1.49, 1.0, 1.5)
    assert not hand.within_factor(1.51, 1.0, 1.5)
    assert not hand.within_factor(1 / 1.51, 1.0, 1.5)
    assert not hand.within_factor(-1.0, 1.0, 1.5)
    with pytest.raises(ValueError):
        hand.ratio(1.0, 0.0)


def test_an_unprinted_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(hand, "run_deck", lambda folder, name, deck: "i_in = \nNote: done\n")
    monkeypatch.setattr(hand, "write_spiceinit", lambda folder: None)
    with pytest.raises(FigureError):
        hand.converter_point(tmp_path)


# Against simulation, at tt

@pytest.fixture(scope="module")
def hand_values():
    rppd, cmim = hand.kit_cards()
    return hand.hand_figures(hand.design_sizes(), rppd, cmim)


@pytest.fixture(scope="module")
def step_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("step")
    return hand.run_bench("step", folder), hand.step_waveform(folder)


@pytest.fixture(scope="module")
def amplifier(tmp_path_factory):
    return hand.integrator_point(tmp_path_factory.mktemp("integrator"))


def test_converter_current_against_its_operating_point(tmp_path, hand_values):
    simulated = hand.converter_point(tmp_path)["i_in"]
    assert hand.agrees(hand_values["i_in_a"], simulated, hand.TOLERANCES["i_in"])


def test_step_charge_and_output_step_against_the_step_bench(step_run, hand_values):
    figures, waveform = step_run
    assert hand.agrees(hand_values["charge_c"], figures["charge_512_pc"] * 1e-12, hand.TOLERANCES["charge"])
    assert hand.agrees(hand_values["output_step_v"], waveform["output_step_v"], hand.TOLERANCES["output_step"])


def test_latch_time_constant_against_the_comparator_bench(tmp_path):
    latch = hand.latch_point(tmp_path / "latch")
    bench_ns = hand.run_bench("comparator", tmp_path / "comparator")["time_constant_ns"]
    # The latch's nmos sources sit on the input devices' drains, so the pmos alone regenerate
    tau = hand.latch_time_constant(latch["c_qp"], latch["gm_p"])
    assert hand.within_factor(tau, bench_ns * 1e-9, hand.FACTORS["time_constant"])


def test_summing_node_excursion_against_the_step_bench(step_run, amplifier, hand_values):
    figures, waveform = step_run
    peak = hand.output_stage_excursion(hand_values["i_sw_a"], amplifier["gm2"], hand_values["miller_f"],
                                       amplifier["gate2"])
    assert hand.within_factor(peak, figures["excursion_mv"] * 1e-3, hand.FACTORS["excursion"])
    # The first stage's slew rate exceeds the ramp that the output must follow
    ramp = hand_values["i_sw_a"] / hand_values["feedback_f"]
    assert hand.slew_rate(2 * amplifier["half_tail"], hand_values["miller_f"]) > ramp


def test_summing_node_tracking_against_the_step_bench(step_run, amplifier, hand_values):
    figures, waveform = step_run
    tracking = hand.tracking_error(hand_values["i_sw_a"] - hand_values["i_in_a"], hand_values["feedback_f"],
                                   amplifier["gm1"], hand_values["miller_f"])
    assert hand.within_factor(tracking, waveform["tracking_v"], hand.FACTORS["tracking"])
