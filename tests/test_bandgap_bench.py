import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from blocks.bandgap import bench
from support import SIGNOFF_ENVIRONMENT

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/bandgap_stub/bandgap_stub.toml"
STUB = ROOT / "tests" / "cases" / "bandgap_stub" / "bandgap.spice"
FIGURE_LINE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]* = \S+$")


# Expected figures from the stub's equations

def stub_vref(code, temp, vdd):
    return (1.2 + 1.1e-3 * (code - 18) * (temp + 273.15) / 300.15
            - 0.2e-6 * ((temp - 52.5) ** 2 - (27 - 52.5) ** 2) + 1e-3 * (vdd - 3.3))


def stub_box_ppm(code, vdd):
    # The bench's sweep in steps of 5 C, with VREF at 27 C between the points at 25 and 30 C
    temps = np.arange(bench.SWEEP_FIRST_C, bench.SWEEP_LAST_C + 1, bench.SWEEP_STEP_C)
    values = np.array([stub_vref(code, temp, vdd) for temp in temps])
    reference = np.interp(27, temps, values)
    return (values.max() - values.min()) / reference / 105 * 1e6


def test_the_box_on_5_c_steps_lies_near_the_true_box():
    # The stub's bow peaks near 52.5 C, between points; the true extremes are the vertex and the ends
    slope = 1.1e-3 * (18 - 18) / 300.15
    vertex = min(max(52.5 + slope / 0.4e-6, 0), 105)
    values = [stub_vref(18, temp, 3.3) for temp in (0, vertex, 105)]
    true = (max(values) - min(values)) / stub_vref(18, 27, 3.3) / 105 * 1e6
    assert stub_box_ppm(18, 3.3) == pytest.approx(true, rel=3e-3)


# Plain computations

def test_box_ppm_of_a_line_in_either_direction():
    temps = np.arange(0.0, 106.0)
    rising = 1.2 + 10e-6 * (temps - 27)
    falling = 1.2 - 10e-6 * (temps - 27)
    # 1.05 mV over 105 K at 1.2 V
    assert bench.box_ppm(temps, rising) == pytest.approx(8.3333, abs=1e-4)
    assert bench.box_ppm(temps, falling) == pytest.approx(8.3333, abs=1e-4)


def test_box_ppm_with_the_extreme_inside_the_sweep():
    temps = np.arange(0.0, 106.0)
    bowed = 1.2 - 0.2e-6 * ((temps - 52) ** 2 - 25 ** 2)
    # From the vertex at 52 C to the far end at 105 C
    expected = 0.2e-6 * 53 ** 2 / 1.2 / 105 * 1e6
    assert bench.box_ppm(temps, bowed) == pytest.approx(expected, rel=1e-9)
    assert bench.box_ppm(temps, 2.4 - bowed) == pytest.approx(expected, rel=1e-9)


def test_box_ppm_takes_the_reference_at_27_c_between_points():
    temps = np.array([0.0, 20.0, 40.0, 105.0])
    vref = np.array([1.0, 1.0, 2.0, 2.0])
    # VREF at 27 C is 1.35 V by interpolation
    assert bench.box_ppm(temps, vref) == pytest.approx(1.0 / 1.35 / 105 * 1e6)


@pytest.mark.parametrize("temps, vref", [
    ([30.0, 105.0], [1.2, 1.2]),
    ([0.0], [1.2]),
    ([0.0, 50.0, 105.0], [1.2, float("nan"), 1.2]),
    ([0.0, 105.0, 50.0], [1.2, 1.2, 1.2]),
    ([0.0, 50.0, 105.0], [1.2, 1.2]),
    ([0.0, 105.0], [0.0, 0.0]),
], ids=["27 C outside", "one point", "nan", "unsorted", "lengths", "zero reference"])
def test_box_ppm_rejects_broken_input(temps, vref):
    with pytest.raises(bench.BenchError):
        bench.box_ppm(temps, vref)


def test_settle_time_of_an_exponential_approach():
    times = np.linspace(0, 60e-6, 60001)
    vref = 1.2 * (1 - np.exp(-times / 2e-6))
    assert bench.settle_us(times, vref, 1.2, 1e-6) == pytest.approx(2 * math.log(200) - 1, abs=1e-4)


def test_settle_time_counts_a_last_excursion_just_before_the_end():
    times = np.linspace(0, 100e-6, 101)
    vref = np.full(101, 1.2)
    # 6 mV is 0.5% of 1.2 V; 7 mV lies outside
    vref[98] = 1.2 + 0.007
    settle = bench.settle_us(times, vref, 1.2, 10e-6)
    assert settle == pytest.approx(98 + 1 / 7 - 10, abs=1e-9)
    vref[98] = 1.2 - 0.007
    assert bench.settle_us(times, vref, 1.2, 10e-6) == pytest.approx(settle, abs=1e-9)


def test_settle_time_just_inside_the_band_is_zero():
    times = np.linspace(0, 100e-6, 101)
    vref = np.full(101, 1.2)
    vref[50:99] = 1.2 * 1.00499
    vref[60] = 1.2 * 0.99501
    assert bench.settle_us(times, vref, 1.2, 10e-6) == 0.0


def test_settle_time_is_zero_when_vref_settles_during_the_ramp():
    times = np.linspace(0, 100e-6, 101)
    vref = np.minimum(times / 5e-6, 1.2)
    assert bench.settle_us(times, vref, 1.2, 10e-6) == 0.0


def test_settle_time_raises_when_vref_ends_outside_the_band():
    times = np.linspace(0, 100e-6, 101)
    vref = np.full(101, 1.2)
    vref[-1] = 1.2 * 1.00501
    with pytest.raises(bench.BenchError, match="outside 0.5%"):
        bench.settle_us(times, vref, 1.2, 10e-6)
    vref[-1] = 0.6
    with pytest.raises(bench.BenchError, match="outside 0.5%"):
        bench.settle_us(times, vref, 1.2, 10e-6)


@pytest.mark.parametrize("times, vref, final, ramp_end", [
    ([0.0, 1e-6, 2e-6], [1.2, float("nan"), 1.2], 1.2, 0.5e-6),
    ([0.0, 2e-6, 1e-6], [1.2, 1.2, 1.2], 1.2, 0.5e-6),
    ([0.0, 1e-6, 2e-6], [1.2, 1.2, 1.2], 1.2, 3e-6),
    ([0.0, 1e-6, 2e-6], [1.2, 1.2, 1.2], float("nan"), 0.5e-6),
    ([0.0, 1e-6, 2e-6], [1.2, 1.2], 1.2, 0.5e-6),
], ids=["nan", "time runs back", "ramp past the end", "no final value", "lengths"])
def test_settle_time_rejects_broken_input(times, vref, final, ramp_end):
    with pytest.raises(bench.BenchError):
        bench.settle_us(times, vref, final, ramp_end)


def test_rejection_between_points_on_log_scales():
    frequencies = np.array([1.0, 10.0, 100.0])
    gains = np.array([1e-3, 1e-3, 1e-2])
    assert bench.rejection_db(frequencies, gains, 1.0) == pytest.approx(60)
    assert bench.rejection_db(frequencies, gains, 10 ** 1.5) == pytest.approx(50)
    # The sweep's last point a rounding short of 100 Hz
    assert bench.rejection_db(frequencies * (1 - 1e-12), gains, 100.0) == pytest.approx(40)


@pytest.mark.parametrize("frequencies, gains, at", [
    ([1.0, 10.0], [1e-3, 1e-3], 20.0),
    ([1.0, 10.0], [1e-3, 0.0], 5.0),
    ([1.0, 10.0], [1e-3, float("nan")], 5.0),
], ids=["outside", "zero gain", "nan"])
def test_rejection_rejects_broken_input(frequencies, gains, at):
    with pytest.raises(bench.BenchError):
        bench.rejection_db(frequencies, gains, at)


@pytest.mark.parametrize("gains, worst_db, worst_hz", [
    # The peak inside the band wins over the 10 MHz end
    ([1e-3, 1e-1, 1e-2, 1e-2, 1e-2], 20.0, 100.0),
    # The end of the band, interpolated at 10 MHz on log scales, wins over a lesser peak
    ([1e-3, 1e-2, 1e-3, 1e-3, 1.0], 30.0, 10e6),
    # Equal gains: the first point
    ([1e-2, 1e-2, 1e-2, 1e-2, 1e-2], 40.0, 1.0),
], ids=["peak inside", "peak at the end", "flat"])
def test_worst_rejection_is_the_least_up_to_10_mhz(gains, worst_db, worst_hz):
    frequencies = np.array([1.0, 100.0, 1e4, 1e6, 1e8])
    found = bench.worst_rejection(frequencies, np.array(gains))
    assert found == pytest.approx((worst_db, worst_hz))


