"""Figures of a stage's frequency response."""

import numpy as np


def magnitude_at(frequency, response, at):
    """|H| at one frequency, interpolated on a log frequency axis."""
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz is outside the sweep")
    return float(np.interp(np.log(at), np.log(frequency), np.abs(response)))


def peaking(frequency, response, reference=10e6):
    """Peaking in dB (max |H| over |H(reference)|) and the frequency of the maximum."""
    magnitude = np.abs(response)
    top = int(magnitude.argmax())
    return 20 * np.log10(magnitude[top] / magnitude_at(frequency, response, reference)), float(frequency[top])


def postcursor_figures(responses, least_peaking_db=1.0):
    """Peaking range over the codes, and the lowest and highest peak frequency of codes peaking least_peaking_db."""
    rows = [peaking(frequency, response) for frequency, response in responses]
    gains = [gain for gain, _ in rows]
    peaks = [peak for gain, peak in rows if gain >= least_peaking_db]
    if not peaks:
        raise ValueError(f"no code peaks by {least_peaking_db} dB")
    return {"rows": rows, "peaking_range_db": max(gains) - min(gains),
            "f_peak_min_ghz": min(peaks) / 1e9, "f_peak_max_ghz": max(peaks) / 1e9}


def precursor_range(responses, at=2.5e9):
    """Range of |H(at)| over the codes in dB, with each code's |H(at)|."""
    values = [magnitude_at(frequency, response, at) for frequency, response in responses]
    if min(values) <= 0:
        raise ValueError("a code has no response")
    return 20 * np.log10(max(values) / min(values)), values


def dc_gains(responses, highest_start=20e6):
    """dc gain of each code's response: the real part at the first point of its sweep.

    The stage poles lie above 1 GHz, so at 20 MHz or below the real part stands for dc to well under 0.1%, even for
    a code whose dc gain is near zero and whose phase there is far from 0 or 180 degrees.
    """
    if not responses:
        raise ValueError("no responses")
    gains = []
    for code, (frequency, response) in enumerate(responses):
        if frequency[0] > highest_start:
            raise ValueError(f"code {code}: the sweep starts at {frequency[0]:g} Hz, above {highest_start:g} Hz")
        first = complex(np.asarray(response)[0])
        if not np.isfinite(first):
            raise ValueError(f"code {code} has no dc response")
        gains.append(first.real)
    return gains


def fit_output_pole(frequency, response, low=1e9, high=100e9, steps=120):
    """Pole p of H = (A/(1 + s/w1) - B)/(1 + s/p), fitted by least squares over w1 and p on a log grid.

    A and B are solved linearly for each pair of poles. Returns (p in Hz, w1 in Hz, A, B).
    """
    s = 2j * np.pi * np.asarray(frequency)
    grid = np.geomspace(low / 10, high, steps)
    best = (np.inf, None)
    for dominant in grid[grid < high / 4]:
        lowpass = 1 / (1 + s / (2 * np.pi * dominant))
        for pole in grid[grid > dominant]:
            output = 1 / (1 + s / (2 * np.pi * pole))
            basis = np.stack([lowpass * output, -output], axis=1)
            stacked = np.concatenate([basis.real, basis.imag])
            target = np.concatenate([response.real, response.imag])
            (gain_a, gain_b), *_ = np.linalg.lstsq(stacked, target, rcond=None)
            error = np.sum(np.abs(basis @ np.array([gain_a, gain_b]) - response) ** 2)
            if error < best[0]:
                best = (error, (pole, dominant, gain_a, gain_b))
    return best[1]


def impulse_transfer(stage_input, stage_output, step, band=(5e6, 20e9)):
    """Transfer function of a stage over the band, from records of its input and output after an impulse.

    Both records must start at the impulse and have decayed by their end. Returns (frequency, H).
    """
    stage_input = np.asarray(stage_input, dtype=float)
    stage_output = np.asarray(stage_output, dtype=float)
    if len(stage_input) != len(stage_output) or len(stage_input) < 16:
        raise ValueError("the impulse records must be of equal length, 16 samples or more")
    if not (np.all(np.isfinite(stage_input)) and np.all(np.isfinite(stage_output))):
        raise ValueError("an impulse record is not finite")
    frequency = np.fft.rfftfreq(len(stage_input), step)
    spectrum = np.fft.rfft(stage_input)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 10 or np.any(np.abs(spectrum[inside]) == 0):
        raise ValueError("the input record has no spectrum over the band")
    return frequency[inside], np.fft.rfft(stage_output)[inside] / spectrum[inside]
