#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SAMPLE = re.compile(r"^# sample (\d+): vd\s+([-+\d.]+) mV\s+k (\d)\s+m\s+(\d+)\s+code\s+(\d+)\s+ideal\s+(\d+)")


def ramp_samples(log):
    rows = [SAMPLE.match(line) for line in Path(log).read_text().split("\n")]
    rows = [(float(m[2]), int(m[5]), int(m[6])) for m in rows if m]
    if not rows:
        sys.exit(f"{log}: no '# sample' lines from the ramp bench")
    return rows


def ramp_plot(log, output, title):
    rows = ramp_samples(log)
    vd = [row[0] for row in rows]
    figure, (codes, errors) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True,
                                           gridspec_kw={"height_ratios": [2, 1]})
    codes.step(vd, [row[2] for row in rows], where="mid", color="0.6", label="ideal")
    codes.plot(vd, [row[1] for row in rows], ".", markersize=3, label="converter")
    codes.set_ylabel("code")
    codes.legend(loc="upper left")
    codes.set_title(title, fontsize=10)
    errors.plot(vd, [row[1] - row[2] for row in rows], ".", markersize=3)
    errors.axhline(1, color="0.6", linewidth=0.8)
    errors.axhline(-1, color="0.6", linewidth=0.8)
    errors.set_ylim(-2.5, 2.5)
    errors.set_ylabel("code - ideal")
    errors.set_xlabel("differential input (mV)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from bench logs.")
    parser.add_argument("ramp_log", help="command.log of a ramp run")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--title", default="128-sample ramp, 200 MS/s, tt, schematic")
    args = parser.parse_args()
    ramp_plot(args.ramp_log, args.output, args.title)


if __name__ == "__main__":
    main()
