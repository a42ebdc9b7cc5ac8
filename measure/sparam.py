"""S22 and the stability factor mu from ngspice .sp records."""

import math
from pathlib import Path

import numpy as np
import skrf

from measure.records import RecordError

ORDER = ((0, 0), (1, 0), (0, 1), (1, 1))


def read_sparam(path):
    """Read a wrdata file of S_1_1 S_2_1 S_1_2 S_2_2 into a scikit-rf Network."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 12:
                raise RecordError(f"{path}:{number}: {len(fields)} columns, expected 12")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise RecordError(f"{path}:{number}: value is not finite")
            if len({values[0], values[3], values[6], values[9]}) != 1:
                raise RecordError(f"{path}:{number}: frequency columns differ")
            rows.append(values)
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two frequencies")
    data = np.array(rows)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: frequency does not increase")
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    for index, (row, column) in enumerate(ORDER):
        s[:, row, column] = data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)


def band(network, low, high):
    frequency = network.f
    keep = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(keep) < 2:
        raise RecordError(f"fewer than two points from {low:.4g} to {high:.4g} Hz")
    return keep


def s22_max_db(network, low, high):
    """Worst output return loss over the band, in dB."""
    keep = band(network, low, high)
    return float(np.max(20 * np.log10(np.abs(network.s[keep, 1, 1]))))


def mu(network):
    """Edwards-Sinsky stability factor of the output port."""
    s = network.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def mu_min(network, low, high):
    keep = band(network, low, high)
    return float(np.min(mu(network)[keep]))
