import pytest

from fagtwostepadc.cosim import fill_root
from fagtwostepadc.ngspice import SimulationError, convergence_failure, read_figures, require

LOG = """
Measurements for Transient Analysis

code_3              =  2.80000e+01
code_errors         =  0.00000e+00
gain_ps_per_mv = -1.25
note = not a number
Total analysis time (seconds) = 0.228736
"""


def test_figures_are_read_from_a_log():
    figures = read_figures(LOG)
    assert figures["code_3"] == 28
    assert figures["code_errors"] == 0
    assert figures["gain_ps_per_mv"] == -1.25
    assert "note" not in figures


def test_missing_figure_fails():
    with pytest.raises(SimulationError, match="run.log lacks undecided_bits"):
        require(read_figures(LOG), ["code_errors", "undecided_bits"], "run.log")


def test_root_token_is_filled():
    text = 'sim_args=["$ROOT/build/cosim/encoder.vvp"] ${ROOT}/x $ROOTS'
    assert fill_root(text, "/clone") == 'sim_args=["/clone/build/cosim/encoder.vvp"] /clone/x $ROOTS'


def test_convergence_failure_is_told_from_other_errors():
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 3.6e-08, timestep = 1.25e-22: trouble with node \"vrt\""
    assert convergence_failure(stopped)
    assert convergence_failure("error: the transient stopped at 3.62633E-08 s")
    assert not convergence_failure("Error: unknown subckt: x1 a b nokit_inv")
    assert not convergence_failure("")
