"""Readers for the files that the benches write."""

from pathlib import Path

import numpy as np


def read_table(path, columns):
    """A wrdata file written with wr_vecnames and wr_singlescale: a header line, then rows of numbers.

    Returns an array of shape (rows, columns). A missing file, a short row, a word where a number belongs,
    a non-finite value or an empty table raises ValueError.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two rows of data")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != columns:
            raise ValueError(f"{path}:{number}: {len(words)} columns where {columns} belong")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return table


def read_response(path):
    """Frequency and complex response from a wrdata file of one complex vector."""
    table = read_table(path, 3)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: frequencies do not increase")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def read_waveforms(path, names):
    """Time and the named real vectors from a wrdata file of a transient."""
    table = read_table(path, 1 + len(names))
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: times do not increase")
    return table[:, 0], {name: table[:, 1 + index] for index, name in enumerate(names)}


def read_codes(folder, stem, count):
    """The responses stem_0.dat .. stem_<count-1>.dat, all of which must exist."""
    return [read_response(Path(folder) / f"{stem}_{code}.dat") for code in range(count)]


def read_named(path, names):
    """Columns of a wrdata file of a transient, found by the vector names in its header."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    header = path.read_text().split("\n", 1)[0].split()
    if missing := [name for name in names if name not in header]:
        raise ValueError(f"{path}: no column {', '.join(missing)} in the header {' '.join(header)}")
    table = read_table(path, len(header))
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: times do not increase")
    return table[:, 0], {name: table[:, header.index(name)] for name in names}
