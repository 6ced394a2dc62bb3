import sys

import numpy as np

import converter
from fagtwostepadc import ngspice, waveforms
from fagtwostepadc.offset import OffsetError, line_crossing

SPACER = -0.040                     # V from the first threshold, before each round
LIMIT = 0.045                       # V, largest second input from a threshold
STEP = 2e-3                         # V, smallest second input from a threshold
GRID = (0.55e-9, 1.00e-9, 50e-12)   # after each sampling edge: first, last, step
WINDOW = (0.40e-9, 1.70e-9)         # after each sampling edge, at TIGHT
TIGHT = "trtol=7"
LOOSE = "trtol=20"                  # as in converter.COARSE_OPTIONS
LEVEL = 0.55                        # latch common mode, in VDD, at the first read
SWING = 0.35                        # latch difference, in VDD, that ends the final read
LINEAR = 0.30                       # largest latch difference, in VDD, that places a second input
NEAR = 3                            # farthest zero beyond a pair on one side, in pair spacings
BEYOND = 4e-3                       # V, and in any case
RECORD = "latch.txt"
CLOCK = "v(xfront.cmpclk)"

# CONVERSIONS
# 0 unread, 1 to 7 first round at the nominal thresholds, 8 spacer, 9 to 15 second round
FIRST = range(1, 8)
SECOND = range(9, 16)
COUNT = 16


def latch_nodes(j):
    return f"v(xfront.xk{j}.xp)", f"v(xfront.xk{j}.xm)"


def fixed_inputs():
    """Differential inputs of the unread first conversion, the first round and the spacer.

    At ss_cold the first conversion after the warm-up left comparator 1's latch
    difference 0.28 V above the one read a conversion later, so no comparator is read
    in it. A comparator's previous decision moves its threshold through the charge it
    leaves in the latch, so the unread first conversion and the spacer lie below the
    first threshold and every read comparator comes from a decision down. Both sit at
    the same input, so comparator 1 follows the same decision in its two conversions."""
    first = converter.THRESHOLDS[0]
    return [first + SPACER] + list(converter.THRESHOLDS) + [first + SPACER]


def drive(timing):
    """Inputs through 50 ohm per pin. The second round's levels are DC sources that the
    control section sets once the first round is read, each gated by a window with
    the same 100 ps edges as the fixed steps. Every step comes 0.5 ns after the
    sampling edge before it, as in converter.staircase."""
    def edge(n):
        return timing.sampling(n - 1) + 0.5e-9

    fixed = fixed_inputs()
    points = [(0.0, fixed[0])]
    for n in range(1, len(fixed) + 1):
        level = fixed[n] if n < len(fixed) else 0.0
        points += [(edge(n), points[-1][1]), (edge(n) + 100e-12, level)]
    windows = []
    for n in SECOND:
        window = [(0.0, 0), (edge(n), 0), (edge(n) + 100e-12, 1)]
        if n + 1 < COUNT:
            window += [(edge(n + 1), 1), (edge(n + 1) + 100e-12, 0)]
        windows.append(window)
    return gated_inputs(points, windows, converter.THRESHOLDS)


def gated_inputs(points, windows, levels):
    """INP and INM through 50 ohm per pin from a fixed PWL difference plus, for each
    comparator, a DC level that a PWL window of 0 and 1 gates on."""
    lines = ["VFIXED FIXED 0 PWL(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"]
    terms = ["v(FIXED)"]
    for j, (window, level) in enumerate(zip(windows, levels), start=1):
        lines += [f"VW{j} W{j} 0 PWL(" + " ".join(f"{t:.6e} {v}" for t, v in window) + ")",
                  f"VL{j} L{j} 0 {level:.6f}"]
        terms.append(f"v(W{j})*v(L{j})")
    difference = " + ".join(terms)
    for pin, sign in (("INP", "+"), ("INM", "-")):
        lines += [f"B{pin} {pin}S 0 V = {converter.VCM_INPUT} {sign} 0.5*({difference})", f"R{pin} {pin}S {pin} 50"]
    return lines


def grid(timing):
    """A source that loads nothing and only sets breakpoints through each comparator
    evaluation, the unread one included. Without them the solver crossed the latch
    regeneration in two or three steps, so the latch voltages at a fixed time depended
    on where those steps fell. Each breakpoint restarts the step at a tenth of the
    spacing."""
    first, last, step = GRID
    points = [timing.sampling(n) + delay for n in range(COUNT) for delay in np.arange(first, last - step / 2, step)]
    pwl = " ".join(f"{t:.6e} {k % 2}" for k, t in enumerate(points))
    return [f"VGRID GRID 0 PWL(0 0 {pwl})", "RGRID GRID 0 1k"]


