"""Fits of the model's parameters to run results."""

import numpy as np
from scipy.optimize import least_squares

from model import equations


class FitError(ValueError):
    """Run results that cannot give the model's parameters."""


def _finite_positive(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise FitError(f"{name}: no values")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FitError(f"{name}: values must be finite and positive")
    return values


def power_law(currents, gains, reference_current):
    """G0 and alpha of G(I) = G0 (I/I0)^alpha by a straight line in log-log."""
    currents = _finite_positive("currents", currents)
    gains = _finite_positive("gains", gains)
    if currents.size != gains.size or np.unique(currents).size < 2:
        raise FitError("power law needs gains at two or more currents")
    alpha, log_g0 = np.polyfit(np.log(currents / reference_current), np.log(gains), 1)
    return float(np.exp(log_g0)), float(alpha)


def rapp_model(emfs, currents, outputs, reference_current, start, weights=None):
    """Every parameter of output_amplitude, fitted in dB to points at several levels and codes.

    start holds first guesses for g0, alpha, vsat0 and smoothness, and weights, if
    given, scales each point's error.
    """
    emfs = _finite_positive("baseband levels", emfs)
    currents = _finite_positive("currents", currents)
    outputs = _finite_positive("output amplitudes", outputs)
    if not emfs.size == currents.size == outputs.size:
        raise FitError("levels, currents and outputs differ in number")
    if emfs.size < 5:
        raise FitError("compression fit needs at least five points")
    weights = np.ones(emfs.size) if weights is None else _finite_positive("weights", weights)
    if weights.size != emfs.size:
        raise FitError("weights and points differ in number")

    def error_db(vector):
        parameters = dict(zip(("g0", "alpha", "vsat0", "smoothness"), vector), i0=reference_current)
        model = equations.output_amplitude(emfs, currents, parameters)
        return 20 * np.log10(model / outputs)

    def residual(vector):
        return weights * error_db(vector)

    first = [start["g0"], start["alpha"], start["vsat0"], start["smoothness"]]
    result = least_squares(residual, first, bounds=([1e-3, 0.0, 1e-3, 0.3], [1e3, 1.5, 10.0, 10.0]),
                           x_scale="jac")
    if not result.success:
        raise FitError(f"compression fit did not converge: {result.message}")
    parameters = dict(zip(("g0", "alpha", "vsat0", "smoothness"), map(float, result.x)),
                      i0=reference_current)
    return parameters, float(np.max(np.abs(error_db(result.x))))


def detector_line(amplitudes, differences):
    """Slope factor and offset of the detector difference against drain amplitude."""
    amplitudes = _finite_positive("drain amplitudes", amplitudes)
    differences = np.asarray(differences, dtype=float)
    if differences.shape != amplitudes.shape or not np.all(np.isfinite(differences)):
        raise FitError("detector differences must be finite, one for each amplitude")
    if np.unique(amplitudes).size < 2:
        raise FitError("detector line needs two or more drain amplitudes")
    slope, offset = np.polyfit(amplitudes, differences, 1)
    if slope <= 0:
        raise FitError("detector difference does not rise with the drain amplitude")
    return float(slope), float(offset)


def sigma(values, name):
    """Sample standard deviation of at least three finite values."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise FitError(f"{name}: need three or more finite samples")
    return float(np.std(values, ddof=1))
