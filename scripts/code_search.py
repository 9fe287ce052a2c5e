#!/usr/bin/env python3
"""Code search of the ideal stage transfer functions on the reference channel."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rodlink import link, signals  # noqa: E402

CORNER_FACTORS = {"tt": 1.0, "slow_cold": 0.8, "fast_hot": 1.25}


def precursor(frequency, code_a, gain_lowpass, flat_base, load_units, pole_hz, parasitic_hz, factor):
    s = 2j * np.pi * frequency
    flat = (flat_base + code_a) / load_units
    return (gain_lowpass / (1 + s / (2 * np.pi * pole_hz * factor)) - flat) / (1 + s / (2 * np.pi * parasitic_hz * factor))


def postcursor(frequency, code_b, gain_flat, lowpass_base, lowpass_step, pole_hz, parasitic_hz, factor):
    s = 2j * np.pi * frequency
    lowpass = gain_flat * (lowpass_base + lowpass_step * code_b)
    return (gain_flat - lowpass / (1 + s / (2 * np.pi * pole_hz * factor))) / (1 + s / (2 * np.pi * parasitic_hz * factor))


def peaking(frequency_grid, response):
    magnitude = np.abs(response)
    top = magnitude.argmax()
    return 20 * np.log10(magnitude[top] / magnitude[0]), frequency_grid[top]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--order", type=int, default=9)
    parser.add_argument("--gain-lowpass", type=float, default=20 / 12)
    parser.add_argument("--flat-base", type=float, default=4.0)
    parser.add_argument("--load-units", type=float, default=8.0)
    parser.add_argument("--pre-pole", type=float, default=1.6e9)
    parser.add_argument("--pre-parasitic", type=float, default=3.75e9)
    parser.add_argument("--post-pole", type=float, default=0.9e9)
    parser.add_argument("--post-parasitic", type=float, default=4.0e9)
    parser.add_argument("--lowpass-base", type=float, default=0.5)
    parser.add_argument("--lowpass-step", type=float, default=0.4 / 15)
    args = parser.parse_args()
    print("stage targets: " + ", ".join(f"{name} {value:g}" for name, value in vars(args).items()))

    time, _, _, received = link.channel_record(args.order)

    def eye_fraction(waveform):
        return link.eye_fraction(time, waveform, args.order, 1)[0]

    channel_fraction = eye_fraction(received)
    print(f"channel alone: eye_frac = {channel_fraction:.3f}")
    grid = np.linspace(10e6, 10e9, 2000)

    for corner, factor in CORNER_FACTORS.items():
        print(f"corner {corner} (gm/C factor {factor})")
        best = (-np.inf, None)
        for code_a in np.arange(0, 8, 0.5):
            pre_wave = signals.through(received, lambda f: precursor(
                f, code_a, args.gain_lowpass, args.flat_base, args.load_units, args.pre_pole, args.pre_parasitic, factor))
            for code_b in range(16):
                chain = signals.through(pre_wave, lambda f: postcursor(
                    f, code_b, 1.0, args.lowpass_base, args.lowpass_step, args.post_pole, args.post_parasitic, factor))
                fraction = eye_fraction(chain)
                if fraction > best[0]:
                    best = (fraction, (code_a, code_b))
        fraction, (code_a, code_b) = best
        print(f"  best codes a = {code_a}, b = {code_b}: eye_frac = {fraction:.3f}, eye_ratio = {fraction / channel_fraction:.2f}")
        ranges = [abs(precursor(np.array([2.5e9]), a, args.gain_lowpass, args.flat_base, args.load_units, args.pre_pole,
                                args.pre_parasitic, factor)[0]) for a in (0, 7.5)]
        print(f"  precursor |H(2.5 GHz)| range = {20 * np.log10(max(ranges) / min(ranges)):.2f} dB")
        for code_b in range(16):
            gain_db, peak = peaking(grid, postcursor(grid, code_b, 1.0, args.lowpass_base, args.lowpass_step,
                                                      args.post_pole, args.post_parasitic, factor))
            print(f"  postcursor b = {code_b:2d}: peaking {gain_db:5.2f} dB at {peak / 1e9:.2f} GHz")


if __name__ == "__main__":
    main()
