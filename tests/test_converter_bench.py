import math
import re

import numpy as np
import pytest

from blocks.converter import bench, circuit, make_sch
from support import ROOT

NAN = float("nan")
VDD = 3.3


# Code voltage

@pytest.mark.parametrize("code, volts", [(0, 0.0), (16, 0.01875), (512, 0.6), (1008, 1.18125), (1024, 1.2)])
def test_code_voltage_is_the_code_share_of_1_2_v(code, volts):
    assert bench.code_voltage(code) == pytest.approx(volts, abs=1e-12)


# End-point nonlinearity

@pytest.mark.parametrize("bump", [0.25, -0.25], ids=["up", "down"])
def test_nonlinearity_of_a_bump_inside_the_sweep(bump):
    codes = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    currents = codes.copy()
    currents[2] += bump
    assert bench.endpoint_nonlinearity(codes, currents) == pytest.approx(0.25)


@pytest.mark.parametrize("currents", [[-0.5, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 2.0, 3.0, 4.5]],
                         ids=["first", "last"])
def test_nonlinearity_of_a_bump_at_either_end(currents):
    # The bump moves the line: a rise of 1.125 per code, 0.375 off at the far neighbour
    assert bench.endpoint_nonlinearity([0.0, 1.0, 2.0, 3.0, 4.0], currents) == pytest.approx(1 / 3)


@pytest.mark.parametrize("bumps", [[0.0, 0.3, 0.0, -0.1, 0.0], [0.0, -0.1, 0.0, 0.3, 0.0],
                                   [0.0, -0.3, 0.0, 0.1, 0.0], [0.0, 0.1, 0.0, -0.3, 0.0]],
                         ids=["large up first", "large up last", "large down first", "large down last"])
def test_nonlinearity_takes_the_larger_of_two_bumps(bumps):
    codes = np.array([16.0, 24.0, 32.0, 40.0, 48.0])
    # 2 nA per code
    currents = 2e-9 * (codes + np.array(bumps))
    assert bench.endpoint_nonlinearity(codes, currents) == pytest.approx(0.3)


def test_nonlinearity_in_amps_against_codes():
    codes = np.array([16.0, 512.0, 1008.0])
    currents = 1e-6 * np.array([1.0, 51.6, 100.2])
    # 0.1 uA per code; the middle point lies 1 uA, ten codes, above the line
    assert bench.endpoint_nonlinearity(codes, currents) == pytest.approx(10.0)


def test_a_current_that_rises_a_little_passes():
    assert bench.endpoint_nonlinearity([0.0, 1.0, 2.0], [0.0, 0.5e-12, 1e-12]) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("currents", [[1.0, 1.0, 1.0], [2.0, 1.0, 0.0], [1.0, 5.0, 1.0]],
                         ids=["flat", "falling", "ends equal"])
def test_a_current_that_does_not_rise_fails(currents):
    with pytest.raises(bench.BenchError, match="does not rise"):
        bench.endpoint_nonlinearity([0.0, 1.0, 2.0], currents)


def test_three_points_are_enough_and_two_are_not():
    assert bench.endpoint_nonlinearity([0.0, 1.0, 2.0], [0.0, 1.0, 2.0]) == pytest.approx(0.0)
    with pytest.raises(bench.BenchError, match="fewer than three"):
        bench.endpoint_nonlinearity([0.0, 2.0], [0.0, 2.0])


