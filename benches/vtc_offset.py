import sys

import converter
from fagtwostepadc import ngspice
from fagtwostepadc.codes import LSB

# Each VTC's own crossing seen through the converter input, with the coarse code
# that puts it there: r = -8 LSB at k = 0, r = 0 at k = 4, r = +8 LSB at k = 7.
NOMINAL = {"lo": -36 * LSB, "mid": 4 * LSB, "hi": 36 * LSB}
SPREAD = 0.020       # V, untrimmed inputs each side of the nominal crossing

# The search and the trimmed reads run at reltol=1e-4, which is within 2.4 ps of
# reltol=5e-5 in the latch-input time differences. At the converter setting the search
# decided bits on up to 6.4 ps of solver error, about 3 mV at the converter input, and
# left codes a step away (bench failure notes). The untrimmed reads keep that setting.
FINE_OPTIONS = "option reltol=1e-4 trtol=7"

# CONVERSIONS OF THE ONE TRANSIENT
# Two untrimmed reads per VTC, the search with its own stops, then one trimmed read per
# VTC at its nominal crossing. One power-up and warm-up serve all of them.
SEARCH_FIRST = 2 * len(converter.VTCS)
TRIMMED_FIRST = SEARCH_FIRST + 4 * len(converter.VTCS)
COUNT = TRIMMED_FIRST + len(converter.VTCS)


def latch_inputs(vtc):
    i = converter.OWN_LATCH[vtc]
    return f"xdut.xfine.a{i}", f"xdut.xfine.b{i}"


def inputs():
    """Differential input of every conversion: two about each nominal crossing for the
    untrimmed reads, common mode for the search, whose sampling switches stay off, and
    the nominal crossing for the trimmed reads."""
    values = [0.0] * COUNT
    for slot, vtc in enumerate(converter.VTCS):
        values[2 * slot] = NOMINAL[vtc] - SPREAD
        values[2 * slot + 1] = NOMINAL[vtc] + SPREAD
        values[TRIMMED_FIRST + slot] = NOMINAL[vtc]
    return values


def time_difference(setting, timing, vtc, n, name):
    """t_B - t_A at the VTC's own latch in conversion n. The window opens after the previous
    conversion's latch inputs have returned, which at ss_cold is up to 0.6 ns after the
    sampling edge, and closes at the latest CAP."""
    a, b = latch_inputs(vtc)
    window = f"from={timing.sampling(n) + 1.0e-9:.4e} to={timing.capture(n):.4e}"
    return [f"meas tran ta when v({a})={setting.vdd / 2} cross=1 {window}",
            f"meas tran tb when v({b})={setting.vdd / 2} cross=1 {window}", f"let {name} = tb - ta"]


def crossings(setting, timing):
    """Each VTC's crossing is the zero of its latch-input time difference. Untrimmed, it
    is interpolated between the two reads; trimmed, it is taken from the one read and the
    untrimmed slope, which the trim changes by a few percent of an offset already within
    a few millivolts."""
    lines = []
    for slot, vtc in enumerate(converter.VTCS):
        lines += time_difference(setting, timing, vtc, 2 * slot, "dt0")
        lines += time_difference(setting, timing, vtc, 2 * slot + 1, "dt1")
        lines += time_difference(setting, timing, vtc, TRIMMED_FIRST + slot, "dtt")
        lines += [f"let slope = (dt1 - dt0)/{2 * SPREAD}",
                  f"let untrimmed = 1000*({-SPREAD} - dt0/slope)", "let trimmed = -1000*dtt/slope",
                  "echo \"untrimmed_mv = $&untrimmed\"", "echo \"trimmed_mv = $&trimmed\"",
                  "let gain = 1e9*slope", f"echo \"# {vtc} slope ps per mV at the input = $&gain\""]
    return lines


def deck(setting, timing):
    stop = timing.capture(COUNT - 1) + 0.1e-9
    start, steps = converter.search_steps(setting, timing, SEARCH_FIRST)
    steps.insert(0, (timing.sampling(SEARCH_FIRST) - 1.0e-9, [FINE_OPTIONS]))
    saved = ["v(CAP)"]
    for vtc in converter.VTCS:
        saved += [f"v({node})" for node in latch_inputs(vtc)] + [f"v(F{converter.OWN_LATCH[vtc]})"]
    lines = [f"VTC offsets at {setting.corner}", *converter.includes(setting, sliced=True), *converter.supplies(setting.vdd),
             *timing.clock(setting.vdd), *converter.search_sources(setting, timing, COUNT, SEARCH_FIRST),
             *converter.staircase(inputs(), timing), *converter.core_instance(sliced=True),
             *converter.logic_loads(sliced=True),
             converter.OPTIONS, f".tran 100p {stop:.4e}",
             ".save " + " ".join(saved), ".control", *converter.stepped(stop, start, steps),
             *crossings(setting, timing),
             "rusage totiter", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    setting = converter.Setting.from_environment()
    timing = converter.Timing()
    log, seconds = converter.run(setting, "vtc_offset", deck(setting, timing), minutes=55)
    figures = [line for line in log.split("\n") if line.startswith(("untrimmed_mv", "trimmed_mv", "# "))
               or line.startswith(tuple(f"trim_{vtc} =" for vtc in converter.VTCS))]
    if sum(line.startswith("untrimmed_mv") for line in figures) != 3 or \
            sum(line.startswith("trimmed_mv") for line in figures) != 3:
        raise ngspice.SimulationError("the deck did not print three untrimmed and three trimmed offsets")
    print("\n".join(figures))
    print(f"conversions = {COUNT}")
    print(f"seconds = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as error:
        print(f"vtc_offset: {error}", file=sys.stderr)
        sys.exit(1)