def placement(setting, timing):
    """Control lines that read the first round and set the second round's levels.

    Each comparator is read where its latch common mode first falls through LEVEL,
    before the latch has regenerated far, and again at the same delay in the conversion
    before, whose input lay 75 mV lower (40 mV for comparator 1). The second input is
    the first read divided by the slope between the two. The slopes differ by up to a
    factor of two between comparators of one sample. A read beyond LINEAR only gives a
    sign, so the second input then steps LIMIT the other way. The zero still moves by up
    to 4 mV after this read, so a second input is kept at least STEP from the threshold,
    or the two reads of a comparator near its threshold could not be told apart."""
    level = LEVEL * setting.vdd
    linear = LINEAR * setting.vdd
    lines = []
    for j, (n, threshold) in enumerate(zip(FIRST, converter.THRESHOLDS), start=1):
        xp, xm = latch_nodes(j)
        start = timing.sampling(n)
        below = fixed_inputs()[n - 1] - threshold
        lines += [f"let common = ({xp} + {xm})/2", f"let difference = {xp} - {xm}",
                  f"meas tran read when common={level:.4f} fall=1 from={start + GRID[0]:.4e} to={start + GRID[1]:.4e}",
                  "meas tran first find difference at=$&read", f"let before = read - {timing.period:.4e}",
                  "meas tran below find difference at=$&before", f"let slope = (first - below)/{-below:.4f}",
                  "let x = -first/slope", "if slope <= 0",
                  f"  echo \"error: comparator {j} reads $&first V at its threshold and $&below V {-below * 1e3:.0f} mV "
                  "below it\"", "end", f"if abs(first) > {linear:.4f}", f"  let x = -sgn(first)*{LIMIT}", "end",
                  f"if x > {LIMIT}", f"  let x = {LIMIT}", "end", f"if x < {-LIMIT}", f"  let x = {-LIMIT}", "end",
                  f"if abs(x) < {STEP}", "  if x < 0", f"    let x = {-STEP}", "  else", f"    let x = {STEP}", "  end",
                  "end", f"let level = {threshold:.6f} + x", f"alter vl{j} dc = $&level", f"echo \"level{j} = $&level\""]
    return lines


def control(setting, timing, stop):
    """Stops of the transient: the placement after the first round, and the switch to
    TIGHT through each evaluation and the comparator reset after it.

    At trtol=20 throughout, with breakpoints through the reads alone, the zeros lay up
    to 2.7 mV from a bisection on the decisions at reltol=1e-4, and trtol=7 throughout
    costs a quarter more (Converter benches: failures met during design, Comparator read
    from two saturated latches)."""
    steps = [(timing.sampling(FIRST[-1]) + GRID[1], placement(setting, timing))]
    for n in range(COUNT):
        steps.append((timing.sampling(n) + WINDOW[0], [f"option {TIGHT}"]))
        if n < COUNT - 1:
            steps.append((timing.sampling(n) + WINDOW[1], [f"option {LOOSE}"]))
    return converter.stepped(stop, [], sorted(steps, key=lambda step: step[0]))


