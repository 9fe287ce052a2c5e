#!/usr/bin/env python3
"""Bias node sets for every corner"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from offset_nodesets import read_last_point  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# Nets of the reference and the regulator, one level deep, under the names that the benches give them
NODE = re.compile(r"^(iref|vreg|xref\.[a-z0-9_]+|xrail\.[a-z0-9_]+)$")


def corner_supplies(config):
    """{corner: vdd} from a configuration and the files that it includes."""
    settings = tomllib.loads(Path(config).read_text())
    parts = [settings]
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        parts.append(tomllib.loads((ROOT / name).read_text()))
    supplies = {corner["name"]: float(corner["vdd"]) for part in parts for corner in part.get("corner", [])}
    if not supplies:
        raise ValueError(f"{config}: no [[corner]] entries")
    return supplies


def bias_voltages(voltages):
    """The reference and regulator nodes of one operating point."""
    found = {name: value for name, value in voltages.items() if NODE.match(name)}
    for needed in ("iref", "vreg"):
        if needed not in found:
            raise ValueError(f"no node {needed}, so this is not an operating point of the chip's bias")
    return found


def nodeset_lines(corners):
    """.nodeset lines that pick each corner's value by its vdd.

    corners: [(vdd, {node: volts})]. Every corner needs its own vdd and the same nodes.
    """
    corners = sorted(corners, key=lambda corner: corner[0])
    supplies = [vdd for vdd, _ in corners]
    if len(corners) < 2 or len(set(supplies)) != len(supplies):
        raise ValueError(f"corners need two or more distinct supplies, not {supplies}")
    names = set(corners[0][1])
    if any(set(values) != names for _, values in corners):
        raise ValueError("the corners' operating points hold different nodes")
    lines = []
    for name in sorted(names):
        # the highest corner's value, replaced below each midpoint by the lower corner's
        expression = f"{corners[-1][1][name]:.6g}"
        for (low, values), (high, _) in reversed(list(zip(corners, corners[1:]))):
            expression = f"vdd < {(low + high) / 2:.6g} ? {values[name]:.6g} : {expression}"
        lines.append(f".nodeset v({name})={{{expression}}}")
    return lines


def with_suffix(voltages, suffix):
    """The same nodes in a copy of the bias whose nets and instances end in suffix (vreg_max, xrail_max.cg)."""
    renamed = {}
    for name, value in voltages.items():
        top, dot, rest = name.partition(".")
        renamed[f"{top}{suffix}{dot}{rest}"] = value
    return renamed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder with one CORNER/bias_record.raw for each corner")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "rodlink_eq.toml")
    parser.add_argument("--command", required=True, help="the command that wrote the include, for its first line")
    parser.add_argument("--suffixes", default="", help="write the node sets for copies of the bias named with these "
                        "suffixes, with commas between them (_max,_min)")
    args = parser.parse_args()
    try:
        supplies = corner_supplies(args.config)
        corners = []
        for name, vdd in supplies.items():
            path = args.runs / name / "bias_record.raw"
            print(f"reading {path}", file=sys.stderr)
            if not path.is_file():
                raise ValueError(f"{path}: no such file")
            found = bias_voltages(read_last_point(path.read_text()))
            suffixes = [suffix for suffix in args.suffixes.split(",") if suffix]
            if suffixes:
                found = {name: value for suffix in suffixes for name, value in with_suffix(found, suffix).items()}
            corners.append((vdd, found))
        lines = nodeset_lines(corners)
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"bias_nodesets: {error}", file=sys.stderr)
        return 1
    print(f"* Written by {args.command}")
    print("\n".join(lines))
    print(f"wrote {len(lines)} node sets for {len(corners)} corners", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
