#!/usr/bin/env python3
"""Spread of f3 T_h over the mismatch samples of tuning runs, by corner and code."""

import argparse
import statistics
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from texvell.measure import BENCHES, MeasureError, tuning_figures  # noqa: E402

LIMIT_PCT = 5.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="signoff sim's --out folder")
    parser.add_argument("--samples", type=int, required=True, help="samples each corner and code must have")
    args = parser.parse_args(argv)

    groups = defaultdict(list)
    failures = []
    # signoff sim also runs each corner and code with nominal devices, in a folder without _sample_
    folders = sorted(path.parent for path in Path(args.runs).glob("spec/tuning/*_sample_*/run.log"))
    for folder in folders:
        # signoff sim names a sample's folder CORNER_code_CODE_sample_N
        corner = folder.name.split("_code_")[0]
        try:
            run = tuning_figures(folder, BENCHES["tuning"])
        except MeasureError as error:
            failures.append(f"{folder}: {error}")
            continue
        groups[(corner, run["code"])].append(run["fth"])

    print(f"{'corner':<8} {'code':>4} {'samples':>7} {'mean_fth':>9} {'sigma_pct':>9} {'3sigma_pct':>10}  verdict")
    status = 0
    for (corner, code), values in sorted(groups.items()):
        mean = statistics.fmean(values)
        spread = 3 * 100 * statistics.stdev(values) / mean if len(values) > 1 else float("nan")
        verdict = "met" if len(values) == args.samples and spread <= LIMIT_PCT else "missed"
        if len(values) != args.samples:
            verdict = f"missed ({len(values)} of {args.samples} samples)"
        status |= verdict != "met"
        print(f"{corner:<8} {code:>4} {len(values):>7} {mean:>9.4f} {spread / 3:>9.3f} {spread:>10.3f}  {verdict}")
    for failure in failures:
        print(f"# no figure: {failure}")
    if not groups:
        print("# no tuning run found")
        status = 1
    return 1 if status or failures else 0


if __name__ == "__main__":
    sys.exit(main())