def test_worst_rejection_ignores_what_lies_past_10_mhz():
    frequencies = np.array([1.0, 1e3, 10e6, 100e6])
    assert bench.worst_rejection(frequencies, np.array([1e-3, 0.09, 1e-3, 10.0])) == pytest.approx(
        (-20 * math.log10(0.09), 1e3))


def test_worst_rejection_just_past_20_db():
    frequencies = np.array([1.0, 1e5, 1e8])
    found, _ = bench.worst_rejection(frequencies, np.array([1e-3, 0.1001, 1e-3]))
    assert 19.99 < found < 20


@pytest.mark.parametrize("frequencies, gains", [
    ([1.0, 1e3], [1e-3, 1e-3]),
    ([1.0, 1e3, 1e8], [1e-3, float("nan"), 1e-3]),
    ([1.0, 1e3, 1e8], [1e-3, 0.0, 1e-3]),
    ([1.0, 1e8, 1e3], [1e-3, 1e-3, 1e-3]),
], ids=["stops short of 10 MHz", "nan", "zero gain", "unsorted"])
def test_worst_rejection_rejects_broken_input(frequencies, gains):
    with pytest.raises(bench.BenchError):
        bench.worst_rejection(np.array(frequencies), np.array(gains))


@pytest.mark.parametrize("vdd, levels", [(3.3, (3.3, 3.4)), (3.0, (3.0, 3.1)), (3.5, (3.5, 3.6)), (3.6, (3.5, 3.6))])
def test_the_supply_step_stays_inside_the_specified_range(vdd, levels):
    assert bench.step_levels(vdd) == pytest.approx(levels)


@pytest.mark.parametrize("vdd", [float("nan"), 0.0, -3.3])
def test_the_supply_step_needs_a_supply(vdd):
    with pytest.raises(bench.BenchError):
        bench.step_levels(vdd)


def stepped(up_mv, down_mv, low=1.2, high=1.2001):
    """VREF at low, a spike of up_mv after the up step at 10 us, at high, a dip of down_mv after
    the down step at 40 us, then low again."""
    times = np.linspace(0, 70e-6, 7001)
    vref = np.where((times >= 10e-6) & (times < 40e-6), high, low)
    vref = vref + np.where((times >= 11e-6) & (times < 12e-6), up_mv * 1e-3, 0)
    vref = vref - np.where((times >= 41e-6) & (times < 42e-6), down_mv * 1e-3, 0)
    return times, vref


@pytest.mark.parametrize("up_mv, down_mv", [(10.01, 3.0), (3.0, 10.01)], ids=["up larger", "down larger"])
def test_step_excursions_are_read_after_each_step(up_mv, down_mv):
    times, vref = stepped(up_mv, down_mv)
    found = bench.step_excursions(times, vref, 10e-6, 40e-6, 1.2, 1.2001)
    assert found["up_mv"] == pytest.approx(up_mv, abs=1e-9)
    assert found["down_mv"] == pytest.approx(down_mv, abs=1e-9)


def test_step_excursion_counts_the_distance_to_the_new_settled_value():
    # No spike: right after the up step VREF still sits at the old value, 0.1 mV from the new one
    times, vref = stepped(0, 0)
    vref = np.where((times >= 10e-6) & (times < 10.5e-6), 1.2, vref)
    found = bench.step_excursions(times, vref, 10e-6, 40e-6, 1.2, 1.2001)
    assert found["up_mv"] == pytest.approx(0.1, abs=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda t, v: np.where(t < 10e-6, v + 1.1e-3, v), "before the up step"),
    (lambda t, v: np.where((t > 39e-6) & (t < 40e-6), v + 1.1e-3, v), "before the down step"),
    (lambda t, v: np.where(t > 69.9e-6, v - 1.1e-3, v), "at the end"),
], ids=["not settled at the start", "not settled before the down step", "not settled at the end"])
def test_step_excursion_needs_vref_settled_about_each_step(change, message):
    times, vref = stepped(2, 2)
    with pytest.raises(bench.BenchError, match=message):
        bench.step_excursions(times, change(times, vref), 10e-6, 40e-6, 1.2, 1.2001)


@pytest.mark.parametrize("times, vref, up, down, low, high", [
    (np.linspace(0, 70e-6, 11), np.full(11, 1.2), 40e-6, 10e-6, 1.2, 1.2),
    (np.linspace(0, 70e-6, 11), np.full(11, 1.2), 10e-6, 80e-6, 1.2, 1.2),
    (np.linspace(0, 70e-6, 11), np.append(np.full(10, 1.2), np.nan), 10e-6, 40e-6, 1.2, 1.2),
    (np.linspace(0, 70e-6, 11), np.full(11, 1.2), 10e-6, 40e-6, float("nan"), 1.2),
    (np.linspace(0, 70e-6, 11), np.full(10, 1.2), 10e-6, 40e-6, 1.2, 1.2),
], ids=["steps swapped", "step past the end", "nan", "no settled value", "lengths"])
def test_step_excursion_rejects_broken_input(times, vref, up, down, low, high):
    with pytest.raises(bench.BenchError):
        bench.step_excursions(times, vref, up, down, low, high)


@pytest.mark.parametrize("na, nq, peak", [([0.70, 0.72], [0.60, 0.65], 0.72), ([0.60, 0.65], [0.70, 0.73], 0.73)],
                         ids=["NA larger", "NQ larger"])
def test_hbt_peak_reads_both_diode_groups(na, nq, peak):
    assert bench.hbt_peak_v({"v(xdut.na)": np.array(na), "v(xdut.xcore.nq)": np.array(nq)},
                            "xdut.xcore.nq") == pytest.approx(peak)


def test_core_probes_follow_the_netlist():
    # The schematic's netlist keeps the core as a subcircuit; an extraction is flat
    assert bench.core_node(".subckt bandgap VDD\nXCORE VREF bandgap_core\n.ends\n"
                           ".SUBCKT bandgap_core VREF\n.ends\n", "NQ") == "xdut.xcore.nq"
    assert bench.core_node(EXTRACTED, "NQ") == "xdut.xcore_nq"


TABLE = " temp-sweep          v(vref)             v(xdut.na)         \n" \
        " 0.000000000000e+00  1.199279000000e+00  7.340000000000e-01 \n" \
        " 1.000000000000e+00  1.199300000000e+00  7.320000000000e-01 \n"


def test_read_table():
    table = bench.read_table(TABLE, ["temp-sweep", "v(vref)"])
    assert list(table["temp-sweep"]) == [0.0, 1.0]
    assert table["v(vref)"][1] == pytest.approx(1.1993)


@pytest.mark.parametrize("text", [
    "",
    TABLE.splitlines()[0],
    TABLE.replace("v(vref)", "v(out)"),
    TABLE.replace("1.199300000000e+00", "1.1993000x0000e+00"),
    TABLE.replace("1.199300000000e+00", "nan"),
    TABLE.replace("7.320000000000e-01 ", ""),
], ids=["empty", "header only", "column missing", "garbled", "nan", "short row"])
def test_read_table_rejects_broken_output(text):
    with pytest.raises(bench.BenchError):
        bench.read_table(text, ["temp-sweep", "v(vref)"])


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_a_repeat_that_moves_vref_by_a_tenth_of_a_step_fails(sign):
    bench._check_at_trim("the repeat", 1.2 + sign * 0.09e-3, 14, {14: 1.2})
    with pytest.raises(bench.BenchError, match="in the trim search"):
        bench._check_at_trim("the repeat", 1.2 + sign * 0.11e-3, 14, {14: 1.2})


# Step response from a frequency response

def ramp_through_low_pass(times, tau, edge):
    """A unit step that rises over edge, through 1 / (1 + s tau)."""
    times = np.asarray(times)
    rising = (times - tau * (1 - np.exp(-times / tau))) / edge
    after = (edge - tau * (np.exp(-(times - edge) / tau) - np.exp(-times / tau))) / edge
    return np.where(times < edge, rising, after)


STEP_FREQUENCIES = np.logspace(0, 9, 9 * 50 + 1)
STEP_TIMES = np.array([20e-9, 0.2e-6, 1e-6, 3e-6])


