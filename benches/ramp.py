import argparse
import sys

import numpy as np

import converter
from fagtwostepadc import codes as codebook
from fagtwostepadc import cosim, ngspice, waveforms
from fagtwostepadc.linearity import ramp_figures

SAMPLES = 128
VTC_OUTPUTS = [f"v(xdut.xfine.{name})" for name in ("lop", "lom", "mip", "mim", "hip", "him")]


def ramp_values(samples):
    step = 0.6 / samples
    return [-0.3 + (k + 0.5) * step for k in range(samples)]


def crossings(scale, values, level, rising=True):
    above = values > level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - values[edges]) / (values[edges + 1] - values[edges])
    return scale[edges] + fraction * (scale[edges + 1] - scale[edges])


def first_edges(edges, timing, count):
    """The first of the given edges in each conversion's period, NaN where there is none."""
    first = np.full(count, np.nan)
    for n in range(count):
        inside = edges[(edges > timing.sampling(n)) & (edges < timing.sampling(n) + timing.period)]
        if len(inside):
            first[n] = inside[0]
    return first


def read_bits(record, names, times, vdd):
    """C or F at the given times, split at vdd / 2, and how many sat within a quarter
    of vdd of it. The codes come from the encoder, so a bit still moving at capture
    is counted here rather than voiding the run."""
    columns = {name: record[f"v({name})"] for name in names}
    levels = codebook.sample_bits(record.scale, columns, times, vdd, margin=0.0)
    volts = np.array([np.interp(times, record.scale, values) for values in columns.values()])
    return levels, int(np.sum(np.abs(volts - vdd / 2) < 0.25 * vdd))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rate", type=float, default=200e6)
    parser.add_argument("--inputs", help="file of differential inputs in volts, one a line, instead of the ramp")
    parser.add_argument("--replay", action="store_true",
                        help="run the encoder in d_cosim on the recorded C, F and CAP, in a second run")
    parser.add_argument("--trim", nargs=3, type=int, metavar=("LO", "MID", "HI"),
                        help="trim codes to use instead of running the search")
    args = parser.parse_args()

    setting = converter.Setting.from_environment()
    timing = converter.Timing(rate=args.rate)
    if args.inputs:
        values = [float(line) for line in open(args.inputs) if line.strip() and not line.startswith("#")]
    else:
        values = ramp_values(SAMPLES)

    # TRIM SEARCH
    if args.trim:
        trims, search_seconds = dict(zip(converter.VTCS, args.trim)), 0.0
    else:
        trims, search_seconds = converter.search(setting, timing)
    for vtc, code in trims.items():
        print(f"trim_{vtc} = {code}")

    # CONVERSIONS
    # One conversion more than there are samples, because the encoder answers a cycle late.
    levels = converter.Controls(trims=trims).levels()
    deck, nodes = converter.conversion_deck(setting, timing, values + [0.0], levels,
                                            f"ramp at {setting.corner}, {args.rate / 1e6:g} MS/s",
                                            encoder=not args.replay)
    extra = " ".join(["v(xdut.fire) v(xdut.topp) v(xdut.topm)"] + VTC_OUTPUTS) + " "
    deck = deck.replace(".save ", ".save " + extra, 1)
    deck = deck.replace("wrdata codes.txt ", "wrdata codes.txt " + extra, 1)
    log, seconds = converter.run(setting, "ramp", deck, minutes=170)
    stop = timing.capture(len(values)) + 0.4e-9
    record = waveforms.read_wrdata(setting.folder / "codes.txt", stop_time=stop)
    if args.replay:
        # ENCODER ON THE RECORDED DECISIONS
        end = float(record.scale[-1])
        log, replay_seconds = converter.run(setting, "encoder", converter.replay_deck(setting, record, end, nodes))
        digital = waveforms.read_wrdata(setting.folder / "encoder.txt", stop_time=end)
    else:
        digital, replay_seconds = record, 0.0

    # CODES
    # C and F are read at the recorded rising CAP of each conversion, where the encoder
    # captures them, and D a little after the next one. A conversion without a CAP edge
    # is read at the latest time CAP can come.
    vdd = setting.vdd
    caps = first_edges(crossings(record.scale, record["v(CAP)"], vdd / 2), timing, len(values) + 1)
    caps = np.where(np.isfinite(caps), caps, [timing.capture(n) for n in range(len(values) + 1)])
    read_at = [caps[n + 1] + 0.3e-9 for n in range(len(values))]
    output = codebook.sample_codes(digital, [f"v(D{b})" for b in range(6)], read_at, vdd)
    capture_at = caps[:len(values)]
    coarse, undecided_coarse = read_bits(record, [f"C{j}" for j in range(1, 8)], capture_at, vdd)
    fine, undecided_fine = read_bits(record, [f"F{i}" for i in range(17)], capture_at, vdd)
    k, m = coarse.sum(axis=1), fine.sum(axis=1)
    expected = np.clip(8 * k + m - 5, 0, 63)
    figures = ramp_figures(output, np.array(values))

    # RESIDUE GAIN AT FIRE
    # A conversion whose FIRE or CAP does not rise within its period has no residue
    # and no fine decision; it is counted and left out of alpha and settling.
    fire = first_edges(crossings(record.scale, record["v(xdut.fire)"], vdd / 2), timing, len(values))
    fired = np.isfinite(fire)
    difference = record["v(xdut.topm)"] - record["v(xdut.topp)"]
    alpha = settling = None
    if np.sum(fired) >= 2:
        residue = np.interp(fire[fired], record.scale, difference)
        ideal_residue = (np.array(values) - (8 * k - 28) * codebook.LSB)[fired]
        alpha = np.polyfit(ideal_residue, residue, 1)[0]

        # The residue must have settled when FIRE rises. The VTCs disturb the plates
        # once they fire, so the movement over the last 100 ps before FIRE stands for
        # what is still to come.
        earlier = np.interp(fire[fired] - 0.1e-9, record.scale, difference)
        settling = np.max(np.abs(residue - earlier)) / (alpha * codebook.LSB)

    # Last fine decision against the capture edge, which must come later. A decision
    # is an F edge while FIRE is high or the first edge of a VTC output after FIRE, because
    # a latch that keeps F low shows no edge of its own. A VTC output with no edge within
    # the period leaves its latches idle at CAP, and the margin is then below minus a period.
    caps = first_edges(crossings(record.scale, record["v(CAP)"], vdd / 2), timing, len(values))
    fire_falls = crossings(record.scale, record["v(xdut.fire)"], vdd / 2, rising=False)
    latch_edges = [crossings(record.scale, record[f"v(F{i})"], vdd / 2) for i in range(17)]
    vtc_edges = [np.sort(np.concatenate([crossings(record.scale, record[node], vdd / 2, rising)
                                         for rising in (True, False)])) for node in VTC_OUTPUTS]
    margins = []
    for n in range(len(values)):
        end = timing.sampling(n) + timing.period
        cap = caps[n]
        if not (fired[n] and np.isfinite(cap)):
            margins.append(-2 * timing.period)
            continue
        last = fire[n]
        reset = fire_falls[fire_falls > fire[n]]
        reset = reset[0] if len(reset) else end + timing.period
        for edges in latch_edges:
            edges = edges[(edges > fire[n]) & (edges < reset)]
            if len(edges):
                last = max(last, edges.max())
        for edges in vtc_edges:
            edges = edges[(edges > fire[n]) & (edges < end)]
            last = max(last, edges[0]) if len(edges) else end + timing.period
        margins.append(cap - last)

    for n, (vd, code) in enumerate(zip(values, output)):
        print(f"# sample {n}: vd {vd * 1e3:+8.3f} mV  k {k[n]}  m {m[n]:2d}  code {code:2d}  "
              f"ideal {codebook.ideal_code(vd):2d}  fire {(fire[n] - timing.sampling(n)) * 1e9:.3f} ns")
    print(f"conversions_without_fire = {int(np.sum(~fired))}")
    print(f"missing_codes = {figures.missing_codes}")
    print(f"max_error_lsb = {figures.max_error_lsb}")
    print(f"encoder_mismatches = {int(np.sum(output != expected))}")
    print(f"undecided_bits = {undecided_coarse + undecided_fine}")
    if alpha is None:
        print("# FIRE rose in fewer than two conversions: no alpha and no residue settling")
    else:
        print(f"alpha = {alpha:.4f}")
        print(f"residue_settling_lsb = {settling:.3f}")
    print(f"capture_margin_ns = {min(margins) * 1e9:.3f}")
    if np.any(fired):
        delays = fire[fired] - np.array([timing.sampling(n) for n in range(len(values))])[fired]
        print(f"fire_after_sampling_ns = {np.max(delays) * 1e9:.4f}")
    print(f"search_seconds = {search_seconds:.1f}")
    print(f"seconds_per_conversion = {seconds / (len(values) + 1):.2f}")
    print(f"encoder_seconds = {replay_seconds:.1f}")
    if figures.missing:
        print(f"# missing codes: {figures.missing}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waveforms.WaveformError, codebook.UndecidedBitError, cosim.CosimError,
            ValueError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        sys.exit(1)
