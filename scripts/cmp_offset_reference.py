import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cmp_offset  # noqa: E402
import converter  # noqa: E402
from fagtwostepadc import ngspice  # noqa: E402

OPTIONS = ".option method=gear reltol=1e-4 trtol=7"
LEAD = -0.075         # V from the first threshold, in the unread conversion
SPACER = -0.040       # V from the first threshold, after each round
DECISION = 3.5e-9     # after the sampling edge, while C holds the decision


# CONVERSIONS
# 0 unread, then each round reads comparators 1 to 7 in turn and ends with a spacer below
# the first threshold, so every comparator comes from a decision down as in the offset bench

def conversion(round_index, j):
    return 8 * round_index + j


def count(rounds):
    return 8 * rounds + 1


def drive(timing, centers, rounds):
    def edge(n):
        return timing.sampling(n - 1) + 0.5e-9

    first = converter.THRESHOLDS[0]
    fixed = [first + LEAD] + [0.0] * (count(rounds) - 1)
    for r in range(rounds - 1):
        fixed[conversion(r, 8)] = first + SPACER
    points = [(0.0, fixed[0])]
    for n in range(1, count(rounds)):
        points += [(edge(n), points[-1][1]), (edge(n) + 100e-12, fixed[n])]
    windows = []
    for j in range(1, 8):
        window = [(0.0, 0)]
        for r in range(rounds):
            n = conversion(r, j)
            window += [(edge(n), 0), (edge(n) + 100e-12, 1), (edge(n + 1), 1), (edge(n + 1) + 100e-12, 0)]
        windows.append(window)
    levels = [threshold + center for threshold, center in zip(converter.THRESHOLDS, centers)]
    return cmp_offset.gated_inputs(points, windows, levels)


def bisection(setting, timing, centers, span, rounds):
    """A decision up (C high) moves the upper end of the bracket down to the trial input."""
    start = [f"let low{j} = {center - span:.6f}" for j, center in enumerate(centers, start=1)]
    start += [f"let high{j} = {center + span:.6f}" for j, center in enumerate(centers, start=1)]
    start += [f"let trial{j} = {center:.6f}" for j, center in enumerate(centers, start=1)]
    steps = []
    for r in range(rounds):
        lines = []
        for j, threshold in enumerate(converter.THRESHOLDS, start=1):
            at = timing.sampling(conversion(r, j)) + DECISION
            lines += [f"meas tran decision{j} find v(C{j}) at={at:.5e}",
                      f"if decision{j} > {setting.vdd / 2}", f"  let high{j} = trial{j}", "else",
                      f"  let low{j} = trial{j}", "end", f"let trial{j} = (low{j} + high{j})/2",
                      f"let level = {threshold:.6f} + trial{j}", f"alter vl{j} dc = $&level"]
        if r == rounds - 1:
            for j in range(1, 8):
                lines += [f"echo \"bracket{j} = $&low{j} $&high{j}\"", f"let middle = 1000*trial{j}",
                          f"echo \"reference{j} = $&middle\""]
        steps.append((timing.sampling(conversion(r, 7)) + DECISION + 50e-12, lines))
    return start, steps


def deck(setting, timing, centers, span, rounds):
    stop = timing.sampling(conversion(rounds - 1, 7)) + DECISION + 0.1e-9
    start, steps = bisection(setting, timing, centers, span, rounds)
    saved = " ".join(f"v(C{j})" for j in range(1, 8))
    lines = [f"coarse comparator decisions at {setting.corner}", *converter.includes(setting),
             *converter.supplies(setting.vdd), *timing.clock(setting.vdd), *converter.front_controls(setting),
             *drive(timing, centers, rounds), *converter.front_instance(), OPTIONS, f".tran 50p {stop:.4e}", f".save {saved}",
             ".control", *converter.stepped(stop, start, steps), "rusage time traniter tranpoints", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bench_offsets(folder):
    """offset_mv lines of the offset bench's own run in the same sample folder."""
    log = folder / "command.log"
    if not log.exists():
        return None
    values = [float(v) for v in re.findall(r"^offset_mv = (\S+)$", log.read_text(), re.MULTILINE)]
    return values if len(values) == 7 else None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("samples", nargs="+", type=Path, help="sample folders of a signoff cmp_offset run")
    parser.add_argument("--limit", type=float, default=1.0, help="mV allowed between bench and reference")
    parser.add_argument("--span", type=float, default=32.0, help="mV either side of the start")
    parser.add_argument("--rounds", type=int, default=8)
    parser.add_argument("--centered", action="store_true", help="start at the bench's offsets, not at the thresholds")
    args = parser.parse_args()

    failed = False
    for folder in args.samples:
        header = (folder / "header.spice").read_text()
        corner = re.search(r"^\* (\S+) sample", header, re.MULTILINE)
        vdd = re.search(r"^\.param vdd=(\S+)", header, re.MULTILINE)
        if not corner or not vdd:
            raise SystemExit(f"{folder}: header.spice names no corner or supply")
        reference = folder / "reference"
        reference.mkdir(exist_ok=True)
        setting = converter.Setting(corner=corner[1], vdd=float(vdd[1]), folder=reference,
                                    header=folder / "header.spice", netlist=folder / "cells.spice")
        bench = bench_offsets(folder)
        if args.centered and bench is None:
            raise SystemExit(f"{folder}: no bench offsets to start from")
        centers = [value * 1e-3 for value in bench] if args.centered else [0.0] * 7
        span = args.span * 1e-3
        text = deck(setting, converter.Timing(), centers, span, args.rounds)
        log, seconds = converter.run(setting, "cmp_decisions", text, minutes=180)
        figures = ngspice.read_figures(log)
        brackets = re.findall(r"^bracket(\d) = (\S+) (\S+)$", log, re.MULTILINE)
        values = ngspice.require(figures, [f"reference{j}" for j in range(1, 8)], "the bisection")
        print(f"{folder}: {seconds:.0f} s")
        for (j, low, high), value, center in zip(brackets, values, centers):
            if min(abs(float(low) - center + span), abs(float(high) - center - span)) < 1e-6:
                print(f"  comparator {j}: the bisection ran to the end of its span")
                failed = True
            line = f"  comparator {j}: reference {value:+.2f} mV, bracket {float(high) - float(low):.2e} V"
            if bench:
                error = bench[int(j) - 1] - value
                line += f", bench {bench[int(j) - 1]:+.2f} mV, difference {error:+.2f} mV"
                failed |= abs(error) > args.limit
            print(line)
        if len(brackets) != 7:
            print(f"  {len(brackets)} brackets in the log")
            failed = True
        if bench is None:
            print("  no bench offsets to compare")
            failed = True
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
