#!/usr/bin/env python3
"""Node sets for the offset bench from the last point of a settled chip record."""

import argparse
import re
import sys
from pathlib import Path

# Blocks and nets of the top cell that the offset bench builds under the same names
INSTANCES = ("xref", "xrail", "xinput", "xpre", "xpost", "xdummies")
NETS = ("iref", "xp", "xn", "yp", "yn", "en_h", "enb_h", "charge_h", "bypass_h")
# The bench's own top-level nets and instances of the same name
TOP = ("vreg", "outp", "outn", "inp", "inn", "xslicer")
TOP_INSTANCE = "xdut"


def read_last_point(text):
    """Voltage of every node at the last point of an ASCII raw file, by node name."""
    header, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise ValueError("no Values section, so this is not an ASCII raw file")
    counts = {key: int(value) for key, value in re.findall(r"^No\. (Variables|Points):\s*(\d+)", header, re.M)}
    if set(counts) != {"Variables", "Points"}:
        raise ValueError("no variable or point count in the header")
    listing = header.partition("\nVariables:\n")[2].splitlines()
    variables = [line.split() for line in listing if line.strip()]
    if len(variables) != counts["Variables"] or any(len(words) < 3 for words in variables):
        raise ValueError(f"{len(variables)} variables listed against {counts['Variables']} counted")
    numbers = body.split()
    width = counts["Variables"] + 1
    if counts["Points"] < 1 or len(numbers) != counts["Points"] * width:
        raise ValueError(f"{len(numbers)} numbers in Values, expected {counts['Points']} points of {width}")
    last = numbers[-width:]
    if int(last[0]) != counts["Points"] - 1:
        raise ValueError(f"last point is numbered {last[0]}, expected {counts['Points'] - 1}")
    voltages = {}
    for (_, name, kind, *_), value in zip(variables, last[1:]):
        if kind == "voltage":
            voltages[re.sub(r"^v\((.*)\)$", r"\1", name.lower())] = float(value)
    return voltages


def bench_name(name):
    """The offset bench's name for a node of the record, or None where the bench has no such node."""
    if name.startswith(f"{TOP_INSTANCE}."):
        inner = name[len(TOP_INSTANCE) + 1:]
        if inner in NETS or inner.split(".")[0] in INSTANCES:
            return inner
        return None
    if name in TOP or name.split(".")[0] in TOP:
        return name
    return None


def nodeset_lines(voltages):
    lines = []
    for name, value in voltages.items():
        target = bench_name(name)
        if target is not None and "#" not in target:
            lines.append(f".nodeset v({target})={value:.6g}")
    for needed in ("vreg", "outp", "outn", "iref"):
        if f".nodeset v({needed})=" not in "\n".join(lines):
            raise ValueError(f"the record has no node {needed}, so it is not a record of the chip")
    return sorted(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", type=Path, help="ASCII raw file of the settled chip")
    parser.add_argument("--command", required=True, help="the command that wrote the include, for its first line")
    args = parser.parse_args()
    print(f"reading {args.record}", file=sys.stderr)
    try:
        lines = nodeset_lines(read_last_point(args.record.read_text()))
    except (OSError, ValueError) as error:
        print(f"offset_nodesets: {args.record}: {error}", file=sys.stderr)
        return 1
    print(f"* Written by {args.command}")
    print("\n".join(lines))
    print(f"wrote {len(lines)} node sets", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
