import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import trip  # noqa: E402


def test_bracket_is_the_first_change_of_decision():
    values = [0.070, 0.075, 0.080, 0.085, 0.090]
    assert trip.bracket(values, [4, 4, 4, 5, 5], 5) == (0.080, 0.085)


def test_bracket_takes_the_lowest_set_input_when_the_decision_flips_back():
    # Near the trip point the decision can depend on the previous input, so an input
    # above one that set comparator 5 may read k = 4; the bracket closes on the lowest
    # input that set it.
    values = [0.070, 0.075, 0.080, 0.085, 0.090]
    assert trip.bracket(values, [4, 5, 4, 5, 5], 5) == (0.070, 0.075)


def test_no_bracket_without_a_change():
    values = [0.070, 0.075, 0.080]
    assert trip.bracket(values, [4, 4, 4], 5) is None
    assert trip.bracket(values, [5, 5, 5], 5) is None
