import math

import numpy as np
import pytest

from support import ROOT, load_script

study = load_script(ROOT / "blocks" / "bandgap" / "studies" / "supply_peak.py")
METAL1, METAL2, TOPMETAL1 = study.METALS[0], study.METALS[1], study.METALS[-1]


def table(times, currents, names=("time", "supply_a")):
    rows = [" ".join(names)] + [f"{time:.9e} {current:.9e}" for time, current in zip(times, currents)]
    return "\n".join(rows) + "\n"


def pulse(peak_a, at_s, times):
    return 20e-6 + peak_a * np.exp(-(((times - at_s) / 50e-9) ** 2))


TIMES = np.linspace(0, 5e-6, 2001)


def test_peak_time_and_average_of_a_pulse():
    figures = study.supply_figures(table(TIMES, pulse(100e-6, 1e-6, TIMES)), 5e-6)
    assert figures["peak_a"] == pytest.approx(120e-6, rel=1e-6)
    assert figures["peak_s"] == pytest.approx(1e-6)
    assert figures["drawn_a"] == figures["peak_a"]
    # 20 uA throughout and the Gaussian's area, 100 uA * 50 ns * sqrt(pi), over 5 us
    assert figures["average_a"] == pytest.approx(20e-6 + 100e-6 * 50e-9 * math.sqrt(math.pi) / 5e-6, rel=1e-4)


def test_a_current_back_into_the_supply_is_the_peak_where_it_is_larger():
    currents = pulse(60e-6, 2e-6, TIMES)
    currents[0] = -90e-6
    figures = study.supply_figures(table(TIMES, currents), 5e-6)
    assert (figures["peak_a"], figures["peak_s"]) == (pytest.approx(-90e-6), 0.0)
    assert figures["drawn_a"] == pytest.approx(80e-6, rel=1e-6)
    assert figures["drawn_s"] == pytest.approx(2e-6)


@pytest.mark.parametrize("first, second", [(100e-6, 70e-6), (70e-6, 100e-6)])
def test_the_larger_of_two_peaks_wins_in_either_order(first, second):
    currents = pulse(first, 1e-6, TIMES) + pulse(second, 3e-6, TIMES) - 20e-6
    figures = study.supply_figures(table(TIMES, currents), 5e-6)
    assert figures["peak_s"] == pytest.approx(1e-6 if first > second else 3e-6)
    assert figures["peak_a"] == pytest.approx(max(first, second) + 20e-6, rel=1e-6)


def test_the_largest_of_two_tables_in_either_order():
    small = study.supply_figures(table(TIMES, pulse(70e-6, 1e-6, TIMES)), 5e-6)
    large = study.supply_figures(table(TIMES, pulse(100e-6, 3e-6, TIMES)), 5e-6)
    assert study.largest([small, large]) is large
    assert study.largest([large, small]) is large


def test_the_transient_must_reach_its_stop():
    text = table(TIMES, pulse(100e-6, 1e-6, TIMES))
    # wrdata rounds the last time a hair below the stop
    assert study.supply_figures(text, 5e-6 * (1 + 0.9e-6))["peak_a"] == pytest.approx(120e-6, rel=1e-6)
    with pytest.raises(study.bench.BenchError, match="stopped"):
        study.supply_figures(text, 5e-6 * (1 + 1.1e-6))


@pytest.mark.parametrize("text", [
    "",
    "time supply_a\n",
    table(TIMES, pulse(100e-6, 1e-6, TIMES), names=("time", "inverter_a")),
    "time supply_a\n0 1e-6\n1e-6 nine\n",
    "time supply_a\n0 1e-6\n1e-6 nan\n",
    "time supply_a\n0 1e-6\n1e-6\n",
    "time supply_a\n0 1e-6\n0 2e-6\n",
], ids=["empty", "header alone", "missing column", "not a number", "nan", "short row", "time stands still"])
def test_garbled_tables_raise(text):
    with pytest.raises(study.bench.BenchError):
        study.supply_figures(text, 1e-6)


@pytest.mark.parametrize("rows", [[], [{"peak_a": float("nan")}], [{"peak_a": "0.1"}]],
                         ids=["none", "nan", "text"])
def test_largest_rejects_empty_or_broken_rows(rows):
    with pytest.raises(ValueError):
        study.largest(rows)


def test_metal1_just_past_its_narrow_line_limit():
    # Lines up to 0.36 um carry 0.36 mA whole; past that the density limit of 1 mA/um holds
    assert study.electromigration_width_um(METAL1, 0.36e-3) == METAL1.min_width_um
    assert study.electromigration_width_um(METAL1, 0.361e-3) == pytest.approx(0.361)


def test_metal2_just_past_its_narrow_line_limit():
    assert study.electromigration_width_um(METAL2, 0.6e-3) == METAL2.min_width_um
    assert study.electromigration_width_um(METAL2, 0.601e-3) == pytest.approx(0.3005)


def test_topmetal1_has_no_narrow_line_limit():
    assert study.electromigration_width_um(TOPMETAL1, 24.6e-3) == pytest.approx(TOPMETAL1.min_width_um)
    assert study.electromigration_width_um(TOPMETAL1, 24.7e-3) == pytest.approx(24.7 / 15)


def test_the_ir_drop_decides_a_small_peak_on_metal1():
    widths = study.rail_widths(METAL1, 20e-6, -0.1e-3, 26.85)
    # 0.1 mA through 135 mOhm/sq over 300 um, 10 mV
    assert widths["peak IR drop"] == pytest.approx(0.1e-3 * 0.135 * 300 / 0.01)
    assert study.deciding(widths) == ("peak IR drop", pytest.approx(0.405))


def test_the_dc_limit_decides_a_large_dc_current():
    widths = study.rail_widths(METAL2, 5e-3, 5e-3, 26.85, length_um=10)
    assert study.deciding(widths) == ("DC electromigration", pytest.approx(2.5))


def test_the_sheet_resistance_rises_with_temperature():
    hot = study.rail_widths(METAL1, 0.0, 0.1e-3, 105)["peak IR drop"]
    cold = study.rail_widths(METAL1, 0.0, 0.1e-3, 26.85)["peak IR drop"]
    assert hot / cold == pytest.approx(1 + 3400e-6 * (105 - 26.85))


@pytest.mark.parametrize("arguments", [
    {"dc_a": float("nan"), "peak_a": 0.1e-3, "temp_c": 27},
    {"dc_a": 20e-6, "peak_a": float("inf"), "temp_c": 27},
    {"dc_a": 20e-6, "peak_a": 0.1e-3, "temp_c": float("nan")},
    {"dc_a": 20e-6, "peak_a": 0.1e-3, "temp_c": 27, "length_um": 0},
    {"dc_a": 20e-6, "peak_a": 0.1e-3, "temp_c": 27, "drop_v": -0.01},
], ids=["dc nan", "peak infinite", "temperature nan", "no length", "negative drop"])
def test_rail_widths_reject_broken_input(arguments):
    with pytest.raises(ValueError):
        study.rail_widths(METAL1, **arguments)
