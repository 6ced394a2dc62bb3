"""Block benches at the crossed corners that the locked corners leave out.

The locked corners pair slow transistors with slow passives and fast with fast. Here each
block deck runs once, without mismatch, where the specification's ranges allow other
pairings. Figures are printed against the project's own rows for the same figure. This is
a design sweep, not a sign-off: the kit models and cells are included directly and the
limits are read from the converter's configuration and its locked limits.
"""
import argparse
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fagtwostepadc import ngspice  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BENCHES = ["bootstrap", "clkgen", "cmp_block", "srlatch", "tdi", "vtc_gain", "vtc_boost"]

# name: transistors, resistors, capacitors, temperature, supply
CROSSINGS = {
    "ss_cold_high": ("ss", "wcs", "wcs", -40, 1.32),
    "ff_hot_low": ("ff", "bcs", "bcs", 85, 1.08),
    "ff_slow_passives": ("ff", "wcs", "wcs", -40, 1.32),
    "ss_fast_passives": ("ss", "bcs", "bcs", 85, 1.08),
    "sf": ("sf", "typ", "typ", 27, 1.20),
    "fs": ("fs", "typ", "typ", 27, 1.20),
}


def header(crossing):
    mos, res, cap, temp, vdd = CROSSINGS[crossing]
    models = MODELS / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{mos}", f".lib {models}/cornerMOShv.lib mos_{mos}",
        f".lib {models}/cornerRES.lib res_{res}", f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_typ", f".lib {models}/cornerDIO.lib dio_tt",
        f".temp {temp}", f".param vdd={vdd}", ""])


def rows():
    """The rows of the configuration and its locked limits, by bench and figure name."""
    specs = []
    for name in ("fagtwostepadc.toml", "fagtwostepadc.limits.toml"):
        specs += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    limits = {}
    for spec in specs:
        if "figure" not in spec:
            continue
        bench, _, figure = spec["figure"].partition(".")
        limits[(bench, figure)] = (spec["name"], spec.get("min"), spec.get("max"))
    return limits


def run(bench, crossing, folder):
    work = folder / crossing / bench
    work.mkdir(parents=True, exist_ok=True)
    osdi = MODELS / "osdi"
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                     + "".join(f"osdi {osdi}/{name}.osdi\n" for name in
                                               ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))
                                     + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    (work / "header.spice").write_text(header(crossing))
    cells = [(ROOT / "circuit" / f"{cell}.spice").read_text() for cell in
             ("bootstrap", "cdac_half", "cmp", "dacctl", "clkgen", "vtc_trim", "vtc_lo", "vtc_mid",
              "vtc_hi", "tdi", "srlatch")]
    (work / "cells.spice").write_text("\n".join(cells) + f"\n.include {CELLS}\n")
    title, _, body = (ROOT / "benches" / f"{bench}.sp").read_text().partition("\n")
    (work / "deck.sp").write_text(f"{title}\n.include header.spice\n.include cells.spice\n{body}")
    try:
        return ngspice.read_figures(ngspice.run(work / "deck.sp", timeout=1800)), None
    except ngspice.SimulationError as error:
        return {}, str(error)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build/crossed"))
    parser.add_argument("--benches", nargs="+", default=BENCHES, choices=BENCHES)
    args = parser.parse_args()
    folder = Path(args.out)
    limits = rows()
    cases = [(bench, crossing) for crossing in CROSSINGS for bench in args.benches]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda case: run(*case, folder), cases))

    failed = 0
    lines = ["| crossing | bench | row | figure | limit | status |", "|---|---|---|---|---|---|"]
    for (bench, crossing), (figures, error) in zip(cases, results):
        if error:
            failed += 1
            lines.append(f"| {crossing} | {bench} | | | | run failed: {error} |")
            continue
        for (row_bench, figure), (name, low, high) in limits.items():
            if row_bench != bench:
                continue
            if figure not in figures:
                failed += 1
                lines.append(f"| {crossing} | {bench} | {name} | missing | | failed |")
                continue
            value = figures[figure]
            met = (low is None or value >= low) and (high is None or value <= high)
            failed += not met
            limit = f">= {low:g}" if low is not None else f"<= {high:g}"
            lines.append(f"| {crossing} | {bench} | {name} | {value:.4g} | {limit} | {'met' if met else 'missed'} |")
    report = "\n".join(lines)
    (folder / "report.md").write_text(report + "\n")
    print(report)
    print(f"crossed corners: {failed} of the figures above missed or failed")


if __name__ == "__main__":
    main()
