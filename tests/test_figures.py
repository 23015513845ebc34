import pytest

from porcell.figures import FigureError, read, worst_signed


def test_worst_signed_both_orders():
    assert worst_signed([0.2, -0.3]) == -0.3
    assert worst_signed([-0.3, 0.2]) == -0.3
    assert worst_signed([0.4, -0.1]) == 0.4
    assert worst_signed([-0.1, 0.4]) == 0.4


def test_worst_of_nothing_fails():
    with pytest.raises(FigureError):
        worst_signed([])


def test_read_takes_last_value():
    text = "a = 1\nnoise\nb = -2.5e-3\na = 3\n"
    assert read(text, ["a", "b"]) == {"a": 3.0, "b": -2.5e-3}


def test_missing_figure_fails():
    with pytest.raises(FigureError, match="no value printed for b"):
        read("a = 1\n", ["a", "b"])


@pytest.mark.parametrize("value", ["1.2.3", "nan", "inf"])
def test_garbled_figure_fails(value):
    with pytest.raises(FigureError):
        read(f"a = {value}\n", ["a"])


@pytest.mark.parametrize("text", ["a = 1\na = \n", "a = 1\na = 2 3\n", "a = \na = 1\n"],
                         ids=["empty after a value", "two words after a value", "empty before a value"])
def test_a_wanted_figure_printed_without_one_value_fails(text):
    with pytest.raises(FigureError, match="without a single value"):
        read(text, ["a"])


def test_lines_of_other_names_without_a_value_are_ignored():
    assert read("b = \na = 1\n", ["a"]) == {"a": 1.0}