BROKEN_SERIES = [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([[0.0, 1.0, 2.0]], [[0.0, 1.0, 2.0]]),
    ([0.0, NAN, 2.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, NAN, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, float("inf"), 2.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
]
BROKEN_IDS = ["empty", "lengths", "two rows", "nan sweep", "nan value", "infinite", "unsorted", "repeated"]


@pytest.mark.parametrize("codes, currents", BROKEN_SERIES, ids=BROKEN_IDS)
def test_nonlinearity_rejects_broken_input(codes, currents):
    with pytest.raises(bench.BenchError):
        bench.endpoint_nonlinearity(codes, currents)


# Clocks with the reference in

def test_code_1008_takes_the_reference_about_one_clock_in_four():
    # 1008 / 4096 of a step leaves in each clock; from 1.8 after clock 2 the level first ends
    # a clock below zero in clock 7
    assert bench.reference_clocks(1008) == [2, 8, 12]
    # Over 63 clocks the steps balance 15.5 steps less the start at 0.8, to within the final
    # level, which lies between -0.25 and 1.06
    assert len(bench.reference_clocks(1008, clocks=64)) == 15


def test_code_16_has_the_forced_step_alone():
    assert bench.reference_clocks(16) == [2]


def test_the_last_clock_has_no_reference():
    # An ideal loop at code 1008 would take clock 8; it is the last of 9 clocks but not of 10
    assert bench.reference_clocks(1008, clocks=9) == [2]
    assert bench.reference_clocks(1008, clocks=10) == [2, 8]


def test_the_forced_clock_moves_with_first():
    # Nothing before clock 5, though the level is below zero from clock 4 on
    assert bench.reference_clocks(1008, first=5) == [5, 8, 12]


def test_every_code_has_clock_2_and_no_two_adjacent_clocks():
    for code in range(1, bench.CODES):
        chosen = bench.reference_clocks(code)
        assert chosen[0] == 2, code
        assert all(two - one > 1 for one, two in zip(chosen, chosen[1:])), code
        assert chosen[-1] < bench.STEP_CLOCKS - 1, code


def test_higher_codes_take_the_reference_more_often():
    assert len(bench.reference_clocks(256, clocks=64)) < len(bench.reference_clocks(768, clocks=64))


@pytest.mark.parametrize("code", [1, 1023])
def test_codes_just_inside_the_range_pass(code):
    assert 2 in bench.reference_clocks(code)


@pytest.mark.parametrize("code", [0, 1024, -16, NAN])
def test_codes_outside_the_range_fail(code):
    with pytest.raises(bench.BenchError, match="outside"):
        bench.reference_clocks(code)


# Steering gate pattern

def test_pattern_holds_each_chosen_clock_after_the_reset():
    # Clock 2 after two reset clocks starts at 200 ns; the pattern ends a clock after clock 15
    assert bench._pattern([2], "3.3", 16) == "0 0 200n 0 201n 3.3 250n 3.3 251n 0 950n 0"


def test_pattern_of_the_last_clock_falls_before_its_end():
    assert bench._pattern([2, 15], "3.3", 16) == ("0 0 200n 0 201n 3.3 250n 3.3 251n 0 "
                                                  "850n 0 851n 3.3 900n 3.3 901n 0 950n 0")


def test_pattern_without_a_reference_stays_low():
    assert bench._pattern([], "3.3", 16) == "0 0 950n 0"


def test_pattern_and_inverse_carry_a_parameter():
    pattern = bench._pattern([2], "{vdd}", 16)
    assert pattern == "0 0 200n 0 201n {vdd} 250n {vdd} 251n 0 950n 0"
    assert bench._inverse(pattern, "{vdd}") == "0 {vdd} 200n {vdd} 201n 0 250n 0 251n {vdd} 950n {vdd}"


def test_inverse_swaps_the_levels_at_the_same_times():
    pattern = "0 0 200n 0 201n 3.3 250n 3.3 251n 0 950n 0"
    assert bench._inverse(pattern, "3.3") == "0 3.3 200n 3.3 201n 0 250n 0 251n 3.3 950n 3.3"


def test_inverse_of_a_high_start():
    assert bench._inverse("0 3 100n 3 101n 0", "3") == "0 0 100n 0 101n 3"


# Count nonlinearity from the step charge

def test_equal_steps_give_no_nonlinearity():
    assert bench.charge_inl([16, 256, 512, 768, 1008], [1e-12] * 5) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("step, error", [(2.0, 1.2), (0.5, 1.8)], ids=["larger", "smaller"])
def test_one_step_off_in_the_middle(step, error):
    # Larger: mean 1.2, counts 0 1.2 1.2 3.6 4.8 against a line of 1.2 per code
    # Smaller: mean 0.9, counts 0 0.9 3.6 2.7 3.6 against a line of 0.9 per code
    steps = [1.0, 1.0, step, 1.0, 1.0]
    assert bench.charge_inl([0, 1, 2, 3, 4], steps) == pytest.approx(error)


@pytest.mark.parametrize("steps, error", [([1.0, 2.0, 1.0, 0.5, 1.0], 3.3), ([1.0, 0.5, 1.0, 2.0, 1.0], 1.65)],
                         ids=["small step last", "small step first"])
def test_charge_nonlinearity_takes_the_worst_count(steps, error):
    # Mean 1.1: counts 0 0.55 2.2 6.6 4.4 or 0 2.2 2.2 1.65 4.4 against a line of 1.1 per code
    assert bench.charge_inl([0, 1, 2, 3, 4], steps) == pytest.approx(error)


@pytest.mark.parametrize("steps, error", [([2.0, 1.0, 1.0], 1 / 3), ([1.0, 1.0, 2.0], 1.0)],
                         ids=["first", "last"])
def test_a_step_off_at_either_end_moves_the_line(steps, error):
    # First: mean 4/3, counts 2/3 8/3 4, the line 7/3 at code 2
    # Last: mean 4/3, counts 4/3 8/3 2, the line 5/3 at code 2
    assert bench.charge_inl([1, 2, 3], steps) == pytest.approx(error)


def test_a_small_positive_step_passes_and_zero_fails():
    assert bench.charge_inl([1, 2, 3], [1e-18, 1e-18, 1e-18]) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.charge_inl([1, 2, 3], [1e-12, 0.0, 1e-12])
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.charge_inl([1, 2, 3], [1e-12, 1e-12, -1e-12])


@pytest.mark.parametrize("codes, steps", BROKEN_SERIES, ids=BROKEN_IDS)
def test_charge_nonlinearity_rejects_broken_input(codes, steps):
    with pytest.raises(bench.BenchError):
        bench.charge_inl(codes, steps)


# Amplifier swing

# Slopes of 10, 200, 300, 150 and 10: the gain region lies well above the middle of the range
ASYMMETRIC = np.array([0.0, 10.0, 210.0, 510.0, 660.0, 670.0])


def test_swing_of_a_non_inverting_amplifier():
    assert bench.swing(np.arange(6.0), ASYMMETRIC) == (110.0, 585.0)


def test_swing_of_an_inverting_amplifier():
    assert bench.swing(np.arange(6.0), -ASYMMETRIC) == (-585.0, -110.0)


def test_swing_with_the_gain_region_low():
    assert bench.swing(np.arange(6.0), 670.0 - ASYMMETRIC[::-1]) == (85.0, 560.0)


def test_swing_in_volts_against_microvolts():
    inputs = np.array([-10e-6, 0.0, 10e-6, 20e-6])
    outputs = np.array([1.0, 1.0005, 1.0025, 1.0026])
    # Gains of 50, 200 and 10
    assert bench.swing(inputs, outputs) == pytest.approx((1.0015, 1.0015))


def test_a_gain_of_exactly_the_limit_counts():
    assert bench.swing([0.0, 1.0, 2.0], [0.0, 100.0, 101.0]) == (50.0, 50.0)


def test_a_gain_just_under_the_limit_fails():
    with pytest.raises(bench.BenchError, match="never reaches"):
        bench.swing([0.0, 1.0, 2.0], [0.0, 99.9, 199.8])


def test_swing_takes_the_gain_asked_for():
    assert bench.swing([0.0, 1.0, 2.0], [0.0, 99.9, 199.8], gain=99.8) == pytest.approx((49.95, 149.85))


@pytest.mark.parametrize("inputs, outputs", BROKEN_SERIES, ids=BROKEN_IDS)
def test_swing_rejects_broken_input(inputs, outputs):
    with pytest.raises(bench.BenchError):
        bench.swing(inputs, outputs)


# Crossings

def test_crossing_interpolates_in_either_sense():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.0, 2.0, 2.0, 0.0]
    assert bench.crossing(times, values, 0.5, 0.0, rising=True) == pytest.approx(1.25)
    assert bench.crossing(times, values, 0.5, 0.0, rising=False) == pytest.approx(3.75)


def test_crossing_takes_the_first_after_the_start():
    times = np.arange(9.0)
    values = [0.0, 1.0, 0.0, 1.0, 0.0, 1.0, 0.0, 1.0, 0.0]
    assert bench.crossing(times, values, 0.5, 0.0, rising=True) == pytest.approx(0.5)
    assert bench.crossing(times, values, 0.5, 1.0, rising=True) == pytest.approx(2.5)
    assert bench.crossing(times, values, 0.5, 4.2, rising=True) == pytest.approx(4.5)
    assert bench.crossing(times, values, 0.5, 4.2, rising=False) == pytest.approx(5.5)


def test_crossing_reaching_the_level_counts_and_leaving_it_does_not():
    times = [0.0, 1.0, 2.0]
    assert bench.crossing(times, [0.0, 1.0, 1.0], 1.0, 0.0, rising=True) == pytest.approx(1.0)
    with pytest.raises(bench.BenchError, match="no rising crossing"):
        bench.crossing(times, [1.0, 2.0, 2.0], 1.0, 0.0, rising=True)


def test_no_crossing_after_the_start_fails():
    with pytest.raises(bench.BenchError, match="no falling crossing"):
        bench.crossing([0.0, 1.0, 2.0, 3.0], [1.0, 0.0, 0.0, 0.0], 0.5, 1.0, rising=False)


def test_a_crossing_just_before_the_start_is_not_taken():
    with pytest.raises(bench.BenchError):
        bench.crossing([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.0, 1.0], 0.5, 1.6, rising=True)




@pytest.mark.parametrize("times, values", [
    ([], []),
    pytest.param([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0]),
    pytest.param([0.0, 1.0, 2.0], [0.0, 1.0, 1.0, 1.0]),
    pytest.param([0.0, NAN, 2.0, 3.0], [0.0, 1.0, 1.0, 1.0]),
    pytest.param([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, NAN, 1.0, 0.0, 1.0]),
    pytest.param([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 1.0, 1.0]),
], ids=["empty", "short values", "short times", "nan time", "nan value", "time runs back"])
def test_crossing_rejects_broken_input(times, values):
    with pytest.raises(bench.BenchError):
        bench.crossing(times, values, 0.5, 0.0, rising=True)


# Comparator decision times

def clock_wave(times_ns):
    """The bench's clock: rising at 0 ns, high from 1 to 25 ns, low from 26 ns, 50 ns period."""
    phase = np.mod(times_ns, 50.0)
    return VDD * np.interp(phase, [0.0, 1.0, 25.0, 26.0, 50.0], [0.0, 1.0, 1.0, 0.0, 0.0])


def decision_wave(times_ns, ramps, start=0.0):
    """A decision that ramps linearly to a rail in each (start, end, high) ramp."""
    points, levels, level = [0.0], [start], start
    for begin, end, high in ramps:
        target = VDD if high else 0.0
        points += [begin, end]
        levels += [level, target]
        level = target
    return np.interp(times_ns, points, levels)


def comparator_run(ramps, stop_ns=200.0, start=0.0):
    times_ns = np.linspace(0.0, stop_ns, int(round(stop_ns * 10)) + 1)
    return times_ns * 1e-9, clock_wave(times_ns), decision_wave(times_ns, ramps, start)


def test_decision_times_after_each_falling_edge():
    # Falling edges cross half the supply at 25.5 and 75.5 ns; 90% of a ramp from 26 to 36 ns
    # is at 35 ns, 10% of one from 76 to 80 ns at 79.6 ns
    times, clock, decision = comparator_run([(26.0, 36.0, True), (76.0, 80.0, False)])
    found = bench.decision_times(times, clock, decision, VDD, overdrives_mv=(1, -1))
    assert found == pytest.approx([9.5, 4.1], abs=1e-6)


def test_decision_times_with_the_slow_decision_last():
    times, clock, decision = comparator_run([(26.0, 30.0, True), (76.0, 86.0, False)])
    found = bench.decision_times(times, clock, decision, VDD, overdrives_mv=(1, -1))
    assert found == pytest.approx([4.1, 9.5], abs=1e-6)


def test_decision_times_start_after_the_preset_clock():
    # The bench's first clock sets the latch low; timing starts at the falling edge at 75.5 ns
    times, clock, decision = comparator_run([(26.0, 30.0, False), (76.0, 80.0, True)], start=VDD)
    found = bench.decision_times(times, clock, decision, VDD, overdrives_mv=(1,), after=50e-9)
    assert found == pytest.approx([4.1], abs=1e-6)


def test_a_decision_settling_just_before_the_next_rising_edge_passes():
    # 90% of a ramp from 26 to 53.2 ns is at 50.48 ns; the next rising edge crosses at 50.5 ns
    times, clock, decision = comparator_run([(26.0, 53.2, True)])
    found = bench.decision_times(times, clock, decision, VDD, overdrives_mv=(1,))
    assert found == pytest.approx([24.98], abs=1e-6)


def test_a_decision_settling_just_after_the_next_rising_edge_fails():
    # 90% of a ramp from 26 to 53.3 ns is at 50.57 ns
    times, clock, decision = comparator_run([(26.0, 53.3, True)])
    with pytest.raises(bench.BenchError, match="settled after the next rising edge"):
        bench.decision_times(times, clock, decision, VDD, overdrives_mv=(1,))


def test_a_decision_settling_in_the_next_clock_fails():
    times, clock, decision = comparator_run([(80.0, 84.0, True)])
    with pytest.raises(bench.BenchError, match="settled after the next rising edge"):
        bench.decision_times(times, clock, decision, VDD, overdrives_mv=(1,))


def test_a_positive_overdrive_must_set_the_decision_high():
    times, clock, decision = comparator_run([(26.0, 30.0, True)])
    assert bench.decision_times(times, clock, decision, VDD, overdrives_mv=(1,)) == pytest.approx([4.1])
    with pytest.raises(bench.BenchError, match="no falling crossing"):
        bench.decision_times(times, clock, decision, VDD, overdrives_mv=(-1,))


def test_a_decision_of_the_wrong_sense_fails():
    # The second decision falls for a positive overdrive and never rises again
    times, clock, decision = comparator_run([(26.0, 30.0, True), (76.0, 80.0, False)])
    with pytest.raises(bench.BenchError):
        bench.decision_times(times, clock, decision, VDD, overdrives_mv=(1, 1))


def test_a_decision_short_of_90_percent_fails():
    times, clock, decision = comparator_run([(26.0, 30.0, True)])
    with pytest.raises(bench.BenchError, match="no rising crossing"):
        bench.decision_times(times, clock, 0.89 * decision, VDD, overdrives_mv=(1,))




@pytest.mark.parametrize("change", [
    "empty",
    pytest.param("short decision"),
    pytest.param("nan time"),
    "nan supply",
])
def test_decision_times_reject_broken_input(change):
    times, clock, decision = comparator_run([(26.0, 30.0, True)])
    vdd = VDD
    if change == "empty":
        times, clock, decision = [], [], []
    elif change == "short decision":
        decision = decision[:400]
    elif change == "nan time":
        times[5] = NAN
    else:
        vdd = NAN
    with pytest.raises(bench.BenchError):
        bench.decision_times(times, clock, decision, vdd, overdrives_mv=(1,))


# Latch time constant

def test_time_constant_from_1_and_10_mv():
    assert bench.latch_time_constant_ns(10.0, 5.0, 1, 10) == pytest.approx(5 / math.log(10))


def test_time_constant_from_overdrives_just_apart():
    assert bench.latch_time_constant_ns(10.0, 9.999, 1, 1.001) == pytest.approx(0.001 / math.log(1.001))


@pytest.mark.parametrize("small_mv, large_mv", [(1, 1), (10, 1), (0, 10), (-1, 10), (NAN, 10), (1, NAN)],
                         ids=["equal", "order", "zero", "negative", "nan small", "nan large"])
def test_time_constant_needs_a_smaller_positive_first_overdrive(small_mv, large_mv):
    with pytest.raises(bench.BenchError):
        bench.latch_time_constant_ns(10.0, 5.0, small_mv, large_mv)


def test_time_constant_rejects_a_nan_decision_time():
    with pytest.raises(bench.BenchError):
        bench.latch_time_constant_ns(NAN, 5.0, 1, 10)


def test_a_slower_decision_at_the_larger_overdrive_fails():
    with pytest.raises(bench.BenchError):
        bench.latch_time_constant_ns(5.0, 10.0, 1, 10)


# Schematic netlist against the circuit table

def device_lines(text, cell):
    """The normalised device lines of one .subckt: case folded, parameters sorted."""
    text = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^\.subckt {cell}\b.*?$(.*?)^\.ends\b", text, re.M | re.S | re.I)
    assert body, f"no .subckt {cell}"
    found = set()
    for line in body.group(1).splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        nets = [word for word in words if "=" not in word]
        parameters = sorted(word for word in words if "=" in word)
        found.add(" ".join(nets + parameters))
    return found


@pytest.mark.parametrize("cell", circuit.CELLS)
def test_netlist_of_the_schematic_equals_the_circuit(cell):
    # Sign-off simulates xschem's netlist; the benches and the sizing study assume circuit.spice()
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: netlist the schematic with xschem"
    expected = device_lines(circuit.spice(make_sch.sizes(), cells=(cell,)), cell)
    drawn = device_lines(path.read_text(), cell)
    assert expected
    assert drawn == expected
