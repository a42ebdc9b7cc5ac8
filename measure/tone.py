"""Tone power and spectrum lines by correlation at known frequencies."""

import numpy as np

from measure.records import RecordError

SAMPLES_PER_PERIOD = 64


def uniform_window(time, voltage, start, stop, samples):
    """The voltage at samples evenly spaced mid-points of [start, stop], which the record must cover."""
    if stop <= start:
        raise RecordError("empty window")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise RecordError(f"record {time[0]:.4g} to {time[-1]:.4g} s does not cover {start:.4g} to {stop:.4g} s")
    grid = start + (stop - start) * (np.arange(samples) + 0.5) / samples
    return grid, np.interp(grid, time, voltage)


def line_amplitude(time, voltage, frequency, start, stop):
    """Peak amplitude of the component at frequency over [start, stop] by correlation.

    The window must hold whole periods of every frequency taken from it, so no leakage enters.
    """
    samples = int(round((stop - start) * frequency)) * SAMPLES_PER_PERIOD
    samples = max(samples, 16 * SAMPLES_PER_PERIOD)
    grid, values = uniform_window(time, voltage, start, stop, samples)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return 2 * abs(np.mean(values * phasor))


def whole_periods_window(stop, frequency, periods):
    """Start of a window of whole periods that ends at stop."""
    return stop - periods / frequency


def power_dbm(amplitude, load=50.0):
    """Power in dBm of a sine of peak amplitude into load ohms."""
    if amplitude <= 0:
        return -np.inf
    return 10 * np.log10(amplitude**2 / (2 * load) / 1e-3)


def tone_power_dbm(time, voltage, frequency, stop, periods, load=50.0):
    """Power of the tone at frequency over the last whole periods before stop."""
    start = whole_periods_window(stop, frequency, periods)
    return power_dbm(line_amplitude(time, voltage, frequency, start, stop), load)


def spectrum_lines(time, voltage, lo_frequency, baseband_frequency, start, stop, load=50.0):
    """Output lines of a single-sideband upconverter in dBm.

    The wanted line is at lo + baseband, the image at lo - baseband, the LO line at lo,
    the counter-intermodulation line at lo - 3 baseband, and the second and third harmonics of
    the wanted line. A four-phase 25% mixer also upconverts the baseband with the third LO
    harmonic onto the lower sideband and with the fifth onto the upper one, so those products
    sit at 3 lo - baseband and 5 lo + baseband.
    """
    period = 1 / baseband_frequency
    cycles = (stop - start) / period
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise RecordError(f"window of {stop - start:.4g} s is not whole baseband periods")
    lines = {
        "wanted": lo_frequency + baseband_frequency,
        "image": lo_frequency - baseband_frequency,
        "lo": lo_frequency,
        "counter_im3": lo_frequency - 3 * baseband_frequency,
        "harmonic2": 2 * (lo_frequency + baseband_frequency),
        "harmonic3": 3 * (lo_frequency + baseband_frequency),
        "lo3_product": 3 * lo_frequency - baseband_frequency,
        "lo5_product": 5 * lo_frequency + baseband_frequency,
    }
    return {name: power_dbm(line_amplitude(time, voltage, frequency, start, stop), load)
            for name, frequency in lines.items()}
