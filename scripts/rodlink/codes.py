"""Best code pair from measured stage responses passed through the reference channel."""

import re
from pathlib import Path

import numpy as np

from . import data, link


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


def eye_tables(precursor, postcursor, order=9, polarity=-1, front=None):
    """eye_frac and eye opening of every pair (row: precursor code, column: postcursor code), and the channel's eye_frac.

    precursor, postcursor: lists of (frequency, response), one a code. front: an optional (frequency, response)
    in front of every pair, such as the input network. The opening is in the units of a +-1 transmitter.
    """
    if not precursor or not postcursor:
        raise ValueError("no responses")
    time, _, _, received = link.channel_record(order)
    step = time[1] - time[0]
    frequency = np.fft.rfftfreq(len(received), step)
    spectrum = np.fft.rfft(received)
    if front is not None:
        spectrum = spectrum * resample(*front, frequency)
    channel = link.eye_fraction(time, received, order, 1)[0]
    post = [resample(f, h, frequency) for f, h in postcursor]
    fractions = np.zeros((len(precursor), len(postcursor)))
    openings = np.zeros_like(fractions)
    for row, (f, h) in enumerate(precursor):
        pre = resample(f, h, frequency)
        for column, response in enumerate(post):
            wave = np.fft.irfft(spectrum * pre * response, n=len(received))
            fraction, opening, _, _ = link.eye_fraction(time, wave, order, polarity)
            fractions[row, column], openings[row, column] = fraction, opening
    return fractions, openings, channel


def code_table(precursor, postcursor, order=9, polarity=-1):
    """eye_frac of every pair (row: precursor code, column: postcursor code), and the channel's own eye_frac."""
    fractions, _, channel = eye_tables(precursor, postcursor, order, polarity)
    return fractions, channel


def corner_tables(spec, corners, order=9, polarity=-1, count=16):
    """Eye tables of each corner from a run's stage responses.

    spec holds precursor_ac/CORNER and postcursor_ac/CORNER, each with its responses, and the precursor folder
    holds the input network's response (input_ac.dat), which goes in front of every pair. Returns a dict of
    corner to (eye_frac table, opening table, channel eye_frac).
    """
    if not corners:
        raise ValueError("no corners")
    tables = {}
    for corner in corners:
        folder = Path(spec) / "precursor_ac" / corner
        precursor = data.read_codes(folder, "precursor_ac", count)
        postcursor = data.read_codes(Path(spec) / "postcursor_ac" / corner, "postcursor_ac", count)
        front = data.read_response(folder / "input_ac.dat")
        tables[corner] = eye_tables(precursor, postcursor, order, polarity, front)
    return tables


def worst_corner(tables):
    """Lowest value of each pair over the corners' tables, which must all have one shape."""
    tables = [np.asarray(table, dtype=float) for table in tables]
    if not tables:
        raise ValueError("no tables")
    if any(table.shape != tables[0].shape or table.ndim != 2 for table in tables):
        raise ValueError("the corners' tables differ in shape")
    if not all(np.all(np.isfinite(table)) for table in tables):
        raise ValueError("a table is not finite")
    return np.min(tables, axis=0)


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