def test_step_from_a_low_pass_response():
    s = 2j * math.pi * STEP_FREQUENCIES
    found = bench.step_from_response(STEP_FREQUENCIES, 1 / (1 + s * 1e-6), STEP_TIMES, 10e-9)
    assert found == pytest.approx(ramp_through_low_pass(STEP_TIMES, 1e-6, 10e-9), abs=1e-3)


def test_step_from_a_high_pass_response_peaks_at_the_edge():
    # The supply's path to VREF above the loop is of this kind; its peak sits at the end of the edge
    s = 2j * math.pi * STEP_FREQUENCIES
    times = np.array([10e-9, 0.5e-6, 2e-6])
    found = bench.step_from_response(STEP_FREQUENCIES, 0.01 * s * 1e-6 / (1 + s * 1e-6), times, 10e-9)
    assert found == pytest.approx(0.01 * (1 - ramp_through_low_pass(times, 1e-6, 10e-9)), abs=1e-4)


def test_step_from_a_flat_response_is_its_gain():
    found = bench.step_from_response(STEP_FREQUENCIES, np.full(len(STEP_FREQUENCIES), 0.5 + 0j), STEP_TIMES, 10e-9)
    assert found == pytest.approx(np.full(len(STEP_TIMES), 0.5), abs=1e-3)


@pytest.mark.parametrize("frequencies, response, times, edge", [
    ([1.0, 1e3], [1.0, 1.0], [1e-6], 10e-9),
    ([1.0, 1e9, 1e6], [1.0, 1.0, 1.0], [1e-6], 10e-9),
    ([1.0, 1e9], [1.0, float("nan")], [1e-6], 10e-9),
    ([1.0, 1e9], [1.0, 1.0], [0.0], 10e-9),
    ([1.0, 1e9], [1.0, 1.0], [1e-6], 0.0),
    ([1.0, 1e9], [1.0], [1e-6], 10e-9),
], ids=["sweep too short", "unsorted", "nan", "time zero", "no edge", "lengths"])
def test_step_from_response_rejects_broken_input(frequencies, response, times, edge):
    with pytest.raises(bench.BenchError):
        bench.step_from_response(np.array(frequencies), np.array(response, dtype=complex), np.array(times), edge)


# The benches through signoff on the stand-in

def simulate(name, *options):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the path")
    run = subprocess.run(["signoff", "sim", CONFIG, name, "--schematic", *options],
                         cwd=ROOT, capture_output=True, text=True, timeout=600, env=SIGNOFF_ENVIRONMENT)
    found = {}
    for line in run.stdout.splitlines():
        match = re.match(rf"{name} (\S+(?: ramp_us=\S+)?): (.*)$", line)
        if match:
            found[match.group(1)] = {key: float(value) for key, value in re.findall(r"(\w+)=(\S+?)(?:,|$)",
                                                                                     match.group(2))}
    assert run.returncode == 0 and found, run.stdout + run.stderr
    return found


CORNERS = {"tt": (27, 3.3), "slow_cold": (0, 3.0), "fast_hot": (105, 3.6)}


def test_trim_picks_the_stub_code_at_27_c():
    found = simulate("trimmed")
    for corner in CORNERS:
        assert found[corner]["code"] == 18
        assert found[corner]["margin_codes"] == 13
    # At slow_cold's own 0 C, code 19 would lie nearer the target, so code 18 shows the trim ran at 27 C
    assert abs(stub_vref(19, 0, 3.0) - 1.2) < abs(stub_vref(18, 0, 3.0) - 1.2)


def test_trimmed_figures_at_each_corner():
    found = simulate("trimmed")
    for corner, (temp, vdd) in CORNERS.items():
        figures = found[corner]
        bias_ua = (temp + 273.15) / 300.15
        assert figures["vref_v"] == pytest.approx(stub_vref(18, temp, vdd), abs=1e-4)
        assert figures["supply_ua"] == pytest.approx(vdd / 330e3 * 1e6 + 2 * bias_ua, rel=1e-3)
        assert figures["ibias1_ua"] == pytest.approx(bias_ua, rel=1e-3)
        assert figures["ibias2_ua"] == pytest.approx(bias_ua, rel=1e-3)
        # The A unit at 0 C
        assert figures["hbt_v_max_v"] == pytest.approx(0.734, abs=1e-4)
        assert figures["box_ppm"] == pytest.approx(stub_box_ppm(18, vdd), rel=1e-3)
        assert figures["untrimmed_box_ppm"] == pytest.approx(stub_box_ppm(16, vdd), rel=1e-3)
    # 1 mV/V through 200 kOhm and 10 pF, with 1 fF from VDD to VREF
    figures = found["tt"]
    omega = 2 * math.pi * 10e6
    gain = abs((1e-3 + 1j * omega * 200e3 * 1e-15) / (1 + 1j * omega * 200e3 * (10e-12 + 1e-15)))
    assert figures["psrr_dc_db"] == pytest.approx(60, abs=0.01)
    assert figures["psrr_10meg_db"] == pytest.approx(-20 * math.log10(gain), abs=0.01)
    # The stand-in's gain falls with frequency, so its least rejection is at DC
    assert figures["psrr_worst_db"] == pytest.approx(60, abs=0.01)
    assert figures["psrr_worst_hz"] == pytest.approx(1.0)


def test_startup_figures_at_tt():
    found = simulate("startup", "--corner", "tt")
    # The core starts as the supply passes 2.0 V, then the 2 us filter closes to 0.5%
    fast = found["tt ramp_us=1"]
    assert fast["settle_us"] == pytest.approx(2.0 / 3.3 + 2 * math.log(200) - 1, abs=0.02)
    assert fast["hbt_v_peak_v"] == pytest.approx(0.68, abs=1e-4)
    # The filter approaches from below, so the peak is the settled value
    assert fast["vref_peak_v"] == pytest.approx(stub_vref(18, 27, 3.3), abs=1e-4)
    slow = found["tt ramp_us=100"]
    assert slow["settle_us"] == 0
    assert slow["hbt_v_peak_v"] == pytest.approx(0.68, abs=1e-4)


def test_supply_step_figures_at_each_corner():
    found = simulate("supply_step")
    for corner, (temp, vdd) in CORNERS.items():
        figures = found[corner]
        low, high = (vdd - 0.1, vdd) if corner == "fast_hot" else (vdd, vdd + 0.1)
        assert (figures["low_v"], figures["high_v"]) == pytest.approx((low, high))
        # The core moves 1 mV/V behind the 2 us filter, so VREF starts each step 0.1 mV from where
        # it settles; the 1 fF coupling moves it 10 uV the other way first
        assert figures["up_mv"] == pytest.approx(0.1, abs=2e-3)
        assert figures["down_mv"] == pytest.approx(0.1, abs=2e-3)
        assert figures["excursion_mv"] == pytest.approx(max(figures["up_mv"], figures["down_mv"]))


# The command alone, on broken circuits

def command(tmp_path, name, netlist, ramp_us="1", offset_mv=None, vdd="3.3", seed=""):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n")
    environment = {**os.environ, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_RAMP_US": ramp_us, "SIGNOFF_VDD": vdd,
                   "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": seed}
    if seed is None:
        del environment["SIGNOFF_SEED"]
    if offset_mv is not None:
        environment["SIGNOFF_OFFSET_MV"] = offset_mv
    if netlist is None:
        del environment["SIGNOFF_NETLIST"]
    return subprocess.run([sys.executable, "-m", "blocks.bandgap.bench", name], cwd=ROOT, capture_output=True, text=True,
                          env=environment)


def variant(tmp_path, old, new):
    text = STUB.read_text()
    assert old in text
    path = tmp_path / "bandgap.spice"
    path.write_text(text.replace(old, new))
    return path


def test_the_command_prints_figures_only(tmp_path):
    run = command(tmp_path, "trimmed", STUB)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines and all(FIGURE_LINE.match(line) for line in lines), run.stdout


def test_startup_fails_when_the_transient_sticks_away_from_the_dc_point(tmp_path):
    # In every DC analysis the source is at 0 V and the core whole; in the transient it sticks at half
    netlist = variant(tmp_path, "Bcore core VSS v = v(enable, VSS) *",
                      "Vstick stick VSS dc 0 pwl(0 0 1n 1)\nBcore core VSS v = (1 - 0.5 * v(stick, VSS)) * v(enable, VSS) *")
    run = command(tmp_path, "startup", netlist)
    assert run.returncode == 1
    assert "outside 0.5% of its DC value" in run.stderr


