import pytest

from fagtwostepadc.offset import OffsetError, bisection_crossing, line_crossing, zero_crossing


def test_crossing_between_two_points():
    assert zero_crossing([-0.01, 0.02], [-5.0, 10.0]) == pytest.approx(0.0, abs=1e-15)


def test_crossing_of_unsorted_falling_record():
    inputs = [0.03, -0.02, 0.0, 0.01, -0.01]
    outputs = [-2 * (x - 0.0123) for x in inputs]
    assert zero_crossing(inputs, outputs) == pytest.approx(0.0123, abs=1e-12)


def test_crossing_interpolates_between_bracketing_points():
    # Time difference in ps against input in mV. Only the two bracketing points set the answer.
    inputs = [-10, -5, 0, 5, 10]
    outputs = [-40, -30, -10, 10, 80]
    assert zero_crossing(inputs, outputs) == pytest.approx(2.5)
    outputs = [-40, -30, -20, 10, 80]
    assert zero_crossing(inputs, outputs) == pytest.approx(5 * 20 / 30)


def test_crossing_on_a_point():
    assert zero_crossing([1, 2, 3], [-1, 0, 1]) == 2


def test_records_without_one_crossing_fail():
    with pytest.raises(OffsetError, match="keeps one sign"):
        zero_crossing([1, 2, 3], [1, 2, 3])
    with pytest.raises(OffsetError, match="more than once"):
        zero_crossing([1, 2, 3, 4], [-1, 1, -1, 1])


def test_bisection_of_a_known_threshold():
    threshold = 0.01234
    low, high, record = -0.05, 0.05, []
    for _ in range(12):
        middle = (low + high) / 2
        decision = middle > threshold
        record.append((middle, int(decision)))
        low, high = (low, middle) if decision else (middle, high)
    crossing, width = bisection_crossing(record)
    assert width == pytest.approx(0.1 / 2 ** 12)
    assert crossing == pytest.approx((low + high) / 2)
    assert abs(crossing - threshold) <= width / 2


def test_bisection_with_falling_decision():
    record = [(0.0, 0), (-0.5, 1), (-0.25, 0), (-0.375, 1)]
    assert bisection_crossing(record, rising=False) == pytest.approx((-0.3125, 0.125))
    with pytest.raises(OffsetError, match="decisions overlap"):
        bisection_crossing(record, rising=True)


def test_bisection_records_that_bracket_nothing_fail():
    with pytest.raises(OffsetError, match="every decision says above"):
        bisection_crossing([(0.1, 1), (0.05, 1)])
    with pytest.raises(OffsetError, match="empty"):
        bisection_crossing([])


def test_line_crossing_inside_and_outside_the_pair():
    assert line_crossing([-0.03, 0.03], [-90.0, 90.0]) == pytest.approx(0.0, abs=1e-15)
    assert line_crossing([0.0, -0.016], [59.3, 3.1]) == pytest.approx(-0.016 - 3.1 * 0.016 / 56.2)
    assert line_crossing([-0.03, 0.03], [30.0, 150.0]) == pytest.approx(-0.045)
    assert line_crossing([0.03, -0.03], [150.0, 30.0]) == pytest.approx(-0.045)


def test_line_crossing_needs_two_distinct_points():
    with pytest.raises(OffsetError, match="no line"):
        line_crossing([0.01, 0.01], [-1.0, 1.0])
    with pytest.raises(OffsetError, match="no line"):
        line_crossing([-0.01, 0.01], [2.0, 2.0])
    with pytest.raises(OffsetError, match="two of each"):
        line_crossing([-0.01, 0.0, 0.01], [-1.0, 0.0, 1.0])
    with pytest.raises(OffsetError, match="non-finite"):
        line_crossing([-0.01, 0.01], [float("nan"), 1.0])
