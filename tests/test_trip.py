import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import trip  # noqa: E402


def test_bracket_is_the_first_change_of_decision():
    values = [0.070, 0.075, 0.080, 0.085, 0.090]
    assert trip.bracket(values, [4, 4, 4, 5, 5], 5) == (0.080, 0.085)


def test_bracket_takes_the_lowest_set_input_when_a_wrong_code_sits_below_it():
    # A conversion at the deadline can read k = 4 with a wrong fine code between
    # right ones; the bracket still closes on the lowest input that sets comparator 5.
    values = [0.070, 0.075, 0.080, 0.085]
    assert trip.bracket(values, [4, 4, 5, 5], 5) == (0.075, 0.080)


def test_no_bracket_without_a_change():
    values = [0.070, 0.075, 0.080]
    assert trip.bracket(values, [4, 4, 4], 5) is None
    assert trip.bracket(values, [5, 5, 5], 5) is None
