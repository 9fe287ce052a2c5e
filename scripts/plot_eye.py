#!/usr/bin/env python3
"""Eye plots of a link bench run: the channel output and the equalizer output."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rodlink import data, link, signals  # noqa: E402

UI = signals.UNIT_INTERVAL


def fold(axis, time, value, first, offset, bits, title):
    """Draw every measured bit as a 2 UI trace centred on its sampling instant."""
    step = UI / signals.STEPS_PER_UI
    span = np.arange(-UI, UI, step)
    for bit in range(bits):
        centre = first + offset + bit * UI
        axis.plot(span * 1e12, np.interp(centre + span, time, value) * 1e3, color="tab:blue", alpha=0.08, linewidth=0.8)
    axis.axvline(0, color="gray", linewidth=0.8)
    axis.set_xlabel("time from sampling instant (ps)")
    axis.set_ylabel("differential (mV)")
    axis.set_title(title)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the folder that holds link.dat")
    parser.add_argument("output", type=Path)
    parser.add_argument("--order", type=int, default=9)
    parser.add_argument("--polarity", type=int, default=-1)
    args = parser.parse_args()
    found = sorted(args.run.rglob("link.dat"))
    if not found:
        raise SystemExit(f"no link.dat under {args.run}")
    print(f"reading {found[0]}")
    time, columns = data.read_named(found[0], ["outp", "outn"])
    output = args.polarity * (columns["outp"] - columns["outn"])
    fraction, _, swing, offset = link.eye_fraction(time, output, args.order, 1)
    channel_time, _, _, received = link.channel_record(args.order)
    received = 2 * link.AMPLITUDE * received
    channel, _, channel_swing, channel_offset = link.eye_fraction(channel_time, received, args.order, 1)
    first, bits = link.first_measured_bit(args.order), 2**args.order - 1

    figure, axes = plt.subplots(1, 2, figsize=(10, 4))
    fold(axes[0], channel_time, received, first, channel_offset, bits, f"channel output, eye_frac {channel:.2f}")
    fold(axes[1], time, output, first, offset, bits,
         f"equalizer output, eye_frac {fraction:.2f}, eye_ratio {fraction / channel:.2f}")
    figure.tight_layout()
    args.output.mkdir(parents=True, exist_ok=True)
    path = args.output / f"eye_prbs{args.order}.png"
    figure.savefig(path, dpi=70)
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
