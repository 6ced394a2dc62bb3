import math

import numpy as np
import pytest

from fagtwostepadc.codes import LSB, ideal_code
from fagtwostepadc.spectrum import SpectrumError, coherent_tone, sndr

SAMPLES = 4096
WINDOWS = ["rectangular", "hann", "blackmanharris"]


def tone(cycles, amplitude=1.0, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(SAMPLES) / SAMPLES + phase)


def test_coherent_tone_near_97_mhz():
    cycles, frequency = coherent_tone(SAMPLES, 200e6, 97e6)
    assert cycles % 2 == 1 and math.gcd(cycles, SAMPLES) == 1
    assert frequency == pytest.approx(97e6, rel=2e-3)
    assert frequency == cycles * 200e6 / SAMPLES


@pytest.mark.parametrize("window", WINDOWS)
def test_known_harmonic_gives_40_db(window):
    record = 0.2 + tone(101) + 0.01 * tone(303, phase=1.1)
    result = sndr(record, window=window)
    assert result.signal_bin == 101
    assert result.sndr_db == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("window", WINDOWS)
def test_doubled_harmonic_costs_6_db(window):
    record = tone(101) + 0.02 * tone(303)
    assert sndr(record, window=window).sndr_db == pytest.approx(40.0 - 20 * math.log10(2), abs=0.01)


def test_known_noise_level():
    noise = np.random.default_rng(7).normal(0.0, 0.01, SAMPLES)
    result = sndr(tone(1031) + noise, signal_bin=1031)
    assert result.sndr_db == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=0.2)


@pytest.mark.parametrize("window", WINDOWS)
def test_ideal_6_bit_quantiser(window):
    # 6.02 N + 1.76 dB for an ideal 6-bit quantiser at full scale.
    cycles, _ = coherent_tone(SAMPLES, 200e6, 97e6)
    codes = ideal_code(tone(cycles, amplitude=31.5 * LSB))
    assert sndr(codes, window=window).sndr_db == pytest.approx(37.9, abs=0.2)


def test_bad_records_fail():
    with pytest.raises(SpectrumError, match="too short"):
        sndr(np.ones(4))
    with pytest.raises(SpectrumError, match="non-finite"):
        sndr(np.concatenate((tone(101)[:-1], [np.nan])))
    with pytest.raises(SpectrumError, match="window 'kaiser'"):
        sndr(tone(101), window="kaiser")
    with pytest.raises(SpectrumError, match="no noise"):
        sndr(tone(101))
    with pytest.raises(SpectrumError, match="overlaps DC"):
        sndr(tone(101), signal_bin=1, window="hann")
