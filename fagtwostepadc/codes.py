from __future__ import annotations

import numpy as np

BITS = 6
CODES = 1 << BITS
FULL_SCALE = 0.600                  # V, differential peak to peak
LSB = FULL_SCALE / CODES            # 9.375 mV

# Inputs that sit on a transition land in the upper code. The guard keeps
# 3 LSB / LSB from flooring to 2 through rounding.
_FLOOR_GUARD = 1e-9


class UndecidedBitError(ValueError):
    """A digital output near mid-rail at its sampling time."""


def ideal_code(vd):
    """Ideal code of a differential input in volts, floor(Vd / LSB) + 32 clipped to 0..63."""
    vd = np.asarray(vd, dtype=float)
    code = np.floor(vd / LSB + _FLOOR_GUARD).astype(int) + CODES // 2
    return np.clip(code, 0, CODES - 1)


def sample_bits(scale, columns, times, vdd, margin=0.25):
    """Logic levels of analog columns at the given times, as a (times, columns) bool array.

    A level within margin * vdd of vdd / 2 is undecided and raises
    UndecidedBitError, because a marginal bit would otherwise pass as a code.
    """
    scale = np.asarray(scale, dtype=float)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if len(times) and (times.min() < scale[0] or times.max() > scale[-1]):
        raise ValueError(f"sampling times {times.min():g} to {times.max():g} fall outside "
                         f"the waveform, {scale[0]:g} to {scale[-1]:g}")
    threshold = vdd / 2
    levels = np.empty((len(times), len(columns)), dtype=bool)
    for index, (name, values) in enumerate(columns.items()):
        volts = np.interp(times, scale, np.asarray(values, dtype=float))
        undecided = np.abs(volts - threshold) < margin * vdd
        if np.any(undecided):
            first = int(np.argmax(undecided))
            raise UndecidedBitError(f"{name} is {volts[first]:.3f} V at {times[first]:g}, "
                                    f"within {margin * vdd:.3f} V of {threshold:.3f} V")
        levels[:, index] = volts > threshold
    return levels


def assemble(levels):
    """Integers from bit columns given LSB first."""
    levels = np.asarray(levels, dtype=int)
    weights = 1 << np.arange(levels.shape[1])
    return levels @ weights


def sample_codes(waveforms, bit_names, times, vdd, margin=0.25):
    """Codes read from named bit waveforms (LSB first) at the given times."""
    columns = {name: waveforms[name] for name in bit_names}
    return assemble(sample_bits(waveforms.scale, columns, times, vdd, margin))
