#!/usr/bin/env python3
"""Datasheet codes: the pair with the best worst-corner eye_frac over measured stage responses."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rodlink import codes, link  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]


def print_table(title, table):
    print(title)
    for row, values in enumerate(table):
        print(f"  a = {row / 2:3.1f}: " + " ".join(f"{value:5.2f}" for value in values))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="run folder holding precursor_ac/CORNER and postcursor_ac/CORNER")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--order", type=int, default=9)
    parser.add_argument("--polarity", type=int, choices=[-1, 1], default=-1)
    args = parser.parse_args(argv)

    # Search every pair at every corner
    print(f"reading the stage responses and input network of {', '.join(args.corners)} in {args.spec}")
    print(f"passing all 256 pairs through the reference channel at each corner, PRBS-{args.order}")
    try:
        tables = codes.corner_tables(args.spec, args.corners, args.order, args.polarity)
    except ValueError as error:
        print(f"datasheet_codes: {error}")
        return 1
    for corner, (fractions, _, channel) in tables.items():
        print_table(f"eye_frac at {corner} (channel alone {channel:.3f}), code a in rows, code b 0 to 15 in columns:",
                    fractions)

    # Pick the best worst-corner pair
    worst = codes.worst_corner([fractions for fractions, _, _ in tables.values()])
    print_table("worst-corner eye_frac:", worst)
    row, column = codes.best(worst)
    print(f"best codes: a = {row / 2:g} (a_index {row}), b = {column}: worst-corner eye_frac {worst[row, column]:.3f}")
    scale_mv = 2 * link.AMPLITUDE * 1e3
    for corner, (fractions, openings, channel) in tables.items():
        own = codes.best(fractions)
        print(f"  {corner}: eye_frac {fractions[row, column]:.3f}, eye_ratio {fractions[row, column] / channel:.3f}, "
              f"eye {openings[row, column] * scale_mv:.1f} mV for {scale_mv * 2:.0f} mVppd at the transmitter; "
              f"own best a = {own[0] / 2:g}, b = {own[1]} at {fractions[own]:.3f}")
    ends = [name for name, index, last in (("a", row, worst.shape[0] - 1), ("b", column, worst.shape[1] - 1))
            if index in (0, last)]
    if ends:
        print(f"note: code {' and '.join(ends)} sits at the end of its range")
    return 0


if __name__ == "__main__":
    sys.exit(main())
