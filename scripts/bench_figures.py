#!/usr/bin/env python3
"""Figures of the benches, from the files that each deck writes into its run folder."""

import argparse
import os
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent))
from rodlink import data, link, response, wake  # noqa: E402

CODES = 16


def precursor(folder):
    responses = data.read_codes(folder, "precursor_ac", CODES)
    spread, values = response.precursor_range(responses)
    gains = response.dc_gains(responses)
    for code, (value, gain) in enumerate(zip(values, gains)):
        ahead = "low-pass path ahead" if gain > 0 else "flat path ahead"
        print(f"code a = {code / 2:.1f}: |H(2.5 GHz)| = {value:.4f}, dc gain {gain:+.4f} ({ahead})")
    pole, dominant, gain_lowpass, gain_flat = response.fit_output_pole(*responses[0])
    print(f"fit at a = 0: low-pass gain {gain_lowpass:.3f}, flat gain {gain_flat:.3f}, low-pass pole {dominant / 1e9:.3f} GHz")
    print(f"parasitic_pole_ghz = {pole / 1e9:.4g}")
    print(f"h25_range_db = {spread:.4g}")
    print(f"dc_gain_min = {min(gains):.4g}")


def postcursor(folder):
    responses = data.read_codes(folder, "postcursor_ac", CODES)
    rows = [response.peaking(frequency, value) for frequency, value in responses]
    for code, (gain, peak) in enumerate(rows):
        print(f"code b = {code:2d}: peaking {gain:.3f} dB at {peak / 1e9:.3f} GHz")
    gains = [gain for gain, _ in rows]
    print(f"peaking_range_db = {max(gains) - min(gains):.4g}")
    if max(gains) < 1.0:
        print("no code peaks by 1 dB, so there is no peak frequency to judge")
        return
    figures = response.postcursor_figures(responses)
    for name in ("f_peak_min_ghz", "f_peak_max_ghz"):
        print(f"{name} = {figures[name]:.4g}")


def link_eye(folder, order, polarity):
    time, columns = data.read_named(folder / "link.dat", ["outp", "outn", "ready"])
    fraction, opening, swing, offset = link.eye_fraction(time, columns["outp"] - columns["outn"], order, polarity)
    channel_time, _, _, received = link.channel_record(order)
    channel, _, _, _ = link.eye_fraction(channel_time, received, order, 1)
    ready = wake.crossing(time, columns["ready"], columns["ready"].max() / 2, 0.0)
    if ready is None or ready > link.first_measured_bit(order):
        raise ValueError("ready was not high before the measured bits")
    first = link.first_measured_bit(order)
    about_zero, baseline = link.zero_threshold(time, columns["outp"] - columns["outn"], order, polarity, offset)
    print(f"ready at {ready * 1e9:.2f} ns, measured bits from {first * 1e9:.2f} ns, sampled {offset * 1e12:.1f} ps after each bit")
    print(f"eye opening {opening * 1e3:.2f} mV, full swing {swing * 1e3:.2f} mV, channel alone eye_frac {channel:.4f}")
    print(f"baseline_frac = {baseline / swing:.4g}")
    print(f"eye_at_zero_frac = {about_zero / swing:.4g}")
    print(f"eye_mv = {opening * 1e3:.4g}")
    print(f"full_swing_mv = {swing * 1e3:.4g}")
    print(f"eye_frac = {fraction:.4g}")
    print(f"eye_ratio = {fraction / channel:.4g}")


WAKE_COLUMNS = ["en", "clk", "vreg", "outcm", "iref", "ready", "replica", "bypass", "incm"]


def wake_record(folder, logic_level, record):
    time, columns = data.read_named(folder / "wake.dat", WAKE_COLUMNS)
    first, enable = wake.record_edges(record, time, columns["en"], columns["clk"], logic_level)
    codes = "minimum" if record in (3, 4) else "maximum"
    print(f"record {record} at {codes} codes, en rising at {first * 1e9:.2f} ns" +
          (f" and again at {enable * 1e9:.2f} ns" if enable != first else ""))
    figures = wake.record_figures(time, columns, enable, logic_level, peaks_from=first)

    # common-mode gain of the chain from the bypass release
    opened = wake.bypass_opening(time, columns["bypass"], enable)
    gain, step = wake.cm_gain(time, columns["incm"], columns["outcm"], opened)
    print(f"bypass opens {(opened - enable) * 1e9:.2f} ns after en; from {wake.CM_GAIN_DELAY * 1e9:g} ns later the "
          f"input common mode is up to {step * 1e3:.4g} mV off its final value")
    if gain is None:
        print(f"cm_gain not printed: the input common mode moves by under {wake.CM_GAIN_LEAST_INPUT * 1e3:g} mV")

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    if gain is not None:
        print(f"cm_gain = {gain:.4g}")


def record_number(text):
    """The record parameter as signoff passes it (1 or 1.0)."""
    value = float(text)
    if value != int(value):
        raise argparse.ArgumentTypeError(f"record {text} is not a whole number")
    return int(value)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["precursor", "postcursor", "link", "wake"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--order", type=int, default=9)
    parser.add_argument("--polarity", type=int, choices=[-1, 1], default=1)
    parser.add_argument("--logic", type=float, default=float(os.environ.get("SIGNOFF_VDDL", "1.2")))
    parser.add_argument("--record", type=record_number, default=os.environ.get("SIGNOFF_RECORD"),
                        help="wake record (1 to 4), from the record parameter")
    args = parser.parse_args()
    folder = Path(args.folder)
    print(f"reading {args.bench} results in {folder}")
    if args.bench == "link":
        link_eye(folder, args.order, args.polarity)
    elif args.bench == "wake":
        if args.record is None:
            parser.error("the wake bench needs --record or SIGNOFF_RECORD")
        wake_record(folder, args.logic, args.record)
    else:
        {"precursor": precursor, "postcursor": postcursor}[args.bench](folder)


if __name__ == "__main__":
    main()
