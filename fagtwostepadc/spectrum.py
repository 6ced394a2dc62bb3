from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

# WINDOWS
# Half-width in bins of each window's main lobe, counted as signal around the
# tone and as DC around bin 0.
_WINDOWS = {
    "rectangular": 0,
    "hann": 1,
    "blackmanharris": 3,
}


class SpectrumError(ValueError):
    """A record from which SNDR cannot be measured."""


@dataclass
class Sndr:
    sndr_db: float
    signal_bin: int
    signal_power: float
    noise_power: float       # noise and distortion


def _window(name, n):
    if name == "rectangular":
        return np.ones(n)
    k = np.arange(n)
    if name == "hann":
        return 0.5 - 0.5 * np.cos(2 * np.pi * k / n)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    phase = 2 * np.pi * k / n
    return a[0] - a[1] * np.cos(phase) + a[2] * np.cos(2 * phase) - a[3] * np.cos(3 * phase)


def coherent_tone(samples, sample_rate, target_frequency):
    """Cycle count and frequency of a coherent tone near the target.

    The count is odd and shares no factor with the record length, so every
    sample falls on a different phase.
    """
    cycles = max(1, round(target_frequency / sample_rate * samples))
    candidates = sorted(range(1, samples // 2), key=lambda m: (abs(m - cycles), m))
    for m in candidates:
        if m % 2 and math.gcd(m, samples) == 1:
            return m, m * sample_rate / samples
    raise SpectrumError(f"no coherent tone fits {samples} samples")


def one_sided_power(samples, window="rectangular"):
    """Power per bin of a real record, DC to Nyquist, with the window's power removed."""
    if window not in _WINDOWS:
        raise SpectrumError(f"window {window!r} is not one of {', '.join(_WINDOWS)}")
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size < 8:
        raise SpectrumError(f"a record of {x.size} samples is too short")
    if not np.all(np.isfinite(x)):
        raise SpectrumError("the record holds a non-finite sample")
    w = _window(window, x.size)
    spectrum = np.fft.rfft(x * w)
    power = np.abs(spectrum) ** 2 / (x.size * np.sum(w ** 2))
    # Every bin but DC and (for an even length) Nyquist stands for two.
    power[1:] *= 2
    if x.size % 2 == 0:
        power[-1] /= 2
    return power


def sndr(samples, signal_bin=None, window="rectangular"):
    """SNDR of a coherently sampled sine, in dB.

    Without signal_bin, the largest bin above the DC lobe is taken as the tone.
    """
    power = one_sided_power(samples, window)
    span = _WINDOWS[window]
    if signal_bin is None:
        signal_bin = span + 1 + int(np.argmax(power[span + 1:]))
    if signal_bin - span <= span or signal_bin + span >= len(power):
        raise SpectrumError(f"signal bin {signal_bin} overlaps DC or Nyquist with the {window} window")
    signal = np.sum(power[signal_bin - span:signal_bin + span + 1])
    noise = np.sum(power[span + 1:]) - signal
    if not noise > 0:
        raise SpectrumError("the record holds no noise or distortion to measure against")
    return Sndr(float(10 * np.log10(signal / noise)), int(signal_bin), float(signal), float(noise))
