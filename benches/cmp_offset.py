import sys

import converter
from fagtwostepadc import ngspice

WINDOW = 0.032      # V, each side of the threshold
STEPS = 6           # 1 mV of resolution


def deck(setting, timing):
    """Bisection of all seven comparators in one ngspice run. Each step is one
    transient of seven conversions, conversion j-1 placing Vd at th_j + x_j, and the
    captured C[j] halves comparator j's interval."""
    stop = timing.capture(6) + 0.1e-9
    values = [f"{th}+p_x{j}" for j, th in enumerate(converter.THRESHOLDS, start=1)]
    lines = [f"coarse comparator offsets at {setting.corner}", *converter.includes(setting),
             *converter.supplies(setting.vdd), *timing.clock(setting.vdd),
             ".param " + " ".join(f"p_x{j}=0" for j in range(1, 8)),
             *converter.front_controls(setting), *converter.staircase(values, timing),
             *converter.front_instance(), converter.COARSE_OPTIONS, f".tran 100p {stop:.4e}",
             ".save " + " ".join(f"v(C{j})" for j in range(1, 8)), ".control"]
    for j in range(1, 8):
        lines += [f"let lo{j} = {-WINDOW}", f"let hi{j} = {WINDOW}"]
    for step in range(STEPS):
        for j in range(1, 8):
            lines += [f"let x{j} = (lo{j} + hi{j})/2", f"alterparam p_x{j} = $&x{j}"]
        lines += converter.transient(stop)
        for j in range(1, 8):
            lines += [f"meas tran decision find v(C{j}) at={timing.capture(j - 1):.4e}",
                      f"if decision > {setting.vdd / 2}", f"  let hi{j} = x{j}", "else", f"  let lo{j} = x{j}", "end"]
    for j in range(1, 8):
        lines += [f"let offset = 500*(lo{j} + hi{j})", "echo \"offset_mv = $&offset\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    setting = converter.Setting.from_environment()
    timing = converter.Timing()
    log, seconds = converter.run(setting, "cmp_offset", deck(setting, timing))
    offsets = [line for line in log.split("\n") if line.startswith("offset_mv")]
    if len(offsets) != 7:
        raise ngspice.SimulationError(f"{len(offsets)} offsets printed, not 7")
    print("\n".join(offsets))
    print(f"conversions = {7 * STEPS}")
    print(f"seconds = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as error:
        print(f"cmp_offset: {error}", file=sys.stderr)
        sys.exit(1)
