"""Wake record figures"""

import numpy as np

from . import signals


def crossing(time, value, level, after, rising=True):
    """First time after `after` at which value crosses level in the given direction."""
    above = value > level if rising else value < level
    candidates = np.flatnonzero(above[1:] & ~above[:-1] & (time[1:] > after)) + 1
    if len(candidates) == 0:
        return None
    k = candidates[0]
    return time[k - 1] + (level - value[k - 1]) / (value[k] - value[k - 1]) * (time[k] - time[k - 1])


def edges(time, enable, logic_level):
    """Times of every rise and every fall of en, in order."""
    rises, falls = [], []
    at = time[0]
    while (rise := crossing(time, enable, logic_level / 2, at)) is not None:
        rises.append(rise)
        fall = crossing(time, enable, logic_level / 2, rise, rising=False)
        if fall is None:
            break
        falls.append(fall)
        at = fall
    return rises, falls


def record_edges(record, time, enable, clock, logic_level):
    """First and last en rise of a record, after checking its en against the record's timing.

    Records 1, 2 and 4 raise en once, within a nanosecond before (1 and 4) or after (2) a clock edge. Record 3
    raises en just before an edge, drops it 80 ns later for 20 ns and raises it again. The last rise must leave
    600 ns of record.
    """
    if record not in (1, 2, 3, 4):
        raise ValueError(f"no wake record {record}")
    rises, falls = edges(time, enable, logic_level)
    expected = 2 if record == 3 else 1
    if len(rises) != expected or len(falls) != expected - 1:
        raise ValueError(f"record {record} needs {expected} en rises and {expected - 1} falls, "
                         f"not {len(rises)} and {len(falls)}")
    if record == 3 and not (75e-9 < falls[0] - rises[0] < 85e-9 and 15e-9 < rises[1] - falls[0] < 25e-9):
        raise ValueError(f"record 3 drops en {(falls[0] - rises[0]) * 1e9:.1f} ns after its rise for "
                         f"{(rises[1] - falls[0]) * 1e9:.1f} ns, not 80 ns after for 20 ns")
    if time[-1] - rises[-1] < 599e-9:
        raise ValueError(f"the record ends {(time[-1] - rises[-1]) * 1e9:.1f} ns after en, short of 600 ns")

    # place the first rise against the nearest clock edge
    high = clock > logic_level / 2
    rising = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    if len(rising) == 0:
        raise ValueError("the clock never rises")
    clock_edges = [crossing(time, clock, logic_level / 2, time[index - 1]) for index in rising]
    nearest = min(clock_edges, key=lambda edge: abs(edge - rises[0]))
    lead = nearest - rises[0]
    if not 0 < (lead if record != 2 else -lead) < 1e-9:
        side = "after" if record == 2 else "before"
        raise ValueError(f"record {record} raises en {lead * 1e9:+.2f} ns from a clock edge, not just {side} it")
    return rises[0], rises[-1]


def record_figures(time, columns, enable_time, logic_level, peaks_from=None):
    """Figures of one wake record. Times are in ns from enable_time.

    Peaks are taken from peaks_from on (enable_time if None), so that a record that drops and raises en again is
    held to its peaks from the first rise.
    """
    rail = signals.settling_time(time, columns["vreg"], enable_time)
    common_mode = signals.settling_time(time, columns["outcm"], enable_time)
    reference = signals.settling_time(time, columns["iref"], enable_time)
    ready = crossing(time, columns["ready"], logic_level / 2, enable_time)
    ready_ns = (ready - enable_time) * 1e9 if ready is not None else (time[-1] - enable_time) * 1e9
    figures = {"t_rail_settle_ns": rail * 1e9, "t_cm_settle_ns": common_mode * 1e9, "t_ref_settle_ns": reference * 1e9,
               "t_ready_ns": ready_ns, "rail_final_v": float(columns["vreg"][time >= time[-1] - 20e-9].mean())}
    figures["ready_margin_ns"] = ready_ns - max(figures["t_rail_settle_ns"], figures["t_cm_settle_ns"])
    after = time >= (enable_time if peaks_from is None else peaks_from)
    figures["rail_peak_v"] = float(columns["vreg"][after].max())
    figures["replica_peak_v"] = float(columns["replica"][after].max())
    opened = bypass_opening(time, columns["bypass"], enable_time)
    for name, key in (("vreg", "rail"), ("incm", "input_cm")):
        final = columns[name][time >= time[-1] - 20e-9].mean()
        figures[f"{key}_error_at_bypass_pct"] = float(100 * (np.interp(opened, time, columns[name]) - final) / final)
    return figures


def bypass_opening(time, bypass, enable_time):
    """Time at which the input bypass opens after enable_time."""
    opened = crossing(time, bypass, bypass.max() / 2, enable_time, rising=False)
    if opened is None:
        raise ValueError("the bypass never opened")
    return opened


# The chain follows its input common mode within a few ns, and the rail recovers from the bypass kick within about
# 20 ns, so the fit starts 40 ns after the bypass opens.
CM_GAIN_DELAY = 40e-9
# Below 0.1 mV of input deviation, a microvolt of rail or solver residual at the output moves the ratio by 0.01.
CM_GAIN_LEAST_INPUT = 1e-4


def cm_gain(time, incm, outcm, opened, delay=CM_GAIN_DELAY, least_input=CM_GAIN_LEAST_INPUT, final_window=20e-9):
    """Chain common-mode gain from the bypass release: (gain, largest input deviation in V).

    The gain is the least-squares ratio of the output common-mode deviation to the input common-mode deviation,
    both taken from their means over the last final_window, from delay after the bypass opens to the record's
    end. gain is None when the input deviates by less than least_input over that span, too little to divide by.
    """
    time = np.asarray(time, dtype=float)
    incm = np.asarray(incm, dtype=float)
    outcm = np.asarray(outcm, dtype=float)
    if len(time) < 2 or len(incm) != len(time) or len(outcm) != len(time) or np.any(np.diff(time) <= 0):
        raise ValueError("the common-mode waveforms need increasing times and one value at each")
    if not (np.all(np.isfinite(incm)) and np.all(np.isfinite(outcm))):
        raise ValueError("a common-mode value is not finite")
    start = opened + delay
    if time[-1] - start < 5 * final_window:
        raise ValueError(f"the record ends {(time[-1] - opened) * 1e9:.1f} ns after the bypass opens, too soon for the fit")
    tail = time >= time[-1] - final_window
    span = time >= start
    input_deviation = incm[span] - incm[tail].mean()
    output_deviation = outcm[span] - outcm[tail].mean()
    largest = float(np.abs(input_deviation).max())
    if largest < least_input:
        return None, largest
    return float(input_deviation @ output_deviation / (input_deviation @ input_deviation)), largest
