"""ngspice wrdata records."""

import math
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A record that is missing, garbled or too short to measure."""


def read_rows(path, columns):
    """Read a whitespace table of finite numbers with the given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if len(values) != columns:
                raise RecordError(f"{path}:{number}: {len(values)} columns, expected {columns}")
            if not all(math.isfinite(value) for value in values):
                raise RecordError(f"{path}:{number}: value is not finite")
            rows.append(values)
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two rows")
    return np.array(rows)


def read_wrdata(path, names):
    """Read a wrdata file of real vectors into a dict of arrays keyed by time and names.

    wrdata writes the scale before every vector, so a file of n vectors has 2n columns.
    """
    data = read_rows(path, 2 * len(names))
    if np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: time goes backwards")
    # ngspice can write a breakpoint twice, so keep the last row of each time
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    record = {"time": data[:, 0]}
    for index, name in enumerate(names):
        record[name] = data[:, 2 * index + 1]
    return record
