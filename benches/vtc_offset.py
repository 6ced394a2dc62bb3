import sys

import converter
from fagtwostepadc import ngspice
from fagtwostepadc.codes import LSB

# Each VTC's own crossing seen through the converter input, with the coarse code
# that puts it there: r = -8 LSB at k = 0, r = 0 at k = 4, r = +8 LSB at k = 7.
NOMINAL = {"lo": -36 * LSB, "mid": 4 * LSB, "hi": 36 * LSB}
SPREAD = {"untrimmed": 0.012, "trimmed": 0.004}   # V, inputs each side of the nominal crossing


def latch_inputs(vtc):
    i = converter.OWN_LATCH[vtc]
    return f"xdut.xfine.a{i}", f"xdut.xfine.b{i}"


def measure_round(setting, timing, spread):
    """One transient of six conversions, two per VTC at x - spread and x + spread
    about its current estimate x_<vtc>; each VTC's crossing estimate becomes the
    zero of its latch-input time difference t_B - t_A, interpolated linearly."""
    stop = timing.capture(5) + 0.1e-9
    lines = converter.transient(stop)
    for slot, vtc in enumerate(converter.VTCS):
        a, b = latch_inputs(vtc)
        for side in (0, 1):
            n = 2 * slot + side
            window = f"from={timing.sampling(n) + 0.5e-9:.4e} to={timing.capture(n):.4e}"
            lines += [f"meas tran ta{side} when v({a})={setting.vdd / 2} cross=1 {window}",
                      f"meas tran tb{side} when v({b})={setting.vdd / 2} cross=1 {window}",
                      f"let dt{side} = tb{side} - ta{side}"]
        lines += [f"let lower = x_{vtc} - {spread}", f"let upper = x_{vtc} + {spread}",
                  f"let x_{vtc} = lower - dt0*(upper - lower)/(dt1 - dt0)",
                  f"let g_{vtc} = (dt1 - dt0)/(upper - lower)"]
    return lines


def set_inputs(spread):
    lines = []
    for slot, vtc in enumerate(converter.VTCS):
        lines += [f"let v0 = {NOMINAL[vtc]} + x_{vtc} - {spread}", f"let v1 = {NOMINAL[vtc]} + x_{vtc} + {spread}",
                  f"alterparam p_v{2 * slot} = $&v0", f"alterparam p_v{2 * slot + 1} = $&v1"]
    return lines


def crossings(setting, timing, label):
    lines = ["setplot const"] + [f"let x_{vtc} = 0" for vtc in converter.VTCS]
    lines += set_inputs(SPREAD[label]) + measure_round(setting, timing, SPREAD[label])
    for vtc in converter.VTCS:
        lines += [f"let offset = 1000*x_{vtc}", f"echo \"{label}_mv = $&offset\"",
                  f"let gain = 1e9*g_{vtc}", f"echo \"# {vtc} {label} slope ps per mV at the input = $&gain\""]
    return lines


def deck(setting, timing):
    stop = timing.capture(5) + 0.1e-9
    levels = converter.Controls().levels()
    del levels["CALUP"], levels["CALDN"]
    saved = ["v(CAP)"]
    for vtc in converter.VTCS:
        saved += [f"v({node})" for node in latch_inputs(vtc)] + [f"v(F{converter.OWN_LATCH[vtc]})"]
    lines = [f"VTC offsets at {setting.corner}", *converter.includes(setting), *converter.supplies(setting.vdd),
             *timing.clock(setting.vdd), ".param " + " ".join(f"p_v{n}=0" for n in range(6)),
             *converter.controls(setting, levels, parametric=True), *converter.implant(setting, timing),
             *converter.staircase([f"p_v{n}" for n in range(6)], timing), *converter.core_instance(),
             *converter.logic_loads(), converter.OPTIONS, f".tran 100p {stop:.4e}", ".save " + " ".join(saved),
             ".control"]

    # UNTRIMMED
    lines += crossings(setting, timing, "untrimmed")

    # SEARCH
    # The calibration holds the converter input at common mode.
    lines += [f"alterparam p_v{n} = 0" for n in range(6)]
    lines += converter.search_control(setting, timing)

    # TRIMMED
    lines += crossings(setting, timing, "trimmed")
    lines += [".endc", ".end"]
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
    print(f"seconds = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as error:
        print(f"vtc_offset: {error}", file=sys.stderr)
        sys.exit(1)
