#!/usr/bin/env python3
"""Check the datasheet codes against the worst-corner code-pair search."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rodlink import codes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow_cold", "fast_hot"]
TOLERANCE = 0.01


def judge(table, a_index, b_index, tolerance=TOLERANCE):
    """(passed, eye_frac at the given codes, best eye_frac, best a_index, best b_index) of an eye_frac table."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or not np.all(np.isfinite(table)):
        raise ValueError("the eye_frac table must be a finite table of code pairs")
    if not (0 <= a_index < table.shape[0] and 0 <= b_index < table.shape[1]):
        raise ValueError(f"codes a_index {a_index}, b_index {b_index} are outside the table")
    row, column = codes.best(table)
    best = float(table[row, column])
    committed = float(table[a_index, b_index])
    return best - committed <= tolerance, committed, best, row, column


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="run folder holding precursor_ac/CORNER and postcursor_ac/CORNER")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--codes", type=Path, default=ROOT / "benches" / "datasheet_codes.inc")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE)
    parser.add_argument("--order", type=int, default=9)
    parser.add_argument("--polarity", type=int, choices=[-1, 1], default=-1)
    args = parser.parse_args(argv)

    # Read the committed codes, then search every pair at every corner as make datasheet-codes does
    try:
        a_index, b_index = codes.read_datasheet_codes(args.codes)
        print(f"datasheet codes in {args.codes}: a = {a_index / 2:g} (a_index {a_index}), b = {b_index}")
        print(f"reading the stage responses of {', '.join(args.corners)} in {args.spec}")
        print(f"passing all pairs through the reference channel at each corner, PRBS-{args.order}")
        tables = codes.corner_tables(args.spec, args.corners, args.order, args.polarity)
        worst = codes.worst_corner([fractions for fractions, _, _ in tables.values()])
        passed, committed, best, row, column = judge(worst, a_index, b_index, args.tolerance)
    except ValueError as error:
        print(f"check_datasheet_codes: {error}")
        return 1

    for corner, (fractions, _, _) in tables.items():
        print(f"  {corner}: eye_frac {fractions[a_index, b_index]:.4f} at the datasheet codes")
    print(f"best worst-corner codes: a = {row / 2:g} (a_index {row}), b = {column}: eye_frac {best:.4f}")
    print(f"datasheet codes: worst-corner eye_frac {committed:.4f}, {best - committed:.4f} below the best")
    if not passed:
        print(f"FAIL: the datasheet codes are more than {args.tolerance:g} below the best worst-corner eye_frac; "
              "run make datasheet-codes and update benches/datasheet_codes.inc")
        return 1
    print(f"PASS: the datasheet codes are within {args.tolerance:g} of the best worst-corner eye_frac")
    return 0


if __name__ == "__main__":
    sys.exit(main())
