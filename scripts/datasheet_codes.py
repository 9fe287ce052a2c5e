#!/usr/bin/env python3
"""Datasheet codes: the best pair of measured tt stage responses on the reference channel."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rodlink import codes, data  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("precursor", type=Path, help="folder with precursor_ac_0.dat .. precursor_ac_15.dat")
    parser.add_argument("postcursor", type=Path, help="folder with postcursor_ac_0.dat .. postcursor_ac_15.dat")
    parser.add_argument("--order", type=int, default=9)
    parser.add_argument("--polarity", type=int, choices=[-1, 1], default=-1)
    args = parser.parse_args()
    print(f"reading precursor responses in {args.precursor} and postcursor responses in {args.postcursor}")
    precursor = data.read_codes(args.precursor, "precursor_ac", 16)
    postcursor = data.read_codes(args.postcursor, "postcursor_ac", 16)
    print(f"passing all 256 pairs through the reference channel, PRBS-{args.order}")
    table, channel = codes.code_table(precursor, postcursor, args.order, args.polarity)
    print(f"channel alone: eye_frac {channel:.3f}")
    print("eye_frac by code a (rows, 0 to 7.5) and code b (columns, 0 to 15):")
    for row, values in enumerate(table):
        print(f"  a = {row / 2:3.1f}: " + " ".join(f"{value:5.2f}" for value in values))
    row, column = codes.best(table)
    print(f"best codes: a = {row / 2:g} (a_index {row}), b = {column}: eye_frac {table[row, column]:.3f}, "
          f"eye_ratio {table[row, column] / channel:.2f}")


if __name__ == "__main__":
    main()
