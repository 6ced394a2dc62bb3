from pathlib import Path

import numpy as np
import pytest

from fagtwostepadc.codes import LSB, UndecidedBitError, assemble, ideal_code, sample_bits, sample_codes
from fagtwostepadc.waveforms import read_wrdata

CASES = Path(__file__).parent / "cases"


def test_lsb():
    assert LSB == pytest.approx(9.375e-3, abs=1e-15)


def test_ideal_code_at_known_inputs():
    inputs = [-0.4, -0.3, -0.1e-3, 0.0, LSB, 3 * LSB, -28 * LSB, 0.2999, 0.4]
    assert ideal_code(inputs).tolist() == [0, 0, 31, 32, 33, 35, 4, 63, 63]


def test_assemble_is_lsb_first():
    assert assemble([[1, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 1], [1, 1, 0, 1, 1, 1]]).tolist() == [1, 32, 59]


def test_codes_from_waveform_file():
    waves = read_wrdata(CASES / "bits_paired.txt")
    codes = sample_codes(waves, ["v(d0)", "v(d1)"], [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], vdd=1.2)
    assert codes.tolist() == [0, 1, 3, 2]


def test_bit_on_an_edge_is_undecided():
    waves = read_wrdata(CASES / "bits_paired.txt")
    with pytest.raises(UndecidedBitError, match=r"v\(d0\) is 0.6\d\d V at 1e-09"):
        sample_codes(waves, ["v(d0)", "v(d1)"], [0.5e-9, 1.0e-9], vdd=1.2)


def test_sampling_outside_the_record_fails():
    scale = np.array([0.0, 1e-9])
    with pytest.raises(ValueError, match="outside the waveform"):
        sample_bits(scale, {"d0": np.zeros(2)}, [2e-9], vdd=1.2)
