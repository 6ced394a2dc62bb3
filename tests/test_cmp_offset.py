import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from cmp_offset import zero  # noqa: E402
from fagtwostepadc.ngspice import SimulationError  # noqa: E402


def test_pair_on_both_sides():
    assert zero(1, [0.0, -0.0113], [0.4227, -0.0565]) == pytest.approx(-0.00997, abs=1e-5)


def test_pair_on_one_side_near_its_zero():
    assert zero(4, [0.0, 0.0082], [-0.4304, -0.0657]) == pytest.approx(0.00967, abs=1e-5)


def test_two_regenerated_reads_fail():
    # Sample 4 at tt: both latches at the swing that ends the read, 0.9 mV apart
    with pytest.raises(SimulationError, match="too far"):
        zero(1, [0.0, 0.0009], [-0.4219, -0.4169])


def test_zero_just_beyond_a_close_pair():
    # Sample 3 at tt, comparator 3: placed 1.0 mV above the threshold, zero 1.4 mV further
    assert zero(3, [0.0, 0.0010], [-0.4247, -0.2435]) == pytest.approx(0.00234, abs=1e-5)


def test_zero_far_beyond_the_pair_fails():
    with pytest.raises(SimulationError, match="too far"):
        zero(7, [0.0, 0.0091], [-0.4215, -0.2282])


def test_falling_pair_fails():
    with pytest.raises(SimulationError, match="fall"):
        zero(2, [0.0, -0.005], [0.1, 0.2])
