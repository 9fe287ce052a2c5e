#!/usr/bin/env python3
"""Wake figures with the reference start-up removed."""

import argparse
import re
import sys
from pathlib import Path

ROW = "reference_startup"
FIGURE = "t_ref_settle_ns"
NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"


def read_log(path):
    """Corner, figures, row lines and exit status of one signoff sim log of the wake bench."""
    corner = path.stem
    text = path.read_text()
    figures = None
    rows = {}
    status = None
    for line in text.splitlines():
        if line.startswith(f"wake {corner}: "):
            if figures is not None:
                raise ValueError(f"{path}: two figure lines for {corner}")
            figures = parse_figures(line[len(f"wake {corner}: "):], path)
        elif match := re.fullmatch(r"row (\w+), (met|missed|not measured)\b[^:]*: (.*)", line):
            rows[match[1]] = (match[2], match[3])
        elif match := re.fullmatch(r"signoff sim exit status (\d+)", line):
            status = int(match[1])
    if status is None:
        raise ValueError(f"{path}: no exit status, so the run did not finish")
    if figures is None:
        raise ValueError(f"{path}: no wake figures at {corner}")
    if FIGURE not in figures:
        raise ValueError(f"{path}: no {FIGURE} at {corner}")
    if ROW not in rows:
        raise ValueError(f"{path}: no {ROW} row at {corner}")
    return corner, figures, rows, status


def parse_figures(text, path):
    """name=value pairs, where a value is a number or a range low..high."""
    figures = {}
    for item in text.split(", "):
        match = re.fullmatch(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?", item)
        if not match:
            raise ValueError(f"{path}: cannot read figure {item!r}")
        figures[match[1]] = match[2] if match[3] is None else f"{match[2]} to {match[3]}"
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", type=Path, nargs="+", help="CORNER.log files of signoff sim wake")
    args = parser.parse_args()
    problems = []
    results = []
    for path in args.logs:
        print(f"reading {path}")
        try:
            results.append(read_log(path))
        except (OSError, ValueError) as error:
            problems.append(str(error))

    # Tabulate the figures of every corner that ran
    if results:
        names = list(dict.fromkeys(name for _, figures, _, _ in results for name in figures))
        table = [["figure", *(corner for corner, _, _, _ in results)]]
        table += [[name, *(figures.get(name, "not printed") for _, figures, _, _ in results)] for name in names]
        table.append([ROW, *(rows[ROW][0] for _, _, rows, _ in results)])
        table.append(["signoff sim exit status", *(str(status) for _, _, _, status in results)])
        widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
        print()
        for line in table:
            print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())

    # Print each row's verdict as signoff gave it
    for corner, _, rows, _ in results:
        print(f"\nrows at {corner}:")
        for name, (verdict, detail) in rows.items():
            print(f"  {name}, {verdict}: {detail}")
        if rows[ROW][0] != "missed":
            problems.append(f"{ROW} was {rows[ROW][0]} at {corner}, so the settling figure passed a reference "
                            "without its start-up")

    print()
    for problem in problems:
        print(f"problem: {problem}")
    if problems:
        return 1
    print(f"{ROW} missed at every corner ({', '.join(corner for corner, _, _, _ in results)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
