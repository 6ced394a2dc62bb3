import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_minutes(folder):
    """Time from the command or deck that signoff writes at a run's start to the log it
    writes at the end. A run is one ngspice thread, so under a full machine this is the
    run's core time."""
    starts = [path.stat().st_mtime for path in folder.glob("*.cmd")]
    logs = [path.stat().st_mtime for path in folder.glob("*.log")]
    if not starts or not logs:
        return None
    return max(0.0, max(logs) - min(starts)) / 60


def bench_costs(out):
    """(runs, minutes, longest) for each bench folder under out/spec, and the runs
    whose folder has no start or end stamp."""
    costs = defaultdict(lambda: [0, 0.0, 0.0])
    unread = []
    for folder in sorted(out.glob("spec/*/*")):
        if not folder.is_dir():
            continue
        minutes = run_minutes(folder)
        if minutes is None:
            unread.append(folder)
            continue
        entry = costs[folder.parent.name]
        entry[0] += 1
        entry[1] += minutes
        entry[2] = max(entry[2], minutes)
    return costs, unread


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("outs", nargs="+", type=Path, help="signoff output folders, such as build/signoff/NAME")
    args = parser.parse_args()

    total = 0.0
    missing = False
    print(f"{'configuration':16} {'bench':14} {'runs':>5} {'core-min':>9} {'longest':>8}")
    for out in args.outs:
        if not out.is_dir():
            print(f"cost: {out} does not exist", file=sys.stderr)
            missing = True
            continue
        costs, unread = bench_costs(out)
        for bench, (runs, minutes, longest) in sorted(costs.items(), key=lambda item: -item[1][1]):
            print(f"{out.name:16} {bench:14} {runs:5d} {minutes:9.1f} {longest:8.1f}")
            total += minutes
        for folder in unread:
            print(f"cost: {folder} has no start or end stamp, so its time is not counted", file=sys.stderr)
            missing = True
    print(f"core_minutes = {total:.1f}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
