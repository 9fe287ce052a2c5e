#!/usr/bin/env python3
"""Stage targets from a code search of ideal transfer functions on the reference channel."""

import argparse
import itertools
import sys
from multiprocessing import Pool
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rodlink import link, signals  # noqa: E402

CORNER_FACTORS = {"tt": 1.0, "slow_cold": 0.8, "fast_hot": 1.25}
CODES_A = np.arange(16) / 2
CODES_B = np.arange(16)
TRANSMIT_VPPD = 0.2

# binding rows and the margins kept at tt
PEAK_LOW_GHZ, PEAK_HIGH_GHZ, PEAK_DB = 1.2, 2.5, 1.0
PEAKING_RANGE_DB, PRECURSOR_RANGE_DB = 3.0, 2.0
TT_PEAKING_RANGE_DB, TT_PRECURSOR_RANGE_DB = 4.0, 3.0
TT_STRONGEST_MAX_GHZ, TT_WEAKEST_MIN_GHZ = 1.95, 1.5
EYE_FRAC, EYE_RATIO = 0.40, 1.5

# grid of stage targets
GRID = {
    "pre_pole_ghz": [3.0, 4.0, 5.0],
    "lowpass_gain": [1.0, 1.25, 1.5],
    "flat_base": [0.25, 0.5],
    "flat_step": [0.05, 0.1],
    "post_pole_ghz": [0.8, 0.9, 1.0],
    "lowpass_base": [0.2, 0.25, 0.3, 0.35],
    "lowpass_top": [0.6, 0.65, 0.7, 0.75],
}


def precursor(frequency, code_a, target, factor):
    """H_pre = G_lp / (1 + s/w_lp) - (F0 + k a), behind the output's parasitic pole."""
    s = 2j * np.pi * np.asarray(frequency)
    flat = target["flat_base"] + target["flat_step"] * code_a
    lowpass = target["lowpass_gain"] / (1 + s / (2 * np.pi * target["pre_pole_ghz"] * 1e9 * factor))
    return (lowpass - flat) / (1 + s / (2 * np.pi * target["parasitic_ghz"] * 1e9 * factor))


def postcursor(frequency, code_b, target, factor):
    """H_post = G_f (1 - c(b) / (1 + s/w_lp)), behind the output's parasitic pole."""
    s = 2j * np.pi * np.asarray(frequency)
    share = target["lowpass_base"] + (target["lowpass_top"] - target["lowpass_base"]) * code_b / 15
    lowpass = share / (1 + s / (2 * np.pi * target["post_pole_ghz"] * 1e9 * factor))
    return target["flat_gain"] * (1 - lowpass) / (1 + s / (2 * np.pi * target["parasitic_ghz"] * 1e9 * factor))


INTERIOR_A, INTERIOR_B = (1.0, 6.5), (1, 14)


def interior(codes):
    return INTERIOR_A[0] <= codes[0] <= INTERIOR_A[1] and INTERIOR_B[0] <= codes[1] <= INTERIOR_B[1]


PEAK_GRID = np.geomspace(10e6, 20e9, 1500)


def postcursor_rows(target, factor):
    """(peaking dB, peak Hz) of every code b."""
    rows = []
    for code_b in CODES_B:
        magnitude = np.abs(postcursor(PEAK_GRID, code_b, target, factor))
        top = int(magnitude.argmax())
        rows.append((20 * np.log10(magnitude[top] / magnitude[0]), PEAK_GRID[top]))
    return rows


def postcursor_ok(target):
    """Peak window and range at every factor, with the tt margins."""
    for corner, factor in CORNER_FACTORS.items():
        rows = postcursor_rows(target, factor)
        gains = [gain for gain, _ in rows]
        peaks = [peak / 1e9 for gain, peak in rows if gain >= PEAK_DB]
        if not peaks or max(gains) - min(gains) < PEAKING_RANGE_DB:
            return False
        if min(peaks) < PEAK_LOW_GHZ or max(peaks) > PEAK_HIGH_GHZ:
            return False
        if corner == "tt" and (max(gains) - min(gains) < TT_PEAKING_RANGE_DB or max(peaks) > TT_STRONGEST_MAX_GHZ
                               or min(peaks) < TT_WEAKEST_MIN_GHZ):
            return False
    return True


def precursor_range(target, factor):
    values = [abs(precursor(2.5e9, code_a, target, factor)) for code_a in CODES_A]
    return 20 * np.log10(max(values) / min(values))


