"""The link record: PRBS through the reference channel, and its eye figures."""

import numpy as np

from . import signals

AMPLITUDE = 0.05  # per side, so 200 mVppd differential at the transmitter
COMMON_MODE = 0.6
LEAD_PERIODS = {7: 8, 9: 2}
DECIMATE = 2


def channel_record(order):
    """Times, bits, measured-period length and the channel output (+-1 at the transmitter) of a link record."""
    bits, period = signals.record_bits(order, LEAD_PERIODS[order])
    received = signals.through(signals.nrz(bits), signals.channel_s21)
    time = np.arange(len(received)) * signals.UNIT_INTERVAL / signals.STEPS_PER_UI
    return time, bits, period, received


def first_measured_bit(order):
    return LEAD_PERIODS[order] * (2**order - 1) * signals.UNIT_INTERVAL


def eye_fraction(time, value, order, polarity, search_bits=12):
    """eye over full swing of a waveform driven by the record of this order, with bit 0 sent at time 0.

    The eye is the inner opening at the best sampling phase over the measured PRBS period. Full swing is the
    highest minus the lowest sample at that phase over the measured period and the runs of ones and zeros after
    it, so the fraction never exceeds 1 and overshoot lowers it. Returns (fraction, opening, swing, offset).
    """
    bits, period = signals.record_bits(order, LEAD_PERIODS[order])
    first = first_measured_bit(order)
    measured = bits[LEAD_PERIODS[order] * period:(LEAD_PERIODS[order] + 1) * period]
    opening, offset = signals.best_eye(time, value, measured, first, polarity, search_bits)
    swing = signals.full_swing(time, value, first, period + 2 * signals.RUN_BITS, offset)
    if swing <= 0:
        raise ValueError("the record has no swing at the sampling phase")
    return opening / swing, opening, swing, offset


def zero_threshold(time, value, order, polarity, offset):
    """Opening about a slicer threshold at zero and the mean sampled value, at the given sampling offset."""
    bits, period = signals.record_bits(order, LEAD_PERIODS[order])
    measured = bits[LEAD_PERIODS[order] * period:(LEAD_PERIODS[order] + 1) * period]
    at = first_measured_bit(order) + offset + np.arange(period) * signals.UNIT_INTERVAL
    samples = polarity * np.interp(at, time, value)
    return 2 * min(samples[measured == 1].min(), -samples[measured == 0].max()), float(samples.mean())


def pwl_lines(order):
    """Two behavioural sources, chp and chn, that replay the channel output about the stated common mode.

    Each holds the stated amplitude times the deck's parameter amplitude_scale, so one stimulus serves the 200 mVppd
    benches and the 440 mVppd run. A B source with pwl(TIME, ...) is used because a PWL voltage source sets a
    breakpoint at every point, and ngspice then takes four or five steps between points, which made the link benches
    several times slower.
    """
    time, _, _, received = channel_record(order)
    time, received = time[::DECIMATE], received[::DECIMATE]
    lines = []
    for name, sign in (("chp", 1), ("chn", -1)):
        points = ", ".join(f"{t:.5e}, {sign * AMPLITUDE * value:.7f}" for t, value in zip(time, received))
        lines.append(f"B{name} {name} vss V = {COMMON_MODE:.6f} + {{amplitude_scale}} * pwl(TIME, {points})")
    return lines
