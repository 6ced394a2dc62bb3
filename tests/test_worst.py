import math

import pytest

from fagtwostepadc.worst import worst_item, worst_of


@pytest.mark.parametrize("values, expected", [
    ([1, -3, 2], -3),
    ([2, -3, 1], -3),
    ([1, 3, -2], 3),
    ([-2, 3, 1], 3),
    ([-0.5], -0.5),
])
def test_worst_keeps_the_sign(values, expected):
    assert worst_of(values) == expected


def test_first_of_a_tie_wins():
    assert worst_of([2, -2]) == 2
    assert worst_of([-2, 2]) == -2


def test_worst_item_in_both_orders():
    assert worst_item({"vtc_lo": 1.0, "vtc_mid": -4.2, "vtc_hi": 3.9}) == ("vtc_mid", -4.2)
    assert worst_item({"vtc_hi": 3.9, "vtc_mid": -4.2, "vtc_lo": 1.0}) == ("vtc_mid", -4.2)
    assert worst_item({"cmp1": -1.5, "cmp7": 6.0}) == ("cmp7", 6.0)
    assert worst_item({"cmp7": 6.0, "cmp1": -1.5}) == ("cmp7", 6.0)


def test_no_worst_of_nothing_or_nan():
    with pytest.raises(ValueError, match="no values"):
        worst_of([])
    with pytest.raises(ValueError, match="no values"):
        worst_item({})
    with pytest.raises(ValueError, match="NaN"):
        worst_of([1.0, math.nan, 2.0])
    with pytest.raises(ValueError, match="NaN"):
        worst_item({"a": math.nan})
