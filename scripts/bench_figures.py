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


def wake_records(folder, logic_level, expected=3):
    time, columns = data.read_named(folder / "wake.dat", ["en", "vreg", "outcm", "iref", "ready", "replica", "bypass", "incm"])
    spans = wake.split_records(time, columns["en"], logic_level)
    if len(spans) != expected:
        raise ValueError(f"wake.dat holds {len(spans)} records of 600 ns, not {expected}")
    records = []
    for number, (start, enable, end) in enumerate(spans, start=1):
        inside = (time >= start) & (time <= end)
        figures = wake.record_figures(time[inside], {name: value[inside] for name, value in columns.items()}, enable, logic_level)
        print(f"record {number}, en rising at {enable * 1e9:.2f} ns: " + ", ".join(f"{k} {v:.4g}" for k, v in figures.items()))
        records.append(figures)
    for name, value in wake.worst(records).items():
        for one in value if isinstance(value, list) else [value]:
            print(f"{name} = {one:.5g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["precursor", "postcursor", "link", "wake"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--order", type=int, default=9)
    parser.add_argument("--polarity", type=int, choices=[-1, 1], default=1)
    parser.add_argument("--logic", type=float, default=float(os.environ.get("SIGNOFF_VDDL", "1.2")))
    args = parser.parse_args()
    folder = Path(args.folder)
    print(f"reading {args.bench} results in {folder}")
    if args.bench == "link":
        link_eye(folder, args.order, args.polarity)
    elif args.bench == "wake":
        wake_records(folder, args.logic)
    else:
        {"precursor": precursor, "postcursor": postcursor}[args.bench](folder)


if __name__ == "__main__":
    main()
