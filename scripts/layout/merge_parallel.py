#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into devices with m."""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(sg13_(lv|hv)_(nmos|pmos))$")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    """(name, [d, g, s, b], model, {parameter: value}) of an X line of a kit MOS, or None for other lines."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "Xx" or not MOS.match(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise ValueError(f"not a parameter: {word!r} in {line!r}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"no {key} in {line!r}")
    return words[0], words[1:5], words[5], parameters


def merge(text):
    """The netlist with parallel devices merged and devices whose four terminals share one net dropped.

    Devices merge when their terminals, model and every parameter but m agree, with drain and source in either
    order. Returns (netlist, devices read, devices written).
    """
    output, groups, order = [], {}, []
    read = 0
    for line in logical_lines(text):
        device = parse_device(line)
        if device is None:
            if line.strip().lower().startswith(".ends"):
                output.append(("devices", None))
            output.append(("line", line))
            continue
        read += 1
        name, (drain, gate, source, bulk), model, parameters = device
        if drain == gate == source == bulk:
            continue
        if source < drain:
            drain, source = source, drain
            parameters = {SWAPPED.get(key, key): value for key, value in parameters.items()}
        count = float(parameters.pop("m", "1"))
        key = (drain, gate, source, bulk, model, tuple(sorted(parameters.items())))
        if key not in groups:
            groups[key] = [name, 0.0]
            order.append(key)
        groups[key][1] += count
    if ("devices", None) not in output:
        raise ValueError("no .ends line")
    lines = []
    for kind, line in output:
        if kind == "line":
            lines.append(line)
            continue
        for key in order:
            name, count = groups[key]
            drain, gate, source, bulk, model, parameters = key
            words = [name, drain, gate, source, bulk, model] + [f"{k}={v}" for k, v in parameters]
            lines.append(" ".join(words + [f"m={count:g}"]))
    return "\n".join(lines) + "\n", read, len(order)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args()
    if not args.source.is_file():
        sys.exit(f"{args.source}: no such file")
    netlist, read, written = merge(args.source.read_text())
    if read == 0:
        sys.exit(f"{args.source}: no kit MOS device")
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(netlist)
    print(f"{args.source}: {read} devices merged into {written} in {args.target}")


if __name__ == "__main__":
    main()
