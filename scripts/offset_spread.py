"""Mean, sigma and 3 sigma of the offsets over a fixed-seed mismatch run.

Reads each sample's figures (post.log of the offset bench) under a
signoff sim output folder and prints, for each corner, the number of
samples, the mean, the sigma and mean -/+ 3 sigma of the low-pass offset
(offset_mv) and the band-pass offset (bp_offset_mv), and the largest
|mean +- 3 sigma| against the limit given. A sample that gave no figure is
listed, left out of the statistics, and fails the script; an unparsed line
fails it at once.

Usage: python3 scripts/offset_spread.py SIM_FOLDER [--limit 20]
"""

import argparse
import glob
import math
import os
import re
import sys

FIGURES = ("offset_mv", "bp_offset_mv")


def read(path):
    """A sample's figures, or None when the run gave none (its post.log is empty or absent)."""
    if not os.path.exists(path) or os.path.getsize(path) == 0:
        return None
    figures = {}
    for line in open(path):
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match:
            raise SystemExit(f"offset_spread: unparsed line in {path}: {line.rstrip()}")
        figures[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise SystemExit(f"offset_spread: {path} lacks {', '.join(missing)}")
    return figures


def reason(folder):
    """The first ngspice error of a run that gave no figure."""
    log = os.path.join(folder, "run.log")
    if os.path.exists(log):
        for line in open(log, errors="replace"):
            if line.startswith("Error"):
                return line.strip()
    return "no figure and no ngspice error in run.log"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--limit", type=float, default=20.0)
    args = parser.parse_args()

    corners, failed = {}, []
    for folder in glob.glob(os.path.join(args.folder, "spec", "offset", "*_sample_*")):
        corner, number = re.fullmatch(r"(.+)_sample_(\d+)", os.path.basename(folder)).groups()
        figures = read(os.path.join(folder, "post.log"))
        corners.setdefault(corner, {})[int(number)] = figures
        if figures is None:
            failed.append((corner, int(number), reason(folder)))
    if not corners:
        raise SystemExit(f"offset_spread: no samples under {args.folder}")

    print(f"{'corner':8s} {'figure':13s} {'samples':>7s} {'mean':>8s} {'sigma':>7s} {'mean-3s':>8s} {'mean+3s':>8s} {'worst':>7s}  within +-{args.limit:g} mV")
    worst_all = 0.0
    for corner in sorted(corners):
        samples = corners[corner]
        expected = set(range(1, max(samples) + 1))
        if set(samples) != expected:
            raise SystemExit(f"offset_spread: {corner} lacks samples {sorted(expected - set(samples))}")
        for name in FIGURES:
            values = [samples[number][name] for number in sorted(samples) if samples[number] is not None]
            count = len(values)
            mean = sum(values) / count
            sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
            low, high = mean - 3 * sigma, mean + 3 * sigma
            worst = max(abs(low), abs(high))
            worst_all = max(worst_all, worst)
            verdict = "yes" if worst <= args.limit else "no"
            print(f"{corner:8s} {name:13s} {count:7d} {mean:8.3f} {sigma:7.3f} {low:8.3f} {high:8.3f} {worst:7.3f}  {verdict}")
    print(f"worst |mean +- 3 sigma| = {worst_all:.3f} mV against {args.limit:g} mV")
    for corner, number, error in sorted(failed):
        print(f"no figure: {corner} sample {number}, left out above: {error}")
    if failed:
        return 1


if __name__ == "__main__":
    sys.exit(main())
