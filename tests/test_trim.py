import pytest

from blocks.bandgap import bench
from porcell import trim


def steps(first=1.0, step=0.01):
    return [first + step * code for code in range(trim.CODES)]


def sweep_text(values, codes=None):
    codes = range(len(values)) if codes is None else codes
    rows = [f" {code:.12e}  {value:.12e} " for code, value in zip(codes, values)]
    return "\n".join([" v-sweep             v(vref)            "] + rows) + "\n"


def test_nearest_code_below_the_midpoint_of_two_codes():
    # Between codes 9 (1.09 V) and 10 (1.10 V), 2.5 mV from code 9
    assert trim.nearest_code(steps(), 1.0925) == 9


def test_nearest_code_above_the_midpoint_of_two_codes():
    assert trim.nearest_code(steps(), 1.0975) == 10


def test_nearest_code_with_vref_falling_with_code():
    falling = list(reversed(steps()))
    assert trim.nearest_code(falling, 1.0925) == 22
    assert trim.nearest_code(falling, 1.0975) == 21


def test_nearest_code_with_steps_out_of_order():
    values = steps()
    values[25] = 1.0501
    assert trim.nearest_code(values, 1.0504) == 25
    assert trim.nearest_code(values, 1.0496) == 5


def test_nearest_code_at_the_ends():
    assert trim.nearest_code(steps(), 0.5) == 0
    assert trim.nearest_code(steps(), 2.0) == 31


def test_a_tie_goes_to_the_code_nearer_the_centre():
    # Quarters are exact in binary, so the two errors are equal
    quarters = [0.25 * code for code in range(trim.CODES)]
    assert trim.nearest_code(quarters, 0.25 * 9.5) == 10
    assert trim.nearest_code(quarters, 0.25 * 20.5) == 20


def test_a_tie_equally_near_the_centre_goes_to_the_lower_code():
    values = [5.0] * trim.CODES
    values[15] = 0.75
    values[17] = 1.25
    assert trim.nearest_code(values, 1.0) == 15
    values[15], values[17] = 1.25, 0.75
    assert trim.nearest_code(values, 1.0) == 15


def test_the_bandgap_aims_at_its_typical_zero_tc_output():
    values = [1.2 + 0.0011 * (code - 18) for code in range(trim.CODES)]
    assert trim.nearest_code(values, bench.TARGET_VREF_V) == 18


@pytest.mark.parametrize("code, expected", [(0, 0), (1, 1), (15, 15), (16, 15), (30, 1), (31, 0)])
def test_margin(code, expected):
    assert trim.margin(code) == expected


@pytest.mark.parametrize("code", [-1, 32])
def test_margin_outside_the_range_raises(code):
    with pytest.raises(trim.TrimError):
        trim.margin(code)


@pytest.mark.parametrize("values", [steps()[:31], steps() + [1.5], steps()[:-1] + [float("nan")]])
def test_nearest_code_needs_32_finite_values(values):
    with pytest.raises(trim.TrimError):
        trim.nearest_code(values, 1.2)


def test_read_sweep():
    values = steps(1.18, 0.0011)
    assert trim.read_sweep(sweep_text(values)) == pytest.approx(values, abs=1e-12)


@pytest.mark.parametrize("text", [
    "",
    sweep_text(steps())[: sweep_text(steps()).rindex(" 3.1") + 20],
    sweep_text(steps()[:31]),
    sweep_text(steps()).replace("1.090000000000e+00", "1.09000000!000e+00"),
    sweep_text(steps()).replace("1.090000000000e+00", "nan"),
    sweep_text(steps()).replace("1.090000000000e+00", "1.090000000000e+00  0"),
    sweep_text(steps(), codes=[0] + list(range(2, 33))),
    sweep_text(steps()).replace(" v-sweep             v(vref)", " v-sweep  v(vref)  v(xdut.na)"),
], ids=["empty", "cut short", "31 codes", "garbled", "nan", "extra column", "codes out of step", "header"])
def test_read_sweep_rejects_broken_output(text):
    with pytest.raises(trim.TrimError):
        trim.read_sweep(text)


def window_of(first, last, step=0.004):
    return {code: 1.2 + step * (code - 18) for code in range(first, last + 1)}


def test_searched_code_inside_its_window():
    assert trim.searched_code(window_of(16, 20), 1.2) == 18
    # 1.6 mV above code 18 and 2.4 mV below code 19: 18; just past the midpoint: 19
    assert trim.searched_code(window_of(16, 20), 1.2016) == 18
    assert trim.searched_code(window_of(16, 20), 1.2021) == 19


def test_searched_code_with_vref_falling_with_code():
    assert trim.searched_code(window_of(16, 20, step=-0.004), 1.2021) == 17


def test_searched_code_at_the_ends_of_the_range():
    assert trim.searched_code(window_of(0, 4), 0.5) == 0
    assert trim.searched_code(window_of(27, 31), 2.0) == 31


@pytest.mark.parametrize("values, target, message", [
    (window_of(16, 20), 1.2081, "did not evaluate code 21"),
    (window_of(16, 20), 1.1919, "did not evaluate code 15"),
    ({**window_of(16, 17), **window_of(19, 20)}, 1.2, "gap"),
    ({**window_of(16, 20), 18: 1.21}, 1.2, "one way"),
    ({}, 1.2, "no code"),
    ({**window_of(16, 20), 18: float("nan")}, 1.2, "is nan"),
    ({16: 1.2, 32: 1.3}, 1.2, "outside 0 to 31"),
], ids=["nearest at the top of its window", "nearest at the bottom", "gap", "turns back", "empty", "nan",
        "past the range"])
def test_searched_code_refuses_a_search_it_cannot_trust(values, target, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.searched_code(values, target)


def test_searched_code_breaks_a_tie_as_nearest_code_does():
    quarters = {code: 0.25 * code for code in range(8, 13)}
    assert trim.searched_code(quarters, 0.25 * 9.5) == 10
    quarters = {code: 0.25 * code for code in range(19, 24)}
    assert trim.searched_code(quarters, 0.25 * 20.5) == 20
