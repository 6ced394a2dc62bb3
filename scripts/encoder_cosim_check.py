#!/usr/bin/env python3
import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fagtwostepadc import cosim, ngspice  # noqa: E402

DECK = ROOT / "benches" / "encoder_cosim_check.sp"
SAMPLES = ["reset"] + [str(n) for n in range(9)]


def main():
    parser = argparse.ArgumentParser(description="Run the encoder d_cosim check deck in plain ngspice.")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "cosim" / "check")
    args = parser.parse_args()

    # DECK WITH ROOT AND SUPPLY
    args.folder.mkdir(parents=True, exist_ok=True)
    cosim.write_subcircuit(args.folder)
    title, _, body = cosim.fill_root(DECK.read_text()).partition("\n")
    deck = args.folder / DECK.name
    deck.write_text(f"{title}\n.param vdd={args.vdd:g}\n{body}")

    # RUN AND READ
    start = time.monotonic()
    log = ngspice.run(deck, timeout=120)
    seconds = time.monotonic() - start
    figures = ngspice.read_figures(log)
    codes = ngspice.require(figures, [f"code_{tag}" for tag in SAMPLES], str(deck))
    errors, undecided = ngspice.require(figures, ["code_errors", "undecided_bits"], str(deck))

    print("codes read: " + " ".join(f"{code:.0f}" for code in codes))
    print(f"codes_checked = {len(codes)}")
    print(f"code_errors = {errors:.0f}")
    print(f"undecided_bits = {undecided:.0f}")
    print(f"ngspice_seconds = {seconds:.2f}")
    return 0 if errors == 0 and undecided == 0 else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (cosim.CosimError, ngspice.SimulationError) as error:
        print(f"encoder_cosim_check: {error}", file=sys.stderr)
        sys.exit(2)
