"""Whole converter on held inputs across the real trip point of one coarse comparator.

An input at a comparator's trip point makes it decide at the dacctl deadline, and the
segment must then still settle to one pattern before FIRE, with C reporting the same
pattern. The trip point moves with corner and offset, and the inputs that reach the
deadline span only microvolts at it, so the bench finds the point by passes of
conversions on ever finer grids: the first pass holds nine inputs 8 mV apart, and each
later pass holds eleven inputs spaced REFINE times closer across the previous pass's
bracket and one step either side. Every conversion of every pass is judged against
the ideal code. The code is formed from C and F at the recorded CAP as the encoder
forms it, 8 k + m - 5 clipped to 0..63."""

import argparse
import sys

import numpy as np

import converter
import ramp
from fagtwostepadc import codes as codebook
from fagtwostepadc import ngspice, waveforms

REFINE = 8
PASSES = 5
# Comparator j's nominal threshold is (j - 4) x 75 mV and the real one lies within about
# 23 mV of it at the locked corners, so the first pass spans 32 mV either side.
FIRST_STEP = 8e-3
WIDEN = 4
RETRIES = 2


def convert(setting, timing, trims, values, name):
    """Held inputs, one conversion each; returns k, m, code and the count of C and F bits
    within a quarter of VDD of mid-rail at CAP."""
    levels = converter.Controls(trims=trims).levels()
    # Inputs as exact expressions, since the staircase writes numbers to 1 uV a pin.
    exact = [f"{value:.9e}" for value in values]
    deck, _ = converter.conversion_deck(setting, timing, exact, levels,
                                        f"trip search at {setting.corner}", waveform=f"{name}.txt",
                                        encoder=False)
    _, seconds = converter.run(setting, name, deck, minutes=60)
    stop = timing.capture(len(values)) + 0.4e-9
    record = waveforms.read_wrdata(setting.folder / f"{name}.txt", stop_time=stop)
    vdd = setting.vdd
    caps = ramp.first_edges(ramp.crossings(record.scale, record["v(CAP)"], vdd / 2), timing, len(values))
    caps = np.where(np.isfinite(caps), caps, [timing.capture(n) for n in range(len(values))])
    coarse, undecided_coarse = ramp.read_bits(record, [f"C{j}" for j in range(1, 8)], caps, vdd)
    fine, undecided_fine = ramp.read_bits(record, [f"F{i}" for i in range(17)], caps, vdd)
    k, m = coarse.sum(axis=1), fine.sum(axis=1)
    code = np.clip(8 * k + m - 5, 0, 63)
    return k, m, code, undecided_coarse + undecided_fine, seconds


def bracket(values, k, comparator):
    """The highest input below the lowest one that sets comparator j, and that one."""
    above = [n for n, value in enumerate(values) if k[n] >= comparator]
    if not above or above[0] == 0:
        return None
    return values[above[0] - 1], values[above[0]]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--comparator", type=int, default=5, choices=range(1, 8))
    parser.add_argument("--trim", nargs=3, type=int, metavar=("LO", "MID", "HI"), required=True,
                        help="trim codes; the case checks the coarse decision, not the calibration")
    args = parser.parse_args()

    setting = converter.Setting.from_environment()
    timing = converter.Timing()
    trims = dict(zip(converter.VTCS, args.trim))
    nominal = (args.comparator - 4) * 75e-3
    low, high = nominal - 4 * FIRST_STEP, nominal + 4 * FIRST_STEP
    step = FIRST_STEP

    errors, undecided, conversions, seconds, runs = [], 0, 0, 0.0, 0
    for number in range(PASSES):
        for _ in range(RETRIES + 1):
            values = list(np.linspace(low, high, int(round((high - low) / step)) + 1))
            runs += 1
            k, m, code, loose, spent = convert(setting, timing, trims, values, f"pass{runs}")
            seconds += spent
            conversions += len(values)
            undecided += loose
            ideal = codebook.ideal_code(np.array(values))
            errors += list(np.abs(code - ideal))
            for n, value in enumerate(values):
                print(f"# pass {number + 1} run {runs}: vd {value * 1e3:+11.6f} mV  k {k[n]}  m {m[n]:2d}  "
                      f"code {code[n]:2d}  ideal {ideal[n]:2d}")
            found = bracket(values, k, args.comparator)
            if found:
                break
            # No boundary inside the grid, as when the trip moved with the history of the
            # inputs: the same pass again over a span WIDEN times wider.
            centre, span = (low + high) / 2, (high - low) * WIDEN
            low, high = centre - span / 2, centre + span / 2
        else:
            raise ValueError(f"comparator {args.comparator} did not change its decision in pass {number + 1}")
        step = (found[1] - found[0]) / REFINE
        low, high = found[0] - step, found[1] + step

    print(f"trip_mv = {(found[0] + found[1]) / 2 * 1e3:.6f}")
    print(f"trip_bracket_uv = {(found[1] - found[0]) * 1e6:.3f}")
    print(f"conversions = {conversions}")
    print(f"undecided_bits = {undecided}")
    print(f"max_error_lsb = {int(max(errors))}")
    print(f"seconds_per_conversion = {seconds / conversions:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waveforms.WaveformError, ValueError) as error:
        print(f"trip: {error}", file=sys.stderr)
        sys.exit(1)