def test_startup_fails_when_the_dc_vref_is_out_of_its_window(tmp_path):
    netlist = variant(tmp_path, "(1.2 + 1.1m", "(0.9 + 1.1m")
    run = command(tmp_path, "startup", netlist)
    assert run.returncode == 1
    assert "outside 1.15 to 1.25 V" in run.stderr


def test_startup_peak_just_past_1_30_v(tmp_path):
    # The core steps up by 102 mV from 2 us to 14 us, six time constants of the filter, and VREF
    # is back within its band by the end at 26 us. The source is at 0 V in every DC analysis.
    netlist = variant(tmp_path, "Bcore core VSS v = v(enable, VSS) * (1.2",
                      "Vbump bump VSS dc 0 pwl(0 0 2u 0 2.001u 1 14u 1 14.001u 0)\n"
                      "Bcore core VSS v = v(enable, VSS) * (1.2 + 0.102 * v(bump, VSS)")
    run = command(tmp_path, "startup", netlist)
    assert run.returncode == 0, run.stderr
    peak = float(re.search(r"^vref_peak_v = (\S+)$", run.stdout, re.M).group(1))
    # The filter has charged towards 1.2 V since the supply passed 2.0 V, at 0.606 us
    expected = stub_vref(18, 27, 3.3) * (1 - math.exp(-(14 - 2.0 / 3.3) / 2)) + 0.102 * (1 - math.exp(-6))
    assert peak == pytest.approx(expected, abs=1e-4)
    assert peak > 1.30


@pytest.mark.parametrize("name, transient", [("startup", "startup"), ("supply_step", "supply_step")])
def test_operating_points_run_on_a_dc_supply_apart_from_the_transient(tmp_path, name, transient):
    run = command(tmp_path, name, STUB)
    assert run.returncode == 0, run.stderr
    decks = {deck.stem: deck.read_text() for deck in (tmp_path / "run").glob("*.sp")}
    assert all(bench.OPERATING_POINT in text for text in decks.values())
    analyses = {stem: re.findall(r"^(op|dc|ac|tran)\b", text, re.M) for stem, text in decks.items()}
    assert analyses.pop(transient) == ["tran"]
    assert "pwl" in re.search(r"^Vdd .*$", decks[transient], re.M).group(0)
    for stem, found in analyses.items():
        assert "tran" not in found, stem
        assert "pwl" not in re.search(r"^Vdd .*$", decks[stem], re.M).group(0), stem


def test_startup_fails_without_its_ramp(tmp_path):
    run = command(tmp_path, "startup", STUB, ramp_us="")
    assert run.returncode == 1
    assert "SIGNOFF_RAMP_US" in run.stderr


@pytest.mark.parametrize("vdd", ["", "3.3x"], ids=["missing", "garbled"])
def test_supply_step_fails_without_the_corner_supply(tmp_path, vdd):
    run = command(tmp_path, "supply_step", STUB, vdd=vdd)
    assert run.returncode == 1
    assert "SIGNOFF_VDD" in run.stderr


def test_supply_step_fails_when_vref_has_not_settled_before_the_down_step(tmp_path):
    # 5 mV a step behind a 20 us filter is still 1.1 mV away after the 30 us hold
    netlist = variant(tmp_path, "1m * (v(VDD, VSS) - 3.3)", "50m * (v(VDD, VSS) - 3.3)")
    netlist.write_text(netlist.read_text().replace("Cfilter VREF VSS 10p", "Cfilter VREF VSS 100p"))
    run = command(tmp_path, "supply_step", netlist)
    assert run.returncode == 1
    assert "before the down step" in run.stderr


def bandgap(devices):
    """Device lines inside the bandgap's subcircuit, as xschem writes it."""
    return (".subckt bandgap VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBIAS1 IBIAS2\n"
            "*.PININFO VDD:B VSS:B VREF:O TRIM0:I TRIM1:I TRIM2:I TRIM3:I TRIM4:I IBIAS1:O IBIAS2:O\n"
            + devices + ".ends bandgap\n")


INPUT_PAIR = """XMIA D1A NA TAIL TAIL sg13_hv_pmos w=20u l=2u ng=4
XMIB D1B NB TAIL TAIL sg13_hv_pmos w=20u l=2u ng=4
"""
INPUT_UNITS = "".join(f"XMIA_{unit} D1A NA TAIL TAIL sg13_hv_pmos w=10u l=8u ng=2 m=1\n" for unit in range(1, 5)) \
    + "".join(f"XMIB_{unit} D1B NB TAIL TAIL sg13_hv_pmos w=10u l=8u ng=2 m=1\n" for unit in range(1, 5))


def test_offset_source_lies_in_series_with_the_gate_on_na():
    assert bench.with_offset(bandgap(INPUT_PAIR), -6) == bandgap(
        "XMIA D1A NAOFFSET1 TAIL TAIL sg13_hv_pmos w=20u l=2u ng=4\n"
        "VOFFSETA1 NAOFFSET1 NA -6m\n"
        "XMIB D1B NB TAIL TAIL sg13_hv_pmos w=20u l=2u ng=4\n")


def test_offset_moves_every_unit_of_the_input_device_to_one_source():
    shifted = bench.with_offset(bandgap(INPUT_UNITS), 6).splitlines()[2:-1]
    moved = [f"XMIA_{unit} D1A NAOFFSET1 TAIL TAIL sg13_hv_pmos w=10u l=8u ng=2 m=1" for unit in range(1, 5)]
    assert shifted == moved + ["VOFFSETA1 NAOFFSET1 NA 6m"] + INPUT_UNITS.splitlines()[4:]


def test_offset_joins_continuation_lines_and_ignores_case():
    netlist = bandgap("xmia_1 d1a na tail tail\n+ SG13_HV_PMOS w=10u l=8u ng=2 m=1\n"
                      "XMB3_1 VBP VBP VDD VDD sg13_hv_pmos w=2u\n+ l=4u ng=2 m=1\n")
    assert bench.with_offset(netlist, 6).splitlines()[2:-1] == [
        "xmia_1 d1a NAOFFSET1 tail tail SG13_HV_PMOS w=10u l=8u ng=2 m=1", "VOFFSETA1 NAOFFSET1 na 6m",
        "XMB3_1 VBP VBP VDD VDD sg13_hv_pmos w=2u", "+ l=4u ng=2 m=1"]


# A flattened extraction of the bandgap in Magic's form, cut down to the input pair and the
# second stage. Pieces of a net carry its name in any case, alone or with a suffix after "__".
EXTRACTED = """* bandgap, extracted by Magic
.subckt bandgap VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBIAS1 IBIAS2
X0 net_72_42_109_53 net_90_42_96_6 VSS__label3xt127 rppd l=12.5u w=1u b=0 postsim=1
X1 D1A__a_5200_8400t0 NA__a_5210_8420t2 tail__a_5200_8380t1 tail__a_5200_8380t1 sg13_hv_pmos ad=2.9p pd=10.58u as=1.7p ps=5.34u w=5u l=8u pre_layout=0
X2 D1A__a_5200_8400t0 na__a_5210_8420t2 tail__a_5200_8380t4 tail__a_5200_8380t1 sg13_hv_pmos ad=1.7p pd=5.34u as=2.9p ps=10.58u w=5u l=8u pre_layout=0
X3 d1a__a_6400_8400t0 NA tail__a_6400_8380t1 tail__a_6400_8380t1 sg13_hv_pmos ad=2.9p pd=10.58u as=1.7p ps=5.34u w=5u l=8u pre_layout=0
X4 D1B__a_7600_8400t0 NB__a_7610_8420t2 tail__a_7600_8380t1 tail__a_7600_8380t1 sg13_hv_pmos ad=2.9p pd=10.58u as=1.7p ps=5.34u w=5u l=8u pre_layout=0
X5 net_30_12_40_2 NA__a_5210_8420t5 tail__a_5200_8380t1 tail__a_5200_8380t1 sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=2u l=4u pre_layout=0
X6 D1A__a_5200_8400t3 NA__a_5210_8420t2 VSS__label3xt40 VSS__label3xt40 sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=20u pre_layout=0
X7 gate__a_900_400t2 VREF__label0xt3 csd__a_900_380t0 VSS__label3xt5 sg13_hv_nmos ad=0.28p pd=1.56u as=0.5p ps=3u w=1u l=1u pre_layout=0
X8 gate__a_900_400t2 vref__a_905_410t1 csd__a_900_380t3 VSS__label3xt5 sg13_hv_nmos ad=0.28p pd=1.56u as=0.5p ps=3u w=1u l=1u pre_layout=0
X9 GATE GATE VDD__label1xt2 VDD__label1xt2 sg13_hv_pmos ad=1.1p pd=6.38u as=1.1p ps=6.38u w=2.5u l=4u pre_layout=0
X10 VREF__a_1200_300t0 GATE__label7xt2 VDD__label1xt9 VDD__label1xt9 sg13_hv_pmos ad=8.5p pd=41.7u as=8.5p ps=41.7u w=20u l=4u pre_layout=0
Rw0 NA NA__a_5210_8420t2 3.21
Rw1 NA__a_5210_8420t2 NA__a_5210_8420t5 1.8
Rw2 GATE gate__a_900_400t2 4.44
Rw3 GATE GATE__label7xt2 2.01
Cw0 NA__a_5210_8420t2 NB__a_7610_8420t2 1.06263e-15
.ends bandgap
"""