def precursor_ok(target):
    for corner, factor in CORNER_FACTORS.items():
        least = TT_PRECURSOR_RANGE_DB if corner == "tt" else PRECURSOR_RANGE_DB
        if precursor_range(target, factor) < least:
            return False
    return True


class Record:
    """The PRBS-9 link record through the channel, with a fast eye for uniformly sampled waveforms."""

    def __init__(self, order=9, search_bits=12):
        self.order = order
        self.time, bits, period, self.received = link.channel_record(order)
        self.step = signals.UNIT_INTERVAL / signals.STEPS_PER_UI
        self.spectrum = np.fft.rfft(self.received)
        self.frequency = np.fft.rfftfreq(len(self.received), self.step)
        lead = link.LEAD_PERIODS[order]
        self.measured = bits[lead * period:(lead + 1) * period]
        first = int(round(link.first_measured_bit(order) / self.step))
        offsets = np.arange(search_bits * signals.STEPS_PER_UI)
        self.index = first + offsets[:, None] + signals.STEPS_PER_UI * np.arange(period)[None, :]
        self.swing_index = first + offsets[:, None] + signals.STEPS_PER_UI * np.arange(period + 2 * signals.RUN_BITS)[None, :]
        self.channel = self.eyes(self.received[None, :])[0]

    def waveforms(self, responses):
        """Channel output through each row of responses (sampled on self.frequency)."""
        return np.fft.irfft(self.spectrum[None, :] * responses, n=len(self.received), axis=1)

    def eyes(self, waves):
        """(eye_frac, opening) of each waveform, by the definition of link.eye_fraction."""
        samples = waves[:, self.index]
        openings = samples[:, :, self.measured == 1].min(axis=2) - samples[:, :, self.measured == 0].max(axis=2)
        best = openings.argmax(axis=1)
        rows = np.arange(len(waves))
        outer = waves[rows[:, None], self.swing_index[best]]
        swing = outer.max(axis=1) - outer.min(axis=1)
        return np.stack([openings[rows, best] / swing, openings[rows, best]], axis=1)

    def code_table(self, target, factor):
        """eye_frac and opening (per unit of transmitted amplitude) for every pair of codes, shape (16, 16, 2)."""
        post = np.stack([postcursor(self.frequency, code_b, target, factor) for code_b in CODES_B])
        table = np.zeros((len(CODES_A), len(CODES_B), 2))
        for row, code_a in enumerate(CODES_A):
            table[row] = self.eyes(self.waveforms(precursor(self.frequency, code_a, target, factor)[None, :] * post))
        return table


RECORD = None


def evaluate(target):
    """Best tt codes and the eye that they give at every corner."""
    global RECORD
    if RECORD is None:
        RECORD = Record()
    tt = RECORD.code_table(target, CORNER_FACTORS["tt"])
    row, column = np.unravel_index(tt[:, :, 0].argmax(), tt.shape[:2])
    result = {"codes": (CODES_A[row], CODES_B[column]), "eye": {"tt": tt[row, column]}}
    for corner, factor in CORNER_FACTORS.items():
        if corner != "tt":
            post = postcursor(RECORD.frequency, CODES_B[column], target, factor)
            pre = precursor(RECORD.frequency, CODES_A[row], target, factor)
            result["eye"][corner] = RECORD.eyes(RECORD.waveforms((pre * post)[None, :]))[0]
    result["worst"] = min(value[0] for value in result["eye"].values())
    return target, result


def nyquist_gain_db(target, codes, factor):
    return 20 * np.log10(abs(precursor(2.5e9, codes[0], target, factor) * postcursor(2.5e9, codes[1], target, factor)))


