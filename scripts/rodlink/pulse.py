"""Isolated bit through the reference channel, and the cursor error between two pulse responses."""

import numpy as np

from . import link, signals

STEP = signals.UNIT_INTERVAL / signals.STEPS_PER_UI
PATTERN_BITS = 128
FIRST_CURSOR = -2
LAST_CURSOR = 8


def isolated_bit(send_time, length, pattern_bits=PATTERN_BITS):
    """Channel output of one 1 bit on a background of 0 bits, as (time, pulse, background) at the link's step.

    The bit leaves the transmitter at send_time. pulse is the channel output less that of the background alone,
    both in units of the +-1 transmitter levels, so it rises from 0 towards 2. The pattern is periodic, so it is
    made long enough for the channel's tail to die out before it wraps.
    """
    if not 0 < send_time < length:
        raise ValueError("the bit must be sent inside the record")
    pattern = np.zeros(pattern_bits, dtype=int)
    pattern[pattern_bits // 2] = 1
    received = signals.through(signals.nrz(pattern), signals.channel_s21)
    background = signals.through(signals.nrz(np.zeros(pattern_bits, dtype=int)), signals.channel_s21)
    first = pattern_bits // 2 * signals.STEPS_PER_UI - int(round(send_time / STEP))
    count = int(round(length / STEP)) + 1
    if first < 0 or first + count > len(received):
        raise ValueError(f"a record of {length * 1e9:g} ns does not fit in {pattern_bits} bits")
    window = slice(first, first + count)
    return np.arange(count) * STEP, received[window] - background[window], background[window]


def source_lines(time, pulse, background):
    """Sources chp and chn that replay the isolated bit, and the parameter pulse_on that scales its pulse.

    The background of 0 bits is a constant level, so pulse_on = 0 leaves the background alone.
    """
    if np.ptp(background) > 1e-9:
        raise ValueError("the background is not a constant level")
    time, pulse = time[::link.DECIMATE], pulse[::link.DECIMATE]
    points = ", ".join(f"{t:.5e}, {value:.6f}" for t, value in zip(time, pulse))
    lines = [".param pulse_on = 1"]
    for name, sign in (("chp", 1), ("chn", -1)):
        level = link.COMMON_MODE + sign * link.AMPLITUDE * background[0]
        operator = "+" if sign > 0 else "-"
        lines.append(f"B{name} {name} vss V = {level:.6f} {operator} {link.AMPLITUDE:.6f} * {{pulse_on}} * pwl(TIME, {points})")
    return lines


def _checked(time, value, name):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or len(time) < 2 or len(time) != len(value):
        raise ValueError(f"the {name} pulse needs two samples or more, with one time a sample")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError(f"the {name} pulse is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"the {name} pulse's times do not increase")
    return time, value


def main_cursor_time(time, value):
    """Time of the largest |value|, refined by a parabola through the fine samples around it."""
    grid = np.arange(time[0], time[-1], STEP / 4)
    magnitude = np.abs(np.interp(grid, time, value))
    top = int(magnitude.argmax())
    if 0 < top < len(grid) - 1:
        left, middle, right = magnitude[top - 1:top + 2]
        curvature = left - 2 * middle + right
        if curvature < 0:
            return float(grid[top] + 0.5 * (left - right) / curvature * (grid[1] - grid[0]))
    return float(grid[top])


def cursors(time, value, main_time, first=FIRST_CURSOR, last=LAST_CURSOR):
    """Samples at main_time + k UI for k from first to last."""
    at = main_time + np.arange(first, last + 1) * signals.UNIT_INTERVAL
    if at[0] < time[0] or at[-1] > time[-1]:
        raise ValueError(f"the pulse does not cover cursors {first} to {last} around {main_time * 1e9:.3f} ns")
    return np.interp(at, time, value)


def pulse_error(reference_time, reference, compared_time, compared, first=FIRST_CURSOR, last=LAST_CURSOR):
    """Worst |cursor difference| over cursors first to last, divided by the reference's main cursor.

    Each pulse is sampled at UI spacing from its own main cursor (its largest |value|), which is the best phase
    for the reference and takes out any difference of latency between the two. Returns (error, worst cursor,
    reference cursors, compared cursors), the cursors from first to last.
    """
    reference_time, reference = _checked(reference_time, reference, "reference")
    compared_time, compared = _checked(compared_time, compared, "compared")
    expected = cursors(reference_time, reference, main_cursor_time(reference_time, reference), first, last)
    found = cursors(compared_time, compared, main_cursor_time(compared_time, compared), first, last)
    main = expected[-first]
    if main == 0:
        raise ValueError("the reference pulse has no main cursor")
    difference = np.abs(found - expected)
    worst = int(difference.argmax())
    return float(difference[worst] / abs(main)), worst + first, expected, found