def replaced(text, changes):
    """The text with whole lines replaced, each of which must be there once."""
    lines = text.splitlines()
    for old, new in changes.items():
        assert lines.count(old) == 1, old
        lines[lines.index(old)] = new
    return "\n".join(lines) + "\n"


def test_offset_on_the_extracted_netlist_gets_a_source_for_each_piece_of_na():
    devices = {line.split()[0]: line for line in EXTRACTED.splitlines()}
    shifted = bench.with_offset(EXTRACTED, 6)
    # X5 is a pmos on NA that does not drive D1A, X6 an nmos
    expected = replaced(EXTRACTED, {
        devices["X1"]: devices["X1"].replace(" NA__a_5210_8420t2 ", " NAOFFSET1 "),
        devices["X2"]: devices["X2"].replace(" na__a_5210_8420t2 ", " NAOFFSET1 "),
        devices["X3"]: devices["X3"].replace(" NA ", " NAOFFSET2 ") + "\nVOFFSETA1 NAOFFSET1 NA__a_5210_8420t2 6m"
                                                                    "\nVOFFSETA2 NAOFFSET2 NA 6m"})
    assert shifted == expected


def test_offset_leaves_a_pmos_on_na_that_drives_another_node():
    netlist = bandgap(INPUT_PAIR + "XMX NB NA TAIL TAIL sg13_hv_pmos w=2u l=4u ng=2 m=1\n")
    assert bench.with_offset(netlist, 6).splitlines()[-2] == "XMX NB NA TAIL TAIL sg13_hv_pmos w=2u l=4u ng=2 m=1"