def report(target, result, record):
    print("chosen stage targets: " + ", ".join(f"{name} {value:g}" for name, value in target.items()))
    code_a, code_b = result["codes"]
    print(f"best codes at tt: a = {code_a:g}, b = {code_b:g}")
    for corner, factor in CORNER_FACTORS.items():
        fraction, opening = result["eye"][corner]
        eye_mv = 1e3 * opening * TRANSMIT_VPPD / 2
        print(f"corner {corner} (gm/C factor {factor:g}), tt codes: eye_frac {fraction:.3f}, eye_ratio "
              f"{fraction / record.channel[0]:.2f}, eye {eye_mv:.1f} mV for {1e3 * TRANSMIT_VPPD:.0f} mVppd, "
              f"Nyquist gain {nyquist_gain_db(target, result['codes'], factor):.2f} dB")
        own = record.code_table(target, factor)
        row, column = np.unravel_index(own[:, :, 0].argmax(), own.shape[:2])
        print(f"  own best codes a = {CODES_A[row]:g}, b = {CODES_B[column]:g}: eye_frac {own[row, column, 0]:.3f}, "
              f"eye_ratio {own[row, column, 0] / record.channel[0]:.2f}")
        print(f"  precursor |H(2.5 GHz)| range {precursor_range(target, factor):.2f} dB")
        rows = postcursor_rows(target, factor)
        gains = [gain for gain, _ in rows]
        print(f"  postcursor peaking range {max(gains) - min(gains):.2f} dB")
        for code, (gain, peak) in enumerate(rows):
            print(f"    b = {code:2d}: peaking {gain:5.2f} dB at {peak / 1e9:.2f} GHz")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parasitic-ghz", type=float, default=4.0, help="stage output poles at tt")
    parser.add_argument("--flat-gain", type=float, default=1.0, help="postcursor flat-path gain")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    fixed = {"parasitic_ghz": args.parasitic_ghz, "flat_gain": args.flat_gain}
    print(f"ideal stages with output poles at {args.parasitic_ghz:g} GHz at tt, scaled by the gm/C factor of each corner")
    print(f"constraints at every factor: peaks of codes peaking {PEAK_DB:g} dB or more in {PEAK_LOW_GHZ:g} to "
          f"{PEAK_HIGH_GHZ:g} GHz, peaking range {PEAKING_RANGE_DB:g} dB, precursor range {PRECURSOR_RANGE_DB:g} dB; "
          f"at tt: peaking range {TT_PEAKING_RANGE_DB:g} dB, strongest peak {TT_STRONGEST_MAX_GHZ:g} GHz or less, "
          f"weakest 1 dB peak {TT_WEAKEST_MIN_GHZ:g} GHz or more, precursor range {TT_PRECURSOR_RANGE_DB:g} dB")

    names = list(GRID)
    targets = [dict(zip(names, values), **fixed) for values in itertools.product(*GRID.values())]
    targets = [target for target in targets if target["lowpass_top"] > target["lowpass_base"]]
    print(f"{len(targets)} stage targets on the grid")
    posts = {key: postcursor_ok(dict(zip(("post_pole_ghz", "lowpass_base", "lowpass_top"), key), **fixed))
             for key in itertools.product(GRID["post_pole_ghz"], GRID["lowpass_base"], GRID["lowpass_top"])}
    targets = [target for target in targets
               if posts[(target["post_pole_ghz"], target["lowpass_base"], target["lowpass_top"])] and precursor_ok(target)]
    print(f"{len(targets)} meet the peak window and both ranges at every factor; searching their codes")
    with Pool(args.jobs) as pool:
        results = pool.map(evaluate, targets, chunksize=4)

    record = Record()
    print(f"channel alone: eye_frac {record.channel[0]:.3f}")
    passing = [(target, result) for target, result in results if result["worst"] >= EYE_FRAC
               and result["worst"] / record.channel[0] >= EYE_RATIO]
    inside = [(target, result) for target, result in results if interior(result["codes"])]
    print(f"{len(inside)} have their best tt codes inside the code ranges, a from {INTERIOR_A[0]:g} to "
          f"{INTERIOR_A[1]:g} and b from {INTERIOR_B[0]:g} to {INTERIOR_B[1]:g}")
    print(f"{len(passing)} hold eye_frac {EYE_FRAC:g} and eye_ratio {EYE_RATIO:g} at every corner with the tt codes")
    ranked = sorted(inside or results, key=lambda item: (round(item[1]["worst"], 2), item[1]["eye"]["tt"][1]), reverse=True)
    print("ten best of them by the worst corner's eye_frac with the tt codes, then by the tt eye opening:")
    for target, result in ranked[:10]:
        eyes = ", ".join(f"{corner} {value[0]:.3f}" for corner, value in result["eye"].items())
        print("  " + ", ".join(f"{name} {target[name]:g}" for name in names) + f": codes a = {result['codes'][0]:g}, b = {result['codes'][1]:g}, {eyes}")
    report(*ranked[0], record)


if __name__ == "__main__":
    main()