def deck(setting, timing):
    stop = timing.sampling(COUNT - 1) + GRID[1]
    saved = " ".join([node for j in range(1, 8) for node in latch_nodes(j)] + [CLOCK])
    lines = [f"coarse comparator offsets at {setting.corner}", *converter.includes(setting),
             *converter.supplies(setting.vdd), *timing.clock(setting.vdd), *converter.front_controls(setting),
             *drive(timing), *converter.front_instance(), *grid(timing), converter.COARSE_OPTIONS,
             f".tran 100p {stop:.4e}", f".save {saved}", ".control", *control(setting, timing, stop),
             "set wr_singlescale", "set wr_vecnames", f"wrdata {RECORD} {saved}", "rusage time traniter tranpoints",
             ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def read_delay(record, timing, j, vdd):
    """Delay after the sampling edge at which comparator j is read, the same in both its
    conversions.

    The read starts where the latch common mode of the first conversion falls through
    LEVEL and ends where either latch difference reaches SWING, or where the comparator
    clock of either conversion starts to fall (0.9 VDD) at the deadline. The zero of the
    latch difference keeps moving by 1 to 2 mV for about 150 ps after LEVEL, so the
    latest read is the one nearest the decision."""
    xp, xm = (record[node] for node in latch_nodes(j))
    first, second = timing.sampling(FIRST[j - 1]), timing.sampling(SECOND[j - 1])
    delays = np.arange(GRID[0], GRID[1], 1e-12)
    for start in (first, second):
        clock = np.interp(start + delays, record.scale, record[CLOCK])
        reset = np.flatnonzero((clock < 0.9 * vdd) & (np.arange(delays.size) > np.argmax(clock > 0.9 * vdd)))
        if reset.size:
            delays = delays[:reset[0]]
    common = np.interp(first + delays, record.scale, (xp + xm) / 2)
    below = np.flatnonzero(common < LEVEL * vdd)
    if not below.size or below[0] == 0:
        raise ngspice.SimulationError(f"comparator {j}: the latch common mode does not fall through {LEVEL:g} VDD "
                                      f"between {GRID[0] * 1e9:g} and {GRID[1] * 1e9:g} ns after sampling")
    swing = np.maximum(np.abs(np.interp(first + delays, record.scale, xp - xm)),
                       np.abs(np.interp(second + delays, record.scale, xp - xm)))
    ended = np.flatnonzero((swing >= SWING * vdd) & (np.arange(delays.size) >= below[0]))
    return delays[ended[0]] if ended.size else delays[-1]


def zero(j, inputs, reads):
    """Zero of the line through a comparator's two reads.

    The reads should lie on both sides of the zero. A pair on one side is kept if the
    zero lies beyond it by at most NEAR times its spacing and by at most BEYOND, which
    holds the nearer read below three quarters of the farther one. Two reads on one
    side that have both regenerated give a line that can cross anywhere."""
    try:
        crossing = line_crossing(inputs, reads)
    except OffsetError as error:
        raise ngspice.SimulationError(f"comparator {j}: {error}") from None
    pair = (f"comparator {j}: latch reads {reads[0] * 1e3:+.1f} and {reads[1] * 1e3:+.1f} mV "
            f"at {inputs[0] * 1e3:+.1f} and {inputs[1] * 1e3:+.1f} mV")
    if (reads[1] - reads[0]) * (inputs[1] - inputs[0]) <= 0:
        raise ngspice.SimulationError(f"{pair} fall with a rising input")
    beyond = max(min(inputs) - crossing, crossing - max(inputs))
    if reads[0] * reads[1] > 0 and beyond > min(NEAR * abs(inputs[1] - inputs[0]), BEYOND):
        raise ngspice.SimulationError(f"{pair} lie on one side, too far from their zero at {crossing * 1e3:+.1f} mV")
    return crossing


def offsets(record, timing, vdd, levels):
    """Offset of each comparator, referred to the converter input: the zero of the
    line through its latch differences in its two conversions, read at the same delay
    after their sampling edges."""
    result = []
    for j, (first, second, threshold) in enumerate(zip(FIRST, SECOND, converter.THRESHOLDS), start=1):
        delay = read_delay(record, timing, j, vdd)
        xp, xm = (record[node] for node in latch_nodes(j))
        reads = [float(np.interp(timing.sampling(n) + delay, record.scale, xp - xm)) for n in (first, second)]
        inputs = [0.0, levels[j - 1] - threshold]
        result.append((zero(j, inputs, reads), delay, inputs[1], reads))
    return result


def main():
    setting = converter.Setting.from_environment()
    timing = converter.Timing()
    text, stop = deck(setting, timing)
    log, seconds = converter.run(setting, "cmp_offset", text)
    levels = ngspice.require(ngspice.read_figures(log), [f"level{j}" for j in range(1, 8)], "the placement")
    record = waveforms.read_wrdata(setting.folder / RECORD, stop_time=stop)
    for j, (offset, delay, second, reads) in enumerate(offsets(record, timing, setting.vdd, levels), start=1):
        print(f"# comparator {j}: read {delay * 1e9:.3f} ns after sampling, latch {reads[0] * 1e3:+.1f} mV "
              f"at the threshold and {reads[1] * 1e3:+.1f} mV at {second * 1e3:+.1f} mV")
        print(f"offset_mv = {offset * 1e3:.2f}")
    print(f"conversions = {COUNT}")
    print(f"seconds = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waveforms.WaveformError) as error:
        print(f"cmp_offset: {error}", file=sys.stderr)
        sys.exit(1)
