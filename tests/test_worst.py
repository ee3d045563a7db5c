# ============================================================================
# test_worst.py  worst figure over corners
# ============================================================================
import pytest

from tsense import worst


def test_both_orders_two_sided():
    assert worst.worst({"tt": 0.5, "ss": -3.2, "ff": 2.9}, -5, 5) == ("ss", -3.2)
    assert worst.worst({"ff": 2.9, "ss": -3.2, "tt": 0.5}, -5, 5) == ("ss", -3.2)


def test_both_orders_one_sided():
    assert worst.worst({"tt": 61.0, "ss": 58.0}, low=60) == ("ss", 58.0)
    assert worst.worst({"ss": 58.0, "tt": 61.0}, low=60) == ("ss", 58.0)
    assert worst.worst({"tt": 0.3, "ff": 0.9}, high=0.8) == ("ff", 0.9)
    assert worst.worst({"ff": 0.9, "tt": 0.3}, high=0.8) == ("ff", 0.9)


def test_lists_per_corner():
    assert worst.worst({"tt": [0.1, -0.4], "ss": [0.3, 0.2]}, -0.5, 0.5) == ("tt", -0.4)


def test_margin_sign():
    assert worst.margin(4.0, -5, 5) == 1.0
    assert worst.margin(-6.0, -5, 5) == -1.0


@pytest.mark.parametrize("figures", [{}, {"tt": float("nan")}, {"tt": None}])
def test_missing_figures_fail(figures):
    with pytest.raises(ValueError):
        worst.worst(figures, -1, 1)


def test_no_limit_fails():
    with pytest.raises(ValueError):
        worst.worst({"tt": 1.0})
