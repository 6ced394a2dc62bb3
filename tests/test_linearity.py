import numpy as np
import pytest

from fagtwostepadc.codes import ideal_code
from fagtwostepadc.linearity import LinearityError, from_histogram, from_transitions, ramp_figures

# A converter whose code widths are 100 ramp steps, except for four chosen codes.
WIDTHS = np.full(62, 100.0)
WIDTHS[10 - 1] = 150    # code 10 wide
WIDTHS[11 - 1] = 50     # code 11 narrow
WIDTHS[40 - 1] = 0      # code 40 missing
WIDTHS[41 - 1] = 200    # code 41 doubled


def expected_dnl():
    dnl = np.zeros(62)
    dnl[[9, 10, 39, 40]] = [0.5, -0.5, -1.0, 1.0]
    return dnl


def ramp_codes():
    # Transitions sit half a step off the ramp's grid, so no sample lands on one.
    transitions = 0.5 + np.concatenate(([0.0], np.cumsum(WIDTHS)))
    ramp = np.arange(-300, 6500)
    return np.searchsorted(transitions, ramp, side="right")


def test_histogram_dnl_of_known_ramp():
    result = from_histogram(ramp_codes())
    assert result.codes.tolist() == list(range(1, 63))
    assert np.allclose(result.dnl, expected_dnl(), atol=1e-6, rtol=0)
    assert result.dnl_max == pytest.approx(1.0, abs=1e-6)


def test_histogram_inl_of_known_ramp():
    result = from_histogram(ramp_codes())
    inl = np.zeros(63)
    inl[10] = 0.5     # transition 11, after the wide code 10
    inl[40] = -1.0    # transition 41, where missing code 40 ends
    assert np.allclose(result.inl, inl, atol=1e-6, rtol=0)
    assert result.inl[0] == 0 and result.inl[-1] == 0


def test_transitions_give_the_same_dnl_in_volts():
    levels = -0.3 + 9.375e-3 * (np.concatenate(([0.0], np.cumsum(WIDTHS))) / 100 + 1)
    result = from_transitions(levels)
    assert np.allclose(result.dnl, expected_dnl(), atol=1e-6, rtol=0)
    assert result.lsb == pytest.approx(9.375e-3, rel=1e-9)


def test_best_fit_of_gain_and_offset_error_is_zero():
    levels = 0.013 + 0.0102 * np.arange(1, 64)
    result = from_transitions(levels, method="bestfit")
    assert result.lsb == pytest.approx(0.0102, rel=1e-9)
    assert np.allclose(result.dnl, 0, atol=1e-6)
    assert np.allclose(result.inl, 0, atol=1e-6)


def test_best_fit_of_a_bow():
    # Transitions on a parabola: the fit line takes out the linear part and leaves
    # a symmetric bow, larger at both ends than in the middle.
    k = np.arange(1, 64)
    levels = k + 0.002 * (k - 32) ** 2
    result = from_transitions(levels, method="bestfit")
    assert result.lsb == pytest.approx(1.0, abs=1e-9)
    residual = 0.002 * (k - 32) ** 2
    residual -= residual.mean()
    assert np.allclose(result.inl, residual, atol=1e-9)
    assert np.allclose(result.dnl, 0.002 * (2 * k[:-1] - 63), atol=1e-9)


def test_ramp_figures():
    vd = np.linspace(-0.31, 0.31, 400)
    codes = ideal_code(vd)
    codes[codes == 17] = 18
    codes[codes == 40] = 39
    codes[200] += 2
    figures = ramp_figures(codes, vd)
    assert figures.missing == [17, 40]
    assert figures.missing_codes == 2
    assert figures.max_error_lsb == 2
    assert figures.worst_sample == 200


def test_ramp_that_misses_an_end_fails():
    codes = ramp_codes()
    with pytest.raises(LinearityError, match="does not reach both end codes"):
        from_histogram(codes[codes < 63])


def test_bad_transition_records_fail():
    with pytest.raises(LinearityError, match="62 transition levels where 63 belong"):
        from_transitions(np.arange(62.0))
    with pytest.raises(LinearityError, match="not in order"):
        from_transitions(np.arange(63.0)[::-1])
    with pytest.raises(LinearityError, match="method 'iterative'"):
        from_transitions(np.arange(63.0), method="iterative")
