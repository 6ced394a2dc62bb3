from __future__ import annotations

import numpy as np


class OffsetError(ValueError):
    """A record with no single, clean crossing."""


def zero_crossing(inputs, outputs):
    """Input at which the output crosses zero, by linear interpolation between the bracketing points.

    The record is sorted by input first. Exactly one crossing is allowed,
    because a second one means the measured curve is not monotonic there.
    """
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.shape != y.shape or x.size < 2:
        raise OffsetError(f"{x.size} inputs against {y.size} outputs")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise OffsetError("the record holds a non-finite value")
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]

    sign = np.sign(y)
    exact = np.flatnonzero(sign == 0)
    changes = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    if exact.size + changes.size == 0:
        raise OffsetError(f"the output keeps one sign from {x[0]:g} to {x[-1]:g}")
    if exact.size + changes.size > 1:
        raise OffsetError(f"the output crosses zero more than once between {x[0]:g} and {x[-1]:g}")
    if exact.size:
        return float(x[exact[0]])
    i = changes[0]
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def line_crossing(inputs, outputs):
    """Input at which the straight line through two (input, output) points crosses zero.

    A zero outside the pair is extrapolated. Two equal inputs or outputs give no
    line and raise OffsetError.
    """
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.shape != (2,) or y.shape != (2,):
        raise OffsetError(f"{x.size} inputs and {y.size} outputs, where two of each belong")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise OffsetError("the pair holds a non-finite value")
    if x[0] == x[1] or y[0] == y[1]:
        raise OffsetError(f"no line through ({x[0]:g}, {y[0]:g}) and ({x[1]:g}, {y[1]:g})")
    return float(x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0]))


def bisection_crossing(record, rising=True):
    """Crossing of a decision record [(input, decision), ...], as the middle of the final bracket.

    With rising set, a decision of 1 means the input is above the crossing.
    Returns (crossing, bracket width). Decisions that do not split the
    inputs into one low and one high group raise OffsetError.
    """
    pairs = [(float(value), bool(decision)) for value, decision in record]
    if not pairs:
        raise OffsetError("empty bisection record")
    above = [value for value, decision in pairs if decision == rising]
    below = [value for value, decision in pairs if decision != rising]
    if not above or not below:
        side = "above" if above else "below"
        raise OffsetError(f"every decision says {side}, so nothing brackets the crossing")
    low, high = max(below), min(above)
    if low >= high:
        raise OffsetError(f"decisions overlap: 'below' at {low:g} and 'above' at {high:g}")
    return (low + high) / 2, high - low
