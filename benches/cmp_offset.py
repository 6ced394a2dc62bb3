import sys

import numpy as np

import converter
from fagtwostepadc import ngspice, waveforms
from fagtwostepadc.offset import OffsetError, line_crossing

LEAD = -0.075                       # V from the first threshold, not read
SPACER = -0.040                     # V from the first threshold, also the slope point of comparator 1
LIMIT = 0.045                       # V, largest second input from a threshold
GRID = (0.40e-9, 1.30e-9, 50e-12)   # after each sampling edge: first, last, step
RESET_GRID = (2.90e-9, 3.80e-9, 150e-12)
LEVEL = 0.55                        # latch common mode, in VDD, at the first read
SWING = 0.35                        # latch difference, in VDD, that ends the final read
LATE_STEP = 1.40e-9                 # after the spacer's sampling edge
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
    difference 0.28 V above the one read a conversion later, so no comparator is
    read in it. A comparator's previous decision moves its threshold through the
    charge it leaves in the latch, so the unread first conversion and the spacer lie below the first
    threshold and every read comparator comes from a decision down."""
    first = converter.THRESHOLDS[0]
    return [first + LEAD] + list(converter.THRESHOLDS) + [first + SPACER]


def drive(timing):
    """Inputs through 50 ohm per pin. The second round's levels are DC sources that the
    control section sets once the first round is read, each gated by a window with
    the same 100 ps edges as the fixed steps. Every step comes 0.5 ns after the
    sampling edge before it, as in converter.staircase, except the step into the
    second round, which waits until the spacer has been read."""
    def edge(n):
        return timing.sampling(n - 1) + (LATE_STEP if n == SECOND[0] else 0.5e-9)

    fixed = fixed_inputs()
    points = [(0.0, fixed[0])]
    for n in range(1, len(fixed) + 1):
        level = fixed[n] if n < len(fixed) else 0.0
        points += [(edge(n), points[-1][1]), (edge(n) + 100e-12, level)]
    lines = ["VFIXED FIXED 0 PWL(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"]
    terms = ["v(FIXED)"]
    for j, n in enumerate(SECOND, start=1):
        window = [(0.0, 0), (edge(n), 0), (edge(n) + 100e-12, 1)]
        if n + 1 < COUNT:
            window += [(edge(n + 1), 1), (edge(n + 1) + 100e-12, 0)]
        lines += [f"VW{j} W{j} 0 PWL(" + " ".join(f"{t:.6e} {v}" for t, v in window) + ")",
                  f"VL{j} L{j} 0 {converter.THRESHOLDS[j - 1]:.6f}"]
        terms.append(f"v(W{j})*v(L{j})")
    difference = " + ".join(terms)
    for pin, sign in (("INP", "+"), ("INM", "-")):
        lines += [f"B{pin} {pin}S 0 V = {converter.VCM_INPUT} {sign} 0.5*({difference})", f"R{pin} {pin}S {pin} 50"]
    return lines


def grid(timing):
    """A source that loads nothing and only sets breakpoints, through each comparator
    evaluation that is read and through each comparator reset that precedes one.

    At COARSE_OPTIONS the solver crosses the latch regeneration in two or three
    steps, so the latch voltages at a fixed time depend on where those steps fell,
    and a bisection on comparator 7 settled 9 mV away from one at OPTIONS. In the
    reset the same coarse steps left the latch's NP and NM 8 mV apart instead of
    1.5 mV, which moved the next threshold by about 1.3 mV. Each breakpoint restarts
    the step at a tenth of the spacing."""
    def times(window, n):
        first, last, step = window
        return [timing.sampling(n) + delay for delay in np.arange(first, last + step / 2, step)]

    points = []
    for n in range(COUNT):
        points += times(GRID, n) if n > 0 else []
        points += times(RESET_GRID, n) if n < COUNT - 1 else []
    pwl = " ".join(f"{t:.6e} {k % 2}" for k, t in enumerate(points))
    return [f"VGRID GRID 0 PWL(0 0 {pwl})", "RGRID GRID 0 1k"]


def placement(setting, timing):
    """Control lines that read the first round and set the second round's levels. Each
    comparator's second input is its first read divided by comparator 1's slope
    between the spacer and its first conversion, which differs from the others' by
    10 to 20 percent, so the second input lands within a few millivolts of the
    threshold."""
    level = LEVEL * setting.vdd
    spacer_after = timing.sampling(8) - timing.sampling(1)
    lines = [f"stop when time = {timing.sampling(8) + GRID[1] + 50e-12:.6e}", "run"]
    for j, n in enumerate(FIRST, start=1):
        xp, xm = latch_nodes(j)
        start = timing.sampling(n)
        lines += [f"let common{j} = ({xp} + {xm})/2", f"let difference{j} = {xp} - {xm}",
                  f"meas tran read{j} when common{j}={level:.4f} fall=1 from={start + GRID[0]:.4e} "
                  f"to={start + GRID[1]:.4e}",
                  f"meas tran first{j} find difference{j} at=$&read{j}"]
    lines += [f"let spacer_read = read1 + {spacer_after:.4e}", "meas tran spacer find difference1 at=$&spacer_read",
              f"let slope = (first1 - spacer)/{-SPACER}", "if slope <= 0",
              "  echo \"error: comparator 1 reads $&first1 V at its threshold and $&spacer V below it\"", "end"]
    for j, threshold in enumerate(converter.THRESHOLDS, start=1):
        lines += [f"let x = -first{j}/slope", f"if x > {LIMIT}", f"  let x = {LIMIT}", "end",
                  f"if x < {-LIMIT}", f"  let x = {-LIMIT}", "end", f"let level = {threshold:.6f} + x",
                  f"alter vl{j} dc = $&level", f"echo \"level{j} = $&level\""]
    return lines + ["resume"]


def deck(setting, timing):
    stop = timing.sampling(COUNT - 1) + GRID[1] + 50e-12
    saved = " ".join([node for j in range(1, 8) for node in latch_nodes(j)] + [CLOCK])
    lines = [f"coarse comparator offsets at {setting.corner}", *converter.includes(setting),
             *converter.supplies(setting.vdd), *timing.clock(setting.vdd), *converter.front_controls(setting),
             *drive(timing), *converter.front_instance(), *grid(timing), converter.COARSE_OPTIONS,
             f".tran 100p {stop:.4e}", f".save {saved}", ".control", *placement(setting, timing),
             "set wr_singlescale", "set wr_vecnames", f"wrdata {RECORD} {saved}", "rusage time traniter tranpoints",
             ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def read_delay(record, timing, j, vdd):
    """Delay after the sampling edge at which comparator j is read, the same in both its
    conversions.

    The read starts where the latch common mode of the first conversion falls through
    LEVEL and ends where either latch difference reaches SWING, or at the last forced
    time point. With mismatch the zero of the latch difference still moved by up to
    3 mV for 100 ps after LEVEL, as the cross-coupled PMOS pair took over, and the
    zero at the end of the read agreed with a bisection on the decisions at OPTIONS
    within 1 mV.

    The comparators reset at the deadline, before the end of the grid, and the reset
    pulls both latch nodes up at once, so the read also ends where the comparator clock
    of either conversion starts to fall (0.9 VDD)."""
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


def offsets(record, timing, vdd, levels):
    """Offset of each comparator, referred to the converter input: the zero of the
    line through its latch differences in its two conversions, read at the same delay
    after their sampling edges. The second input lies within a few millivolts of the
    zero, so the curvature of the first read hardly moves it."""
    result = []
    for j, (first, second, threshold) in enumerate(zip(FIRST, SECOND, converter.THRESHOLDS), start=1):
        delay = read_delay(record, timing, j, vdd)
        xp, xm = (record[node] for node in latch_nodes(j))
        reads = [float(np.interp(timing.sampling(n) + delay, record.scale, xp - xm)) for n in (first, second)]
        inputs = [0.0, levels[j - 1] - threshold]
        try:
            zero = line_crossing(inputs, reads)
        except OffsetError as error:
            raise ngspice.SimulationError(f"comparator {j}: {error}") from None
        result.append((zero, delay, inputs[1], reads))
    return result


def main():
    setting = converter.Setting.from_environment()
    timing = converter.Timing()
    text, stop = deck(setting, timing)
    log, seconds = converter.run(setting, "cmp_offset", text)
    levels = ngspice.require(ngspice.read_figures(log), [f"level{j}" for j in range(1, 8)], "the placement")
    record = waveforms.read_wrdata(setting.folder / RECORD, stop_time=stop)
    for j, (zero, delay, second, reads) in enumerate(offsets(record, timing, setting.vdd, levels), start=1):
        print(f"# comparator {j}: read {delay * 1e9:.3f} ns after sampling, latch {reads[0] * 1e3:+.1f} mV "
              f"at the threshold and {reads[1] * 1e3:+.1f} mV at {second * 1e3:+.1f} mV")
        print(f"offset_mv = {zero * 1e3:.2f}")
    print(f"conversions = {COUNT}")
    print(f"seconds = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waveforms.WaveformError) as error:
        print(f"cmp_offset: {error}", file=sys.stderr)
        sys.exit(1)
