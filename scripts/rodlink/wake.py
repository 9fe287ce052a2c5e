"""Wake figures of one record, and the worst over records."""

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


def record_figures(time, columns, enable_time, logic_level):
    """Figures of one wake record. Times are in ns from enable_time."""
    rail = signals.settling_time(time, columns["vreg"], enable_time)
    common_mode = signals.settling_time(time, columns["outcm"], enable_time)
    reference = signals.settling_time(time, columns["iref"], enable_time)
    ready = crossing(time, columns["ready"], logic_level / 2, enable_time)
    ready_ns = (ready - enable_time) * 1e9 if ready is not None else (time[-1] - enable_time) * 1e9
    figures = {"t_rail_settle_ns": rail * 1e9, "t_cm_settle_ns": common_mode * 1e9, "t_ref_settle_ns": reference * 1e9,
               "t_ready_ns": ready_ns, "rail_final_v": float(columns["vreg"][time >= time[-1] - 20e-9].mean())}
    figures["ready_margin_ns"] = ready_ns - max(figures["t_rail_settle_ns"], figures["t_cm_settle_ns"])
    after = time >= enable_time
    figures["rail_peak_v"] = float(columns["vreg"][after].max())
    figures["replica_peak_v"] = float(columns["replica"][after].max())
    opened = crossing(time, columns["bypass"], columns["bypass"].max() / 2, enable_time, rising=False)
    if opened is None:
        raise ValueError("the bypass never opened")
    for name, key in (("vreg", "rail"), ("incm", "input_cm")):
        final = columns[name][time >= time[-1] - 20e-9].mean()
        figures[f"{key}_error_at_bypass_pct"] = float(100 * (np.interp(opened, time, columns[name]) - final) / final)
    return figures


WORST = {"t_rail_settle_ns": max, "t_cm_settle_ns": max, "t_ref_settle_ns": max, "t_ready_ns": max,
         "ready_margin_ns": min, "rail_peak_v": max, "replica_peak_v": max}


def worst(records):
    """The worst of each figure over the records. rail_final_v and the bypass errors keep every record's value."""
    if not records:
        raise ValueError("no wake record")
    result = {name: pick(record[name] for record in records) for name, pick in WORST.items()}
    for name in ("rail_final_v", "rail_error_at_bypass_pct", "input_cm_error_at_bypass_pct"):
        result[name] = [record[name] for record in records]
    return result


def split_records(time, enable, logic_level, least_length=590e-9):
    """(start, enable_time, end) of each record: an en rise held for least_length, from the fall before it."""
    rises, falls = [], []
    at = time[0]
    while (rise := crossing(time, enable, logic_level / 2, at)) is not None:
        rises.append(rise)
        fall = crossing(time, enable, logic_level / 2, rise, rising=False)
        falls.append(fall if fall is not None else time[-1])
        at = falls[-1]
        if fall is None:
            break
    records = []
    for index, (rise, fall) in enumerate(zip(rises, falls)):
        if fall - rise >= least_length:
            records.append((falls[index - 1] if index else time[0], rise, fall))
    return records
