"""S22 and the stability factor mu from ngspice .sp records."""

import numpy as np
import skrf

from measure.records import RecordError, read_rows

ORDER = ((0, 0), (1, 0), (0, 1), (1, 1))


def read_sparam(path):
    """Read a wrdata file of S_1_1 S_2_1 S_1_2 S_2_2 into a scikit-rf Network."""
    data = read_rows(path, 12)
    if np.any(data[:, [3, 6, 9]] != data[:, [0]]):
        raise RecordError(f"{path}: frequency columns differ")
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
