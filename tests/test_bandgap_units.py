import re

import numpy as np
import pytest

from blocks.bandgap import bench, circuit, hand
from support import ROOT, load_script

PAST = 1e-3


def sizes(**changed):
    return dict(hand.design_sizes(), **changed)


@pytest.fixture(scope="module")
def cards():
    return hand.kit_cards()


# Counts

def test_every_count_is_whole_and_even():
    assert circuit.uneven_counts(sizes()) == []


@pytest.mark.parametrize("name, value", [("r1_units", 7), ("r2_units", 27.0), ("rtop_units", 14.5),
                                         ("rbot_units", "94"), ("r2_units", 0)])
def test_an_odd_or_garbled_count_is_named(name, value):
    assert circuit.uneven_counts(sizes(**{name: value})) == [name]


def test_an_odd_trim_segment_is_named():
    segments = ((1, 3),) + circuit.TRIM_SEGMENTS[1:]
    assert circuit.uneven_counts(sizes(), segments) == ["trim bit 0"]


def test_a_missing_count_fails():
    broken = sizes()
    del broken["rtop_units"]
    with pytest.raises(ValueError):
        circuit.uneven_counts(broken)
    with pytest.raises(ValueError):
        hand.rounding(broken, hand.kit_cards()[1])


def test_the_netlist_draws_the_counts():
    if not hand.NETLIST.is_file():
        pytest.fail(f"{hand.NETLIST} is missing; make netlists builds it")
    netlist = hand.NETLIST.read_text()
    for string, name in (("R1", "r1_units"), ("R2A", "r2_units"), ("R2B", "r2_units"), ("RTOP", "rtop_units"),
                         ("RBOT", "rbot_units")):
        units = re.findall(rf"^X{string}_\d+ .* rppd w=1u l=12\.5u\b", netlist, re.M)
        assert len(units) == sizes()[name], string
    for bit, (series, parallel) in enumerate(circuit.TRIM_SEGMENTS):
        assert len(re.findall(rf"^XRT{bit}_\d+ .* rppd w=1u l=12\.5u\b", netlist, re.M)) == series * parallel, bit


# Rounded ratios against the sized lengths

def test_the_units_keep_each_figure_within_its_tolerance(cards):
    found = hand.rounding(sizes(), cards[1])
    assert abs(found["ratio"]) <= 0.15
    assert abs(found["gain"]) <= 1.5e-4
    assert abs(found["weight_codes"]) <= 2.0
    assert hand.rounding_misses(sizes(), cards[1]) == []


def sized_length(rppd, figure, length, target):
    """The sized length that puts one figure of the rounding on target, by bisection."""
    low, high = 0.1 * sizes()[length], 20 * sizes()[length]

    def value(trial):
        return hand.rounding(sizes(**{length: trial}), rppd)[figure]

    rising = value(high) > value(low)
    assert (value(low) - target) * (value(high) - target) < 0, f"{figure} does not reach {target} by {length}"
    for _ in range(100):
        middle = (low + high) / 2
        if (value(middle) < target) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# The fixed part RC0 moves only the sized PTAT weight, and RBOT only the sized G
@pytest.mark.parametrize("figure, length", [("ratio", "r2_l"), ("gain", "rbot_l"), ("weight_codes", "rc0_l")])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_a_figure_just_past_its_tolerance_is_missed(cards, figure, length, sign):
    rppd = cards[1]
    tolerance = hand.ROUNDING_TOLERANCES[figure]
    outside = sized_length(rppd, figure, length, sign * tolerance * (1 + PAST))
    inside = sized_length(rppd, figure, length, sign * tolerance * (1 - PAST))
    assert figure in hand.rounding_misses(sizes(**{length: outside}), rppd)
    assert figure not in hand.rounding_misses(sizes(**{length: inside}), rppd)


# Hand check of the rounded R2/R1 against the schematic

@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    return hand.simulate(tmp_path_factory.mktemp("units"), "tt_code16")


def test_hand_vref_of_the_rounded_ratio_against_the_schematic(cards, operating_point):
    hbt, rppd = cards
    step = hand.trim_step_v(sizes(), hbt, rppd)
    calculated = hand.core(sizes(), hbt, rppd)["vref"]
    assert calculated == pytest.approx(operating_point["v(vref)"], abs=step)


@pytest.mark.parametrize("units", [24, 28], ids=["two fewer", "two more"])
def test_the_next_even_count_of_r2_lies_more_than_a_step_off(cards, operating_point, units):
    hbt, rppd = cards
    step = hand.trim_step_v(sizes(), hbt, rppd)
    calculated = hand.core(sizes(r2_units=units), hbt, rppd)["vref"]
    assert abs(calculated - operating_point["v(vref)"]) > step


# Box TC with the trim's step taken out, from two sweeps at neighbouring codes

@pytest.fixture(scope="module")
def units():
    return load_script(ROOT / "blocks" / "bandgap" / "sizing" / "units.py")


def sweeps():
    temps = np.arange(0.0, 106.0)
    lower = 1.198 + 2e-7 * (temps - 52.5) ** 2 + 1e-5 * (temps - 27)
    return temps, lower, lower + 4e-3


def test_the_mix_puts_vref_on_the_target_at_27_c(units):
    temps, lower, upper = sweeps()
    at = float(np.interp(27, temps, lower))
    found = units.mixed_box_ppm(temps, lower, upper, at, at + 4e-3)
    fraction = (bench.TARGET_VREF_V - at) / 4e-3
    assert found == pytest.approx(bench.box_ppm(temps, lower + fraction * 4e-3))


@pytest.mark.parametrize("which", ["lower", "upper"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_a_sweep_just_past_the_search_fails(units, which, sign):
    temps, lower, upper = sweeps()
    at = {"lower": float(np.interp(27, temps, lower)), "upper": float(np.interp(27, temps, upper))}
    for scale, fails in ((1 + PAST, True), (1 - PAST, False)):
        searched = dict(at, **{which: at[which] + sign * scale * bench.REPEAT_TOLERANCE_V})
        if fails:
            with pytest.raises(bench.BenchError):
                units.mixed_box_ppm(temps, lower, upper, searched["lower"], searched["upper"])
        else:
            units.mixed_box_ppm(temps, lower, upper, searched["lower"], searched["upper"])


@pytest.mark.parametrize("broken", ["nan", "short", "codes swapped"])
def test_broken_sweeps_fail(units, broken):
    temps, lower, upper = sweeps()
    at = float(np.interp(27, temps, lower))
    low_v, high_v = at, at + 4e-3
    if broken == "nan":
        lower = lower.copy()
        lower[27] = np.nan
    elif broken == "short":
        upper = upper[:-1]
    else:
        low_v, high_v = high_v, low_v
    with pytest.raises(bench.BenchError):
        units.mixed_box_ppm(temps, lower, upper, low_v, high_v)