@pytest.mark.parametrize("netlist, message", [
    (bandgap(INPUT_PAIR.replace("XMIA D1A NA", "XMIA D1A NB")), "no input device"),
    (bandgap(INPUT_PAIR.replace("sg13_hv_pmos", "sg13_hv_nmos")), "no input device"),
    (".subckt bandgap_core VREF NA NB VSS\n" + INPUT_PAIR + ".ends bandgap_core\n", "no .subckt bandgap"),
    (bandgap(INPUT_UNITS.replace("XMIA_2 D1A NA TAIL TAIL", "XMIA_2 D1A NA TAIL")), "four nets"),
], ids=["gate elsewhere", "nmos", "other subcircuit", "garbled"])
def test_offset_needs_the_input_device(netlist, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.with_offset(netlist, 6)


def test_startup_offset_fails_on_a_netlist_without_the_input_device(tmp_path):
    run = command(tmp_path, "startup_offset", STUB, offset_mv="6")
    assert run.returncode == 1
    assert "no input device" in run.stderr


@pytest.mark.parametrize("offset_mv", [None, "", "6x", "nan"], ids=["missing", "empty", "garbled", "nan"])
def test_startup_offset_fails_without_a_number_for_its_offset(tmp_path, offset_mv):
    run = command(tmp_path, "startup_offset", STUB, offset_mv=offset_mv)
    assert run.returncode == 1
    assert "SIGNOFF_OFFSET_MV" in run.stderr


def test_a_failed_simulation_fails_the_command(tmp_path):
    netlist = variant(tmp_path, ".subckt bandgap ", ".subckt other ")
    run = command(tmp_path, "trimmed", netlist)
    assert run.returncode == 1
    assert "ngspice failed" in run.stderr


def test_the_command_fails_without_a_netlist(tmp_path):
    run = command(tmp_path, "trimmed", None)
    assert run.returncode == 1
    assert "SIGNOFF_NETLIST" in run.stderr


def test_the_command_needs_a_known_bench(tmp_path):
    assert command(tmp_path, "noise", STUB).returncode == 2


# Loop gain

def three_poles(frequencies, gain=1000.0, poles=(100.0, 1e5, 1e6)):
    s = 1j * np.asarray(frequencies)
    result = gain * np.ones_like(s)
    for pole in poles:
        result = result / (1 + s / pole)
    return result


def test_margins_of_three_poles_against_a_fine_sweep():
    coarse = np.logspace(0, 9, 9 * 40 + 1)
    figures = bench.margins(coarse, three_poles(coarse))
    fine = np.logspace(0, 9, 9 * 20000 + 1)
    gains = three_poles(fine)
    magnitude = 20 * np.log10(np.abs(gains))
    phase = np.degrees(np.unwrap(np.angle(gains)))
    unity = np.flatnonzero(magnitude < 0)[0]
    turn = np.flatnonzero(phase < -180)[0]
    assert figures["unity_hz"] == pytest.approx(fine[unity], rel=2e-3)
    assert figures["phase_margin_deg"] == pytest.approx(180 + phase[unity], abs=0.1)
    assert figures["gain_margin_db"] == pytest.approx(-magnitude[turn], abs=0.05)
    assert figures["dc_gain_db"] == pytest.approx(60, abs=1e-3)


def polar(magnitudes_db, phases_deg):
    return 10 ** (np.asarray(magnitudes_db) / 20) * np.exp(1j * np.radians(phases_deg))


FREQUENCIES = [1.0, 10.0, 100.0, 1e3, 1e4, 1e5]
EIGHT = [1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6, 1e7]


@pytest.mark.parametrize("magnitudes, phases, least", [
    # Down at 133.3, up at 110 and down at 60 degrees of margin
    ([20, 10, -20, 20, -20, -30, -40, -50], [-10, -40, -60, -80, -160, -170, -190, -200], 60),
    # Down at 33.3, up at 45 and down at 85 degrees of margin
    ([20, 10, -20, 20, -20, -30, -40, -50], [-10, -140, -160, -110, -80, -120, -190, -200], 100 / 3),
], ids=["last least", "first least"])
def test_phase_margin_is_the_least_of_several_crossings(magnitudes, phases, least):
    figures = bench.margins(EIGHT, polar(magnitudes, phases))
    assert figures["phase_margin_deg"] == pytest.approx(least)


PAST_AND_BACK = [-10, -90, -170, -190, -170, -190, -200, -210]


@pytest.mark.parametrize("magnitudes, least", [
    # Past -180 degrees at -12 dB, back at -9.5 dB, past again at -12.5 dB
    ([20, 5, -10, -14, -5, -20, -30, -40], 9.5),
    # At -4, -12.5 and -22.5 dB
    ([20, 5, -3, -5, -20, -25, -30, -40], 4),
    # At -22.5, -22.5 and -13 dB
    ([20, 5, -20, -25, -20, -6, -30, -40], 13),
], ids=["middle least", "first least", "last least"])
def test_gain_margin_is_the_least_of_several_crossings(magnitudes, least):
    assert bench.margins(EIGHT, polar(magnitudes, PAST_AND_BACK))["gain_margin_db"] == pytest.approx(least)


@pytest.mark.parametrize("frequencies, gains", [
    (FREQUENCIES, polar([20, 15, 10, 5, 3, 1], [-10, -90, -120, -150, -190, -200])),
    (FREQUENCIES, polar([-1, -5, -10, -20, -30, -40], [-10, -90, -120, -150, -190, -200])),
    (FREQUENCIES, polar([20, -5, -10, -20, -30, -40], [170, 100, 50, 0, -10, -20])),
    (FREQUENCIES, polar([20, -5, -10, -20, -30, -40], [-10, -90, -120, -150, -160, -170])),
    (FREQUENCIES, np.append(polar([20, -5, -10, -20, -30], [-10, -90, -120, -150, -190]), np.nan)),
    (FREQUENCIES, np.append(polar([20, -5, -10, -20, -30], [-10, -90, -120, -150, -190]), 0)),
    ([1.0, 10.0, 10.0, 1e3, 1e4, 1e5], polar([20, -5, -10, -20, -30, -40], [-10, -90, -120, -150, -190, -200])),
    (FREQUENCIES[:5], polar([20, -5, -10, -20, -30, -40], [-10, -90, -120, -150, -190, -200])),
], ids=["never unity", "starts below unity", "positive feedback", "never -180", "nan", "zero", "repeated frequency",
        "short"])
def test_margins_refuse_a_sweep_they_cannot_judge(frequencies, gains):
    with pytest.raises(bench.BenchError):
        bench.margins(frequencies, gains)


def test_double_injection_gives_the_loop_gain_of_driver_and_load_in_parallel():
    # A transconductance x through the loop, into the driver's Za and the load's Zl
    x = np.array([3.0 - 4.0j, 100.0, 0.2 + 1.0j])
    driver = np.array([2.0 + 1.0j, 5e3 - 2e3j, 10.0])
    load = np.array([0.5 - 3.0j, 1e4 + 0j, 1.0 - 1.0j])
    voltage_ratio = x * driver + driver / load
    current_ratio = x * load + load / driver
    assert bench.loop_gain(voltage_ratio, current_ratio) == pytest.approx(x * driver * load / (driver + load))


def injection_tables(x, driver, load, frequencies):
    """The two AC runs' tables for a transconductance x through the loop into the driver's Za,
    with the load's Zl on GATE."""
    gate = 1 / (1 + driver * x + driver / load)
    node = 1 / (x + 1 / driver + 1 / load)
    from_driver = -x * node - node / driver
    voltage_run = {"frequency": frequencies, "gate_re": gate.real, "gate_im": gate.imag,
                   "driver_re": (gate - 1).real, "driver_im": (gate - 1).imag}
    current_run = {"frequency": frequencies, "series_re": -from_driver.real, "series_im": -from_driver.imag}
    return voltage_run, current_run


X = np.array([3.0 - 4.0j, 100.0, 0.2 + 1.0j])
ZA = np.array([2.0 + 1.0j, 5e3 - 2e3j, 10.0])
ZL = np.array([0.5 - 3.0j, 1e4 + 0j, 1.0 - 1.0j])


def test_injection_tables_give_the_loop_gain_of_driver_and_load_in_parallel():
    tables = injection_tables(X, ZA, ZL, np.array([1.0, 10.0, 100.0]))
    frequencies, voltage_ratio, current_ratio = bench.injection_ratios(*tables)
    assert list(frequencies) == [1.0, 10.0, 100.0]
    assert bench.loop_gain(voltage_ratio, current_ratio) == pytest.approx(X * ZA * ZL / (ZA + ZL))


def test_injection_runs_on_different_frequencies_fail():
    voltage_run, _ = injection_tables(X, ZA, ZL, np.array([1.0, 10.0, 100.0]))
    _, current_run = injection_tables(X, ZA, ZL, np.array([1.0, 10.0, 101.0]))
    with pytest.raises(bench.BenchError, match="different frequencies"):
        bench.injection_ratios(voltage_run, current_run)


def test_injection_without_signal_on_gate_fails():
    voltage_run, current_run = injection_tables(X, ZA, ZL, np.array([1.0, 10.0, 100.0]))
    voltage_run["gate_re"] = np.zeros(3)
    voltage_run["gate_im"] = np.zeros(3)
    with pytest.raises(bench.BenchError, match="no signal"):
        bench.injection_ratios(voltage_run, current_run)


DRIVERS = """XMCS CSD D1B VSS VSS sg13_hv_nmos w=16u l=2u ng=1 m=1
XMCC GATE VREF CSD VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XMCL GATE GATE VDD VDD sg13_hv_pmos w=20u l=4u ng=1 m=1
XMPASS VREF GATE VDD VDD sg13_hv_pmos w=40u l=4u ng=1 m=1
"""
DRIVER_UNITS = """XMCS_1 CSD D1B VSS VSS sg13_hv_nmos w=8u l=2u ng=2 m=1
XMCS_2 CSD D1B VSS VSS sg13_hv_nmos w=8u l=2u ng=2 m=1
XMCC_1 GATE VREF CSD VSS sg13_hv_nmos w=2u l=1u ng=2 m=1
XMCC_2 GATE VREF CSD VSS sg13_hv_nmos w=2u l=1u ng=2 m=1
XMCL_1 GATE GATE VDD VDD sg13_hv_pmos w=2.5u l=4u ng=2 m=1
XMPASS_1 VREF GATE VDD VDD sg13_hv_pmos w=5u l=4u ng=2 m=1
"""


def test_the_loop_opens_between_the_cascode_and_the_pass_device():
    opened, piece = bench.opened_loop(bandgap(DRIVERS), 1, 0)
    assert piece == "GATE"
    assert opened == bandgap("""XMCS CSD D1B VSS VSS sg13_hv_nmos w=16u l=2u ng=1 m=1
XMCC GATEAMP VREF CSD VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
VLOOP GATE GATEAMP dc 0 ac 1
ILOOP 0 GATE dc 0 ac 0
XMCL GATE GATE VDD VDD sg13_hv_pmos w=20u l=4u ng=1 m=1
XMPASS VREF GATE VDD VDD sg13_hv_pmos w=40u l=4u ng=1 m=1
""")
    assert bench.loop_probes(piece)["gate_re"] == "real(v(xdut.gate))"


def test_the_loop_opens_at_every_unit_of_the_cascode():
    opened, piece = bench.opened_loop(bandgap(DRIVER_UNITS), 0, 1)
    assert piece == "GATE"
    assert opened.splitlines()[2:-1] == DRIVER_UNITS.splitlines()[:2] + [
        "XMCC_1 GATEAMP VREF CSD VSS sg13_hv_nmos w=2u l=1u ng=2 m=1",
        "XMCC_2 GATEAMP VREF CSD VSS sg13_hv_nmos w=2u l=1u ng=2 m=1",
        "VLOOP GATE GATEAMP dc 0 ac 0", "ILOOP 0 GATE dc 0 ac 1"] + DRIVER_UNITS.splitlines()[4:]


def test_the_loop_opens_at_the_piece_of_gate_on_the_extracted_drains():
    devices = {line.split()[0]: line for line in EXTRACTED.splitlines()}
    opened, piece = bench.opened_loop(EXTRACTED, 1, 0)
    assert piece == "gate__a_900_400t2"
    assert opened == replaced(EXTRACTED, {
        devices["X7"]: devices["X7"].replace("X7 gate__a_900_400t2 ", "X7 GATEAMP "),
        devices["X8"]: devices["X8"].replace("X8 gate__a_900_400t2 ", "X8 GATEAMP ")
        + "\nVLOOP gate__a_900_400t2 GATEAMP dc 0 ac 1\nILOOP 0 gate__a_900_400t2 dc 0 ac 0"})
    # The node named GATE lies beyond Rw2, so the probes read the piece itself
    probes = bench.loop_probes(piece)
    assert (probes["gate_re"], probes["gate_im"]) == ("real(v(xdut.gate__a_900_400t2))",
                                                      "imag(v(xdut.gate__a_900_400t2))")


def test_the_loop_opens_a_finger_whose_drain_is_named_its_source():
    # Magic may write a finger's drain in the source's place
    line = "X8 gate__a_900_400t2 vref__a_905_410t1 csd__a_900_380t3 VSS__label3xt5"
    swapped = EXTRACTED.replace(line, "X8 csd__a_900_380t3 vref__a_905_410t1 gate__a_900_400t2 VSS__label3xt5")
    opened, piece = bench.opened_loop(swapped, 1, 0)
    assert piece == "gate__a_900_400t2"
    assert "X8 csd__a_900_380t3 vref__a_905_410t1 GATEAMP VSS__label3xt5" in opened
    assert "X7 GATEAMP VREF__label0xt3 csd__a_900_380t0" in opened


def test_offset_moves_a_finger_whose_drain_is_named_its_source():
    line = "X3 d1a__a_6400_8400t0 NA tail__a_6400_8380t1 tail__a_6400_8380t1"
    swapped = EXTRACTED.replace(line, "X3 tail__a_6400_8380t1 NA d1a__a_6400_8400t0 tail__a_6400_8380t1")
    assert "X3 tail__a_6400_8380t1 NAOFFSET2 d1a__a_6400_8400t0" in bench.with_offset(swapped, 6)


def test_the_loop_refuses_drains_on_two_pieces_of_gate():
    netlist = EXTRACTED.replace("X8 gate__a_900_400t2 ", "X8 GATE__a_960_400t0 ")
    with pytest.raises(bench.BenchError, match=r"gate__a_900_400t2 \(X7\); GATE__a_960_400t0 \(X8\)"):
        bench.opened_loop(netlist, 1, 0)


@pytest.mark.parametrize("netlist, message", [
    (bandgap(DRIVERS.replace("XMCC GATE VREF", "XMCC VREF GATE")), "no sg13_hv_nmos"),
    (bandgap(DRIVERS.replace("XMCC GATE VREF CSD VSS sg13_hv_nmos w=2u l=1u ng=1 m=1\n", "")), "no sg13_hv_nmos"),
    (bandgap(DRIVERS.replace("XMCC GATE VREF CSD VSS sg13_hv_nmos", "XMCC GATE VREF CSD VSS sg13_hv_pmos")),
     "no sg13_hv_nmos"),
    (bandgap(INPUT_UNITS), "no sg13_hv_nmos"),
    (DRIVERS, "no .subckt bandgap"),
    (bandgap(DRIVER_UNITS.replace("XMCC_2 GATE VREF CSD VSS", "XMCC_2 GATE VREF CSD")), "four nets"),
    (bandgap(DRIVERS.replace("XMCC GATE VREF CSD VSS", "XMCC GATE VREF CSD w=2u")), "four nets"),
], ids=["wrong pins", "missing", "pmos", "no driver at all", "no subcircuit", "garbled", "parameter for a net"])
def test_the_loop_needs_its_driver_on_gate(netlist, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.opened_loop(netlist, 1, 0)


def stub_with_a_kit_driver(tmp_path, piece):
    """The stand-in with its loop's driver under the kit nmos's name, its gate on a piece of VREF
    and its drain on the given piece of GATE. The command's header holds no kit models, and the
    piece of VREF stays apart from VREF, which keeps the loop apart from the rest."""
    text = STUB.read_text()
    for old, new in (("XMCC GATE FB VSS VSS loop_driver", "XMCC GATE FB VSS VSS sg13_hv_nmos"),
                     (".subckt loop_driver ", ".subckt sg13_hv_nmos ")):
        assert old in text
        text = text.replace(old, new)
    text = re.sub(r"\bGATE\b", piece, re.sub(r"\bFB\b", "VREF__fb", text))
    path = tmp_path / "bandgap.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("piece", ["GATE", "gate__a_346_2964t3"], ids=["schematic", "extracted"])
def test_loop_figures_of_the_stub_against_its_elements(tmp_path, piece):
    run = command(tmp_path, "loop", stub_with_a_kit_driver(tmp_path, piece))
    assert run.returncode == 0, run.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}
    assert f"real(v(xdut.{piece.lower()}))" in (tmp_path / "run" / "loop.sp").read_text()
    # The stub's loop: 100 uS into 1 MOhm and 1 pF beside 20 kOhm and 0.5 pF, 0.5 pF of load,
    # and poles at 5 MHz and 50 MHz; the same sum on a fine sweep
    fine = np.logspace(0, 9, 9 * 20000 + 1)
    s = 2j * math.pi * fine
    driver = 1 / (1 / 1e6 + s * 1e-12 + 1 / (20e3 + 1 / (s * 0.5e-12)))
    load = 1 / (s * 0.5e-12)
    gains = 100e-6 * driver * load / (driver + load) / ((1 + s / (2 * math.pi * 5e6)) * (1 + s / (2 * math.pi * 50e6)))
    magnitude = 20 * np.log10(np.abs(gains))
    phase = np.degrees(np.unwrap(np.angle(gains)))
    unity = np.flatnonzero(magnitude < 0)[0]
    turn = np.flatnonzero(phase < -180)[0]
    assert figures["dc_gain_db"] == pytest.approx(40, abs=0.01)
    assert figures["unity_hz"] == pytest.approx(fine[unity], rel=2e-3)
    assert figures["phase_margin_deg"] == pytest.approx(180 + phase[unity], abs=0.2)
    assert figures["gain_margin_db"] == pytest.approx(-magnitude[turn], abs=0.1)


# The trimmed bench: one session a corner or sample

def figures_of(run):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}


