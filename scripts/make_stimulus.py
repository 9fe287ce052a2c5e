#!/usr/bin/env python3
"""Write the link benches' channel stimulus as ngspice include files."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rodlink import link  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)
    for order in (7, 9):
        path = args.folder / f"link_prbs{order}.inc"
        print(f"writing {path}")
        header = [f"* PRBS-{order} through the reference channel, written by scripts/make_stimulus.py",
                  f".param first_bit_ns={link.first_measured_bit(order) * 1e9:.4f}"]
        path.write_text("\n".join(header + link.pwl_lines(order)) + "\n")


if __name__ == "__main__":
    main()
