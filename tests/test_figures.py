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