def test_a_sample_prints_no_untrimmed_figure_and_a_corner_does(tmp_path):
    for folder in ("corner", "sample"):
        (tmp_path / folder).mkdir()
    corner = command(tmp_path / "corner", "trimmed", STUB)
    sample = command(tmp_path / "sample", "trimmed", STUB, seed="7")
    assert corner.returncode == 0 and sample.returncode == 0, corner.stderr + sample.stderr
    assert "untrimmed_box_ppm" in figures_of(corner)
    assert "untrimmed_box_ppm" not in figures_of(sample)
    assert "trimmed_centre" not in (tmp_path / "sample" / "run" / "trimmed.sp").read_text()
    assert {name: value for name, value in figures_of(corner).items() if name != "untrimmed_box_ppm"} \
        == figures_of(sample)


@pytest.mark.parametrize("seed, message", [(None, "SIGNOFF_SEED is not set"), ("7x", "not a sample's number")],
                         ids=["missing", "garbled"])
def test_trimmed_needs_to_know_a_sample_from_a_corner(tmp_path, seed, message):
    run = command(tmp_path, "trimmed", STUB, seed=seed)
    assert run.returncode == 1
    assert message in run.stderr


@pytest.mark.parametrize("trim_term, code, windows", [
    # Bent above code 19, so that the chord of codes 8 and 24 guesses 11: the windows run from 9 to 13,
    # 13 to 17 and 17 to 21, where code 18 lies inside
    ("(1.1m * (v(code, VSS) - 18) + 10m * max(v(code, VSS) - 19, 0))", 18, 3),
    ("1.1m * (v(code, VSS) - 40)", 31, 1),
    ("1.1m * (v(code, VSS) + 10)", 0, 1),
    ("-1.1m * (v(code, VSS) - 5)", 5, 1),
], ids=["guess misses", "top of the range", "bottom of the range", "falling with code"])
def test_the_trim_search_finds_the_nearest_code(tmp_path, trim_term, code, windows):
    netlist = variant(tmp_path, "1.1m * (v(code, VSS) - 18)", trim_term)
    run = command(tmp_path, "trimmed", netlist)
    assert run.returncode == 0, run.stderr
    assert figures_of(run)["code"] == code
    assert figures_of(run)["margin_codes"] == min(code, 31 - code)
    assert len(list((tmp_path / "run").glob("trim_window*.txt"))) == windows


def test_the_trim_search_fails_where_vref_turns_back(tmp_path):
    netlist = variant(tmp_path, "1.1m * (v(code, VSS) - 18)", "1.1m * abs(v(code, VSS) - 17.6)")
    run = command(tmp_path, "trimmed", netlist)
    assert run.returncode == 1
    assert "one way" in run.stderr


def window(folder, number, codes, values):
    rows = [f" {code:.12e}  {value:.12e} " for code, value in zip(codes, values)]
    (folder / f"trim_window{number}.txt").write_text("\n".join([" v-sweep             v(vref)            "] + rows) + "\n")


def test_searched_reads_every_window(tmp_path):
    window(tmp_path, 1, range(19, 24), [1.2 + 0.004 * (code - 18) for code in range(19, 24)])
    window(tmp_path, 2, range(15, 20), [1.2 + 0.004 * (code - 18) for code in range(15, 20)])
    code, values = bench.searched(tmp_path, "chosen_code = 18\n")
    assert code == 18
    assert sorted(values) == list(range(15, 24))


