import math
import subprocess
import sys

import converter
from fagtwostepadc import ngspice

CONVERSIONS = 32
CYCLES = 5          # input cycles in the record, coprime with CONVERSIONS
AMPLITUDE = 0.3     # V, differential peak


def deck(setting, timing):
    """The whole converter at 200 MS/s on a full-scale sine, one warm-up conversion
    and 32 measured; averages each supply's delivered power over the 32."""
    start = timing.sampling(1) - timing.period / 2
    stop = start + CONVERSIONS * timing.period
    frequency = CYCLES / (CONVERSIONS * timing.period)
    levels = converter.Controls().levels()
    sources = ["VVDD"] + [f"V{name}S" for name in converter.REFERENCES]
    lines = [f"power at {setting.corner}", *converter.includes(setting), *converter.supplies(setting.vdd),
             *timing.clock(setting.vdd), *converter.controls(setting, levels),
             f"VINPS INPS 0 SIN({converter.VCM_INPUT} {AMPLITUDE / 2} {frequency:.6e})", "RINP INPS INP 50",
             f"VINMS INMS 0 SIN({converter.VCM_INPUT} {-AMPLITUDE / 2} {frequency:.6e})", "RINM INMS INM 50",
             *converter.core_instance(), *converter.logic_loads(), converter.COARSE_OPTIONS,
             f".tran 100p {stop:.4e}", ".save " + " ".join(f"i({source})" for source in sources), ".control", "run"]
    for source in sources:
        lines += [f"meas tran current avg i({source}) from={start:.4e} to={stop:.4e}",
                  f"let power = -1000*current*{source_voltage(setting, source)}",
                  f"echo \"{source.lower()}_mw = $&power\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def source_voltage(setting, source):
    if source == "VVDD":
        return setting.vdd
    return converter.REFERENCES[source[1:-1]]


def logic_power():
    result = subprocess.run([sys.executable, str(converter.ROOT / "scripts" / "logic_power.py")],
                            capture_output=True, text=True, cwd=converter.ROOT)
    if result.returncode != 0:
        raise ngspice.SimulationError(f"logic power estimate failed:\n{result.stdout}{result.stderr}")
    figures = ngspice.read_figures(result.stdout)
    return ngspice.require(figures, ["logic_power_stock_liberty_mw"], "logic_power.py")[0]


def main():
    setting = converter.Setting.from_environment()
    timing = converter.Timing()
    log, seconds = converter.run(setting, "power", deck(setting, timing))
    figures = ngspice.read_figures(log)
    names = ["vvdd_mw"] + [f"v{name.lower()}s_mw" for name in converter.REFERENCES]
    analog = sum(ngspice.require(figures, names, "the power deck"))
    logic = logic_power()
    for name in names:
        print(f"{name} = {figures[name]:.4f}")
    print(f"analog_mw = {analog:.4f}")
    print(f"logic_estimate_mw = {logic:.4f}")
    print(f"power_mw = {analog + logic:.4f}")
    print("# the logic share is an estimate from synthesis and OpenSTA with the stock Liberty, without wiring")
    print(f"seconds = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
