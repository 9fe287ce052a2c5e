"""Best code pair from measured stage responses passed through the reference channel."""

import re
from pathlib import Path

import numpy as np

from . import link, signals


def resample(frequency, response, grid):
    """A measured response on another frequency grid.

    Magnitude and unwrapped phase are interpolated on a log frequency axis. Below the sweep the first point is
    held, and above it the response is taken as zero, where the channel has removed the signal anyway.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("a response needs increasing positive frequencies")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ValueError("a response has a zero or non-finite point")
    grid = np.asarray(grid, dtype=float)
    inside = np.clip(grid, frequency[0], frequency[-1])
    logf = np.log(frequency)
    magnitude = np.exp(np.interp(np.log(inside), logf, np.log(np.abs(response))))
    phase = np.interp(np.log(inside), logf, np.unwrap(np.angle(response)))
    result = magnitude * np.exp(1j * phase)
    result[grid > frequency[-1]] = 0
    return result


def code_table(precursor, postcursor, order=9, polarity=-1):
    """eye_frac of every pair (row: precursor code, column: postcursor code), and the channel's own eye_frac.

    precursor, postcursor: lists of (frequency, response), one a code. The eye is that of link.eye_fraction.
    """
    if not precursor or not postcursor:
        raise ValueError("no responses")
    time, _, _, received = link.channel_record(order)
    step = time[1] - time[0]
    frequency = np.fft.rfftfreq(len(received), step)
    spectrum = np.fft.rfft(received)
    channel = link.eye_fraction(time, received, order, 1)[0]
    post = [resample(f, h, frequency) for f, h in postcursor]
    table = np.zeros((len(precursor), len(postcursor)))
    for row, (f, h) in enumerate(precursor):
        pre = resample(f, h, frequency)
        for column, response in enumerate(post):
            wave = np.fft.irfft(spectrum * pre * response, n=len(received))
            table[row, column] = link.eye_fraction(time, wave, order, polarity)[0]
    return table, channel


def best(table):
    """(row, column) of the largest eye_frac; the first one in row order on a tie."""
    row, column = np.unravel_index(int(np.argmax(table)), table.shape)
    return int(row), int(column)


def read_datasheet_codes(path, count=16):
    """(a_index, b_index) from the .param lines of the datasheet codes include, each exactly once and in range."""
    if not Path(path).is_file():
        raise ValueError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        match = re.match(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if name not in ("a_index", "b_index"):
            raise ValueError(f"{path}:{number}: unknown parameter {name}")
        if name in found:
            raise ValueError(f"{path}:{number}: {name} is set twice")
        if not re.fullmatch(r"\d+", value) or int(value) >= count:
            raise ValueError(f"{path}:{number}: {name} = {value} is not a code index from 0 to {count - 1}")
        found[name] = int(value)
    if missing := [name for name in ("a_index", "b_index") if name not in found]:
        raise ValueError(f"{path}: no {' or '.join(missing)}")
    return found["a_index"], found["b_index"]