@pytest.mark.parametrize("setup, log, message", [
    (lambda folder: None, "chosen_code = 18\n", "wrote no window"),
    (lambda folder: window(folder, 1, range(16, 21), [1.192, 1.196, 1.2, 1.204, 1.208]), "chosen_code = 17\n",
     "ngspice chose code 17"),
    (lambda folder: window(folder, 1, [16, 17, 18.5, 19, 20], [1.192, 1.196, 1.2, 1.204, 1.208]), "chosen_code = 18\n",
     "ran at code 18.5"),
    (lambda folder: (window(folder, 1, range(16, 21), [1.192, 1.196, 1.2, 1.204, 1.208]),
                     window(folder, 2, range(20, 25), [1.2082, 1.212, 1.216, 1.22, 1.224])), "chosen_code = 18\n",
     "in one window"),
    (lambda folder: (folder / "trim_window1.txt").write_text(" v-sweep v(vref)\n 16 1.19x\n"), "chosen_code = 18\n",
     "not numbers"),
], ids=["no window", "other code", "between codes", "windows disagree", "garbled"])
def test_searched_refuses_what_it_cannot_trust(tmp_path, setup, log, message):
    setup(tmp_path)
    with pytest.raises(bench.BenchError, match=message):
        bench.searched(tmp_path, log)


def test_searched_needs_the_sessions_choice(tmp_path):
    window(tmp_path, 1, range(16, 21), [1.192, 1.196, 1.2, 1.204, 1.208])
    with pytest.raises(bench.FigureError):
        bench.searched(tmp_path, "")


# The offset as a threshold shift

def test_offset_control_adds_to_the_threshold_of_the_input_device():
    assert bench.offset_control(bandgap(INPUT_PAIR), -6).splitlines() == [
        "let offset1 = @n.xdut.xmia.nsg13_hv_pmos[delvto] - 0.006",
        "alter @n.xdut.xmia.nsg13_hv_pmos[delvto] = $&offset1"]


def test_offset_control_shifts_every_unit_and_no_other_device():
    lines = bench.offset_control(bandgap(INPUT_UNITS + "XMX NB NA TAIL TAIL sg13_hv_pmos w=2u l=4u\n"), 6).splitlines()
    assert lines[::2] == [f"let offset{unit} = @n.xdut.xmia_{unit}.nsg13_hv_pmos[delvto] + 0.006" for unit in range(1, 5)]


def test_offset_control_on_the_extracted_netlist():
    line = "X3 d1a__a_6400_8400t0 NA tail__a_6400_8380t1 tail__a_6400_8380t1"
    swapped = EXTRACTED.replace(line, "X3 tail__a_6400_8380t1 NA d1a__a_6400_8400t0 tail__a_6400_8380t1")
    lines = bench.offset_control(swapped, 6).splitlines()
    assert [line.split()[1] for line in lines[1::2]] == [f"@n.xdut.{name}.nsg13_hv_pmos[delvto]" for name in ("x1", "x2", "x3")]


@pytest.mark.parametrize("netlist, message", [
    (bandgap(INPUT_PAIR.replace("XMIA D1A NA", "MMIA D1A NA")), "not a subcircuit call"),
    (bandgap(INPUT_PAIR.replace("XMIA D1A NA", "XMIA D1A NB")), "no input device"),
], ids=["device line", "no input device"])
def test_offset_control_needs_kit_input_units(netlist, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.offset_control(netlist, 6)


@pytest.mark.parametrize("offset_mv", [6, -6], ids=["positive", "negative"])
def test_the_threshold_shift_acts_as_the_gate_moved_by_the_offset(tmp_path, offset_mv):
    """One kit pmos as the input device: the offset as a threshold shift against its gate moved
    by the same offset, the other way of inserting it."""
    from porcell.sizing import kit_models, spice_init
    netlist = ".subckt bandgap D1A NA TAIL\nXMIA D1A NA TAIL TAIL sg13_hv_pmos w=5u l=8u ng=1 m=1\n.ends bandgap\n"

    def drain_current(control, gate_v):
        deck = "\n".join(["Threshold shift against gate", *kit_models("tt"), ".temp 27", netlist,
                          f"Vna na 0 {gate_v}", "Vtail tail 0 3.3", "Vd1a d1a 0 0",
                          "xdut d1a na tail bandgap", ".control", control, "op", "print i(vd1a)",
                          ".endc", ".end", ""])
        (tmp_path / ".spiceinit").write_text(spice_init())
        (tmp_path / "deck.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
        return float(re.search(r"^i\(vd1a\) = (\S+)", run.stdout, re.M).group(1))

    base = drain_current("", 2.3)
    shifted = drain_current(bench.offset_control(netlist, offset_mv), 2.3)
    moved = drain_current("", 2.3 + offset_mv / 1000)
    # A positive offset raises the gate, so less current flows into D1A
    assert base > 0
    assert (shifted - base) * offset_mv < 0
    assert shifted - base == pytest.approx(moved - base, rel=0.02)


def test_startup_offset_shifts_the_threshold_before_the_trim_search(tmp_path):
    netlist = variant(tmp_path, "XCORE enable VSS bandgap_core",
                      "XCORE enable VSS bandgap_core\nXMIA D1A NA TAIL TAIL sg13_hv_pmos w=5u l=8u")
    netlist.write_text(netlist.read_text() + ".subckt sg13_hv_pmos d g s b w=1u l=1u\n"
                       "Rstand d s 1G\n.ends sg13_hv_pmos\n")
    run = command(tmp_path, "startup_offset", netlist, offset_mv="6")
    # The stand-in holds no PSP instance, so ngspice cannot set its threshold, and the run stops
    # after its first session
    assert run.returncode == 1
    assert "ngspice failed" in run.stderr
    for deck in (tmp_path / "run").glob("*.sp"):
        control = deck.read_text().split(".control", 1)[1]
        analysis = re.search(r"^\s*(dc|tran|op|ac)\b", control, re.M)
        assert control.index("alter @n.xdut.xmia.nsg13_hv_pmos[delvto]") < analysis.start(), deck.name


# Cases from mutants of the bench that the cases above let live

def test_a_net_that_only_begins_with_na_is_not_a_piece_of_it():
    assert bench._is_piece("NA__a_5210_8420t2", "NA")
    assert bench._is_piece("na", "NA")
    assert not bench._is_piece("NAX", "NA")
    netlist = bandgap(INPUT_PAIR.replace("XMIA D1A NA", "XMIA D1A NAX"))
    with pytest.raises(bench.BenchError, match="no input device"):
        bench.with_offset(netlist, 6)


def test_a_device_of_a_subcircuit_nested_in_the_bandgap_is_not_its_own():
    nested = ".subckt inner D1A NA TAIL\nXMIN D1A NA TAIL TAIL sg13_hv_pmos w=5u l=8u\n.ends inner\n"
    netlist = bandgap(nested + INPUT_PAIR)
    assert [line.split()[1] for line in bench.offset_control(netlist, 6).splitlines()[1::2]] == [
        "@n.xdut.xmia.nsg13_hv_pmos[delvto]"]
    with pytest.raises(bench.BenchError, match="no input device"):
        bench.offset_control(bandgap(nested), 6)


def test_the_first_point_after_the_up_step_counts():
    times, vref = stepped(0, 0)
    # The step at a sample's time, so that the sample is the first after it
    at_step = 1000
    vref[at_step] = 1.2001 + 4e-3
    assert bench.step_excursions(times, vref, times[at_step], 40e-6, 1.2, 1.2001)["up_mv"] == pytest.approx(4.0)


@pytest.mark.parametrize("kick, larger", [("max", "up_mv"), ("min", "down_mv")], ids=["up larger", "down larger"])
def test_the_supply_step_reports_the_larger_excursion(tmp_path, kick, larger):
    # A one-way coupling of 0.3 pF kicks VREF by 3 mV on one edge only; what is left of the kick
    # after the 10 us hold, five time constants of the filter, adds to the other excursion
    netlist = variant(tmp_path, "Ccouple VDD VREF 1f",
                      f"Ccouple VDD VREF 1f\nBkick VSS VREF i = 0.3p * {kick}(ddt(v(VDD, VSS)), 0)")
    run = command(tmp_path, "supply_step", netlist)
    assert run.returncode == 0, run.stderr
    figures = figures_of(run)
    smaller = "down_mv" if larger == "up_mv" else "up_mv"
    assert figures[larger] == pytest.approx(2.9, abs=0.1)
    assert figures[smaller] == pytest.approx(0.1, abs=0.03)
    assert figures["excursion_mv"] == figures[larger]


def test_an_offset_on_side_b_moves_the_gates_on_nb():
    assert bench.with_offset(bandgap(INPUT_PAIR), 0, side="B") == bandgap(
        "XMIA D1A NA TAIL TAIL sg13_hv_pmos w=20u l=2u ng=4\n"
        "XMIB D1B NBOFFSET1 TAIL TAIL sg13_hv_pmos w=20u l=2u ng=4\n"
        "VOFFSETB1 NBOFFSET1 NB 0m\n")
