# ---------------------------------------------------------------------------
# test_worst.py  worst-case pick in both orders
# ---------------------------------------------------------------------------

import math

import pytest

from aligner.worst import worst


@pytest.mark.parametrize("order", [1, -1])
def test_pick_in_both_orders(order):
    values = dict(list({"tt": 61.5, "ss_hot": 64.2, "ss_cold": 59.8, "ff_cold": 70.1}.items())[::order])
    assert worst(values, "min") == ("ss_cold", 59.8)
    assert worst(values, "max") == ("ff_cold", 70.1)


def test_negative_values_and_lists():
    assert worst([-12.0, -9.5, -11.0], "max") == (1, -9.5)
    assert worst([-9.5, -12.0, -11.0][::-1], "max") == (2, -9.5)


def test_bad_input_fails():
    with pytest.raises(Exception):
        worst({}, "max")
    with pytest.raises(Exception, match="not a number"):
        worst({"tt": math.nan, "ss": 1.0}, "max")
    with pytest.raises(Exception, match="unknown sense"):
        worst({"tt": 1.0}, "largest")
