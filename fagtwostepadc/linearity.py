from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .codes import CODES, ideal_code

METHODS = ("endpoint", "bestfit")


class LinearityError(ValueError):
    """A record from which linearity cannot be measured."""


@dataclass
class RampFigures:
    missing_codes: int
    missing: list[int]
    max_error_lsb: int
    worst_sample: int


@dataclass
class Linearity:
    method: str
    codes: np.ndarray        # inner codes 1..62, one DNL each
    dnl: np.ndarray          # LSB
    transitions: np.ndarray  # transition k between codes k-1 and k, for k = 1..63
    inl: np.ndarray          # LSB, one per transition
    lsb: float               # in the unit of the transition levels

    @property
    def dnl_max(self) -> float:
        return float(np.max(np.abs(self.dnl)))

    @property
    def inl_max(self) -> float:
        return float(np.max(np.abs(self.inl)))


def ramp_figures(codes, vd):
    """Missing codes over 0..63 and the largest |code - ideal code| of a ramp record."""
    codes = np.asarray(codes, dtype=int)
    vd = np.asarray(vd, dtype=float)
    if codes.shape != vd.shape or codes.size == 0:
        raise LinearityError(f"{codes.size} codes against {vd.size} inputs")
    missing = sorted(set(range(CODES)) - set(codes.tolist()))
    error = np.abs(codes - ideal_code(vd))
    worst = int(np.argmax(error))
    return RampFigures(len(missing), missing, int(error[worst]), worst)


# DNL AND INL

def from_transitions(levels, method="endpoint"):
    """DNL and INL from the 63 code transition levels, in any unit."""
    if method not in METHODS:
        raise LinearityError(f"method {method!r} is not one of {', '.join(METHODS)}")
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES - 1,):
        raise LinearityError(f"{levels.size} transition levels where {CODES - 1} belong")
    if not np.all(np.isfinite(levels)):
        raise LinearityError("a transition level is not finite")
    if np.any(np.diff(levels) < 0):
        raise LinearityError("transition levels are not in order (non-monotonic converter)")
    index = np.arange(1, CODES)
    if method == "endpoint":
        lsb = (levels[-1] - levels[0]) / (CODES - 2)
        line = levels[0] + (index - 1) * lsb
    else:
        slope, intercept = np.polyfit(index, levels, 1)
        lsb, line = slope, intercept + slope * index
    if not lsb > 0:
        raise LinearityError("the transition levels span no range")
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - line) / lsb
    return Linearity(method, np.arange(1, CODES - 1), dnl, index, inl, float(lsb))


def from_histogram(codes, method="endpoint"):
    """DNL and INL from the code histogram of a slow linear ramp that overdrives both ends.

    Codes 0 and 63 collect the overrange, so their counts carry no width and
    the ramp must reach both. The transition levels come out in units of
    samples.
    """
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0:
        raise LinearityError("no codes")
    if codes.min() < 0 or codes.max() > CODES - 1:
        raise LinearityError(f"codes run from {codes.min()} to {codes.max()}, outside 0..{CODES - 1}")
    counts = np.bincount(codes, minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise LinearityError("the ramp does not reach both end codes, so the inner widths are unknown")
    levels = np.concatenate(([0.0], np.cumsum(counts[1:-1], dtype=float)))
    return from_transitions(levels, method)
