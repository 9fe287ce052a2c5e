"""Link stimulus and waveform measurements."""

import numpy as np

UNIT_INTERVAL = 200e-12
STEPS_PER_UI = 32
RUN_BITS = 16
# Phase step of the eye search: on the steepest edges met at the sampling phase (about 0.35 mV/ps on a 20 mV
# swing) a 0.2 ps step moves a sample by under 0.1 mV
FINE_STEP = 0.2e-12


def prbs(order):
    """One period of the PRBS of the given order (7 or 9), as 0/1 bits."""
    taps = {7: (7, 6), 9: (9, 5)}
    if order not in taps:
        raise ValueError(f"no PRBS of order {order}")
    first, second = taps[order]
    state = [1] * order
    bits = []
    for _ in range(2**order - 1):
        new = state[first - 1] ^ state[second - 1]
        bits.append(state[-1])
        state = [new] + state[:-1]
    return np.array(bits, dtype=int)


def channel_s21(frequency, loss_db=6.0, delay=1e-9):
    """Reference channel: skin and dielectric terms of equal weight, linear phase."""
    f = np.abs(np.asarray(frequency, dtype=float))
    ratio = f / 2.5e9
    alpha_db = loss_db / 2 * (np.sqrt(ratio) + ratio)
    magnitude = 10 ** (-alpha_db / 20)
    return magnitude * np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) * delay)


def nrz(bits, edge=20e-12, step=UNIT_INTERVAL / STEPS_PER_UI):
    """Bipolar NRZ of +-1 with linear edges of the given 0-100% time, sampled every step."""
    samples_per_bit = int(round(UNIT_INTERVAL / step))
    levels = np.repeat(2.0 * np.asarray(bits) - 1.0, samples_per_bit)
    width = max(1, int(round(edge / step)))
    kernel = np.ones(width) / width
    wrapped = np.concatenate([levels[-width:], levels])
    return np.convolve(wrapped, kernel, mode="full")[width:width + len(levels)]


def through(waveform, response, step=UNIT_INTERVAL / STEPS_PER_UI):
    """Periodic waveform through a frequency response H(f)."""
    spectrum = np.fft.rfft(waveform)
    frequency = np.fft.rfftfreq(len(waveform), step)
    return np.fft.irfft(spectrum * response(frequency), n=len(waveform))


def record_bits(order, lead_periods):
    """Lead periods of the PRBS, the measured period, a run of ones, a run of zeros, and the period's start again."""
    period = prbs(order)
    runs = np.array([1] * RUN_BITS + [0] * RUN_BITS)
    return np.concatenate([np.tile(period, lead_periods + 1), runs, period[:RUN_BITS]]), len(period)


def eye(samples, bits, polarity=1):
    """Inner vertical opening at one sampling phase: lowest one minus highest zero."""
    values = polarity * np.asarray(samples, dtype=float)
    bits = np.asarray(bits)
    if len(values) != len(bits) or not (bits == 1).any() or not (bits == 0).any():
        raise ValueError("eye needs one sample per bit and both bit values")
    return values[bits == 1].min() - values[bits == 0].max()


def sample_grid(time, value, first_bit_time, count, offsets):
    """Samples at first_bit_time + offset + k UI for each offset (rows) and k < count (columns)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or len(time) != len(value) or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(value)):
        raise ValueError("waveform must have increasing times and finite values")
    at = first_bit_time + np.asarray(offsets, dtype=float)[:, None] + np.arange(count)[None, :] * UNIT_INTERVAL
    if at.min() < time[0] or at.max() > time[-1]:
        raise ValueError("waveform does not cover every sampled bit")
    return np.interp(at, time, value)


def best_eye(time, value, bits, first_bit_time, polarity=1, search_bits=8, fine_step=FINE_STEP):
    """Best inner opening over every phase in one UI and every latency up to search_bits.

    time, value: the waveform. bits: the measured bits, bit k driven from first_bit_time + k UI.
    The phases are searched on the stimulus grid (STEPS_PER_UI a UI) and then every fine_step within one grid
    step either side of the best grid phase, so that the phase found does not depend on where the waveform's
    delay falls between grid points. Returns (opening, sample time offset from first_bit_time).
    """
    bits = np.asarray(bits)
    if not (bits == 1).any() or not (bits == 0).any():
        raise ValueError("eye needs both bit values")
    if not 0 < fine_step <= UNIT_INTERVAL / STEPS_PER_UI:
        raise ValueError("the fine step must be positive and no longer than a grid step")

    def openings(offsets):
        values = polarity * sample_grid(time, value, first_bit_time, len(bits), offsets)
        return values[:, bits == 1].min(axis=1) - values[:, bits == 0].max(axis=1)

    # Search the grid, then refine about its best phase
    grid = UNIT_INTERVAL / STEPS_PER_UI
    offsets = np.arange(0, search_bits * STEPS_PER_UI) * grid
    coarse = openings(offsets)
    centre = offsets[int(coarse.argmax())]
    count = int(round(grid / fine_step))
    fine = centre + np.arange(-count, count + 1) * (grid / count)
    fine = fine[(fine >= 0) & (fine <= offsets[-1])]
    found = openings(fine)
    best = int(found.argmax())
    return float(found[best]), float(fine[best])


def full_swing(time, value, first_bit_time, count, offset):
    """Outer eye at the decision instant: highest minus lowest of count samples taken offset after each bit."""
    if count < 2:
        raise ValueError("full swing needs two samples or more")
    samples = sample_grid(time, value, first_bit_time, count, [offset])[0]
    return float(samples.max() - samples.min())


def settling_time(time, value, enable_time, band=0.01, final_window=20e-9, drift_window=100e-9, drift_limit=0.001,
                  least_move_bands=20):
    """Last time after enable at which the node leaves a band of band x |final| around its final value.

    The record counts only if it drifts less than drift_limit x |final| over its last drift_window and has moved
    least_move_bands bands from its value before enable. Otherwise the record length is returned.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or len(time) != len(value) or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(value)):
        raise ValueError("waveform must have increasing times and finite values")
    if not time[0] < enable_time < time[-1] - drift_window:
        raise ValueError("enable must fall inside the record, ahead of its drift window")
    length = time[-1] - enable_time
    final = value[time >= time[-1] - final_window].mean()
    tail = value[time >= time[-1] - drift_window]
    before = value[time < enable_time][-1]
    width = band * abs(final)
    if width == 0 or tail.max() - tail.min() > drift_limit * abs(final) or abs(final - before) < least_move_bands * width:
        return length
    outside = np.nonzero((np.abs(value - final) > width) & (time >= enable_time))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        return length
    # interpolate the band crossing
    t0, t1, v0, v1 = time[last], time[last + 1], abs(value[last] - final), abs(value[last + 1] - final)
    crossing = t0 + (v0 - width) / (v0 - v1) * (t1 - t0) if v0 != v1 else t1
    return crossing - enable_time
