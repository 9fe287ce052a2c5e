#!/usr/bin/env python3
"""Wake figures with the reference start-up removed."""

import argparse
import re
import sys
from pathlib import Path

ROW = "reference_startup"
FIGURE = "t_ref_settle_ns"
NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"


RECORDS = ["1", "2", "3", "4"]


def read_log(path):
    """Corner, figures of each wake record, row lines and exit status of one signoff sim log of the wake bench."""
    corner = path.stem
    text = path.read_text()
    figures = {}
    rows = {}
    status = None
    for line in text.splitlines():
        if match := re.match(rf"wake {corner} record=(\d+)(?:\.0)?: (.*)", line):
            if match[1] in figures:
                raise ValueError(f"{path}: two figure lines for record {match[1]} at {corner}")
            figures[match[1]] = parse_figures(match[2], path)
        elif match := re.fullmatch(r"row (\w+), (met|missed|not measured)\b[^:]*: (.*)", line):
            rows[match[1]] = (match[2], match[3])
        elif match := re.fullmatch(r"signoff sim exit status (\d+)", line):
            status = int(match[1])
    if status is None:
        raise ValueError(f"{path}: no exit status, so the run did not finish")
    if sorted(figures) != RECORDS:
        raise ValueError(f"{path}: wake figures of records {', '.join(sorted(figures)) or 'none'} at {corner}, "
                         f"not {', '.join(RECORDS)}")
    for record, found in figures.items():
        if FIGURE not in found:
            raise ValueError(f"{path}: no {FIGURE} in record {record} at {corner}")
    if ROW not in rows:
        raise ValueError(f"{path}: no {ROW} row at {corner}")
    return corner, figures, rows, status


def every_record_missed(detail):
    """Whether a missed row's detail leaves no record inside the limit ('3 values from a to b, 3 outside')."""
    if match := re.search(r"(\d+) values\b.*?(\d+) outside", detail):
        return match[1] == match[2]
    return "values" not in detail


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

    # Tabulate the figures of every record at every corner that ran
    if results:
        columns = [(corner, record, found, rows[ROW][0], str(status))
                   for corner, figures, rows, status in results for record, found in figures.items()]
        names = list(dict.fromkeys(name for *_, found, _, _ in columns for name in found))
        table = [["figure", *(f"{corner} record {record}" for corner, record, *_ in columns)]]
        table += [[name, *(found.get(name, "not printed") for _, _, found, _, _ in columns)] for name in names]
        table.append([ROW, *(verdict for *_, verdict, _ in columns)])
        table.append(["signoff sim exit status", *(status for *_, status in columns)])
        widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
        print()
        for line in table:
            print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())

    # Print each row's verdict as signoff gave it
    for corner, _, rows, _ in results:
        print(f"\nrows at {corner}:")
        for name, (verdict, detail) in rows.items():
            print(f"  {name}, {verdict}: {detail}")
        verdict, detail = rows[ROW]
        if verdict != "missed":
            problems.append(f"{ROW} was {verdict} at {corner}, so the settling figure passed a reference "
                            "without its start-up")
        elif not every_record_missed(detail):
            problems.append(f"{ROW} held in some record at {corner}: {detail}")

    print()
    for problem in problems:
        print(f"problem: {problem}")
    if problems:
        return 1
    print(f"{ROW} missed in every record at every corner ({', '.join(corner for corner, _, _, _ in results)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
