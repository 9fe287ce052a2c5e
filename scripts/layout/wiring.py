#!/usr/bin/env python3
"""Wiring capacitance of the signal nets in the extracted arrays, and its share for each unit on the net."""

import argparse
import sys
from pathlib import Path

from composition import Stage, blocks, number


def net_totals(text):
    """(cell, {net: capacitance in F}) from the C elements of an extracted netlist.

    A capacitor between two nets counts fully on both, as in the extraction's own net totals."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cell, totals = None, {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if cell is not None:
                raise ValueError(f"a second .subckt ({words[1]}) after {cell}")
            cell = words[1]
        elif words[0][0] in "Cc":
            if cell is None or len(words) < 4:
                raise ValueError(f"not a capacitor inside the cell: {line!r}")
            value = number(words[3])
            if value < 0:
                raise ValueError(f"negative capacitance: {line!r}")
            for net in set(words[1:3]):
                totals[net] = totals.get(net, 0.0) + value
    if cell is None:
        raise ValueError("no .subckt line")
    if not totals:
        raise ValueError(f"{cell}: no capacitor, so the netlist holds no wiring")
    return cell, totals


def tile_counts(stage):
    """({net: [drawn tiles, fingers] on the net}, nets of the shared groups), over every block.

    A drawn tile holds a whole unit (two fingers) or a half unit (one), and a tile counts on a net when its input
    or output is the net."""
    counts, shared = {}, set()
    for (tier, _), parts in blocks(stage).items():
        for part in parts:
            for net in {part["nets"]["in"], part["nets"]["out"]}:
                count = counts.setdefault(net, [0, 0])
                count[0] += part["count"]
                count[1] += part["count"] * part["fingers"]
                if tier == "common":
                    shared.add(net)
    return counts, shared


def measure(cells, extracted):
    """(cell, rows) with the wiring in fF, the units and drawn tiles, and the wiring a unit and a tile of every
    signal net."""
    path = Path(extracted)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such extracted netlist")
    cell, totals = net_totals(path.read_text())
    counts, shared = tile_counts(Stage(cell, cells))
    if not counts:
        raise ValueError(f"{cell}: no unit tile in the netlist of {cells}")
    rows = []
    for net, (tiles, fingers) in counts.items():
        if net not in totals:
            raise ValueError(f"{path}: no wiring on {net}, which {tiles} unit tiles of {cell} touch")
        wiring = totals[net] * 1e15
        rows.append({"net": net, "wiring": wiring, "units": fingers / 2, "tiles": tiles, "per_unit": wiring / (fingers / 2),
                     "per_tile": wiring / tiles, "common": net in shared})
    return cell, rows


def largest(rows):
    """The row with the most wiring a unit among the nets of the halves."""
    halves = [row for row in rows if not row["common"]]
    if not halves:
        raise ValueError("no signal net of a half")
    return max(halves, key=lambda row: row["per_unit"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", help="folder of the cell netlists, gm_unit.sp among them")
    parser.add_argument("extracted", nargs="+", help="extracted netlist of an array, named by its .subckt")
    args = parser.parse_args()
    for extracted in args.extracted:
        print(f"reading {extracted}")
        try:
            cell, rows = measure(args.cells, extracted)
        except (OSError, ValueError, KeyError) as error:
            sys.exit(f"error: {error}")
        print(f"{cell}: wiring of each signal net, for each unit (two fingers) and each drawn tile on the net")
        print(f"  {'net':<8} {'wiring fF':>10} {'units':>6} {'tiles':>6} {'fF a unit':>10} {'fF a tile':>10}")
        for row in sorted(rows, key=lambda row: (row["common"], row["net"])):
            note = "  common mode, with the load resistors' lines" if row["common"] else ""
            print(f"  {row['net']:<8} {row['wiring']:>10.1f} {row['units']:>6g} {row['tiles']:>6d}"
                  f" {row['per_unit']:>10.2f} {row['per_tile']:>10.2f}{note}")
        worst = largest(rows)
        print(f"{cell}: largest {worst['per_unit']:.2f} fF a unit on {worst['net']}, over the nets of the halves")

if __name__ == "__main__":
    main()
