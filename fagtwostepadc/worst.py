from __future__ import annotations

import math


def _magnitudes(values):
    magnitudes = [abs(float(value)) for value in values]
    if not magnitudes:
        raise ValueError("no values to choose from")
    if any(math.isnan(magnitude) for magnitude in magnitudes):
        raise ValueError("a NaN figure has no worst case")
    return magnitudes


def worst_of(values):
    """The value of largest magnitude, with its sign. The first one wins a tie."""
    values = list(values)
    magnitudes = _magnitudes(values)
    return values[magnitudes.index(max(magnitudes))]


def worst_item(mapping):
    """(key, value) of the value of largest magnitude, with its sign."""
    keys = list(mapping)
    magnitudes = _magnitudes(mapping[key] for key in keys)
    key = keys[magnitudes.index(max(magnitudes))]
    return key, mapping[key]
