"""Model equations of the front end."""

import math

import numpy as np

LOAD_OHM = 50.0
THERMAL_VOLTAGE_27C = 0.025852


def dbm(amplitude, load=LOAD_OHM):
    """Power in dBm of a sine of peak amplitude into load ohms."""
    return 10 * np.log10(np.asarray(amplitude, dtype=float) ** 2 / (2 * load) / 1e-3)


def amplitude_of(power_dbm, load=LOAD_OHM):
    """Peak amplitude of a sine of power_dbm into load ohms."""
    return np.sqrt(2 * load * 1e-3 * 10 ** (np.asarray(power_dbm, dtype=float) / 10))


def gain(current, g0, i0, alpha):
    """Conversion gain G(I) = G0 (I/I0)^alpha, baseband EMF to rfout amplitude."""
    return g0 * (np.asarray(current, dtype=float) / i0) ** alpha


def saturation(current, vsat0, i0):
    """Rapp saturation amplitude, proportional to the class A bias current."""
    return vsat0 * np.asarray(current, dtype=float) / i0


def rapp(linear, vsat, smoothness):
    """AM-AM: output amplitude for a linear output amplitude."""
    linear = np.asarray(linear, dtype=float)
    return linear / (1 + (linear / vsat) ** (2 * smoothness)) ** (1 / (2 * smoothness))


def output_amplitude(emf, current, parameters):
    """rfout amplitude at baseband EMF emf and driver current."""
    linear = gain(current, parameters["g0"], parameters["i0"], parameters["alpha"]) * emf
    vsat = saturation(current, parameters["vsat0"], parameters["i0"])
    return rapp(linear, vsat, parameters["smoothness"])


def output_compression(vsat, smoothness, compression_db):
    """Output amplitude at which the Rapp curve sits compression_db below its linear extension."""
    if not 0 < compression_db < 20:
        raise ValueError(f"compression of {compression_db} dB is outside the curve's range")
    linear = vsat * (10 ** (smoothness * compression_db / 10) - 1) ** (1 / (2 * smoothness))
    return linear * 10 ** (-compression_db / 20)


def output_1db_compression(vsat, smoothness):
    """Output amplitude at which the Rapp curve sits 1 dB below its linear extension."""
    return output_compression(vsat, smoothness, 1.0)


def cubic_from_two_tone(tone_input, fundamental, intermod):
    """a1 and a3 of y = a1 x + a3 x^3 from one two-tone level.

    With two tones of amplitude B each, a tone leaves at a1 B + 9/4 a3 B^3 and each
    third-order product at 3/4 |a3| B^3. Compression makes a3 negative.
    """
    if tone_input <= 0 or fundamental <= 0 or intermod <= 0:
        raise ValueError("two-tone amplitudes must be positive")
    a3 = -intermod / (0.75 * tone_input ** 3)
    a1 = (fundamental - 2.25 * a3 * tone_input ** 3) / tone_input
    return a1, a3


def output_intercept(a1, a3):
    """Output amplitude of the third-order intercept of y = a1 x + a3 x^3."""
    if a1 <= 0 or a3 == 0:
        raise ValueError("no intercept without gain and a cubic term")
    return a1 * math.sqrt(4 * a1 / (3 * abs(a3)))


def detector_difference(drain_amplitude, slope_factor, offset):
    """Main minus replica detector output: peak detection, linear in the drain amplitude."""
    return slope_factor * np.asarray(drain_amplitude, dtype=float) + offset


def detector_slope_mv_per_db(slope_factor, drain_amplitude):
    """Detector slope at a drain amplitude in mV per dB of amplitude."""
    return 1e3 * slope_factor * drain_amplitude * math.log(10) / 20


def trip_amplitude(slope_factor, offset, comparator_offset):
    """Drain amplitude at which the detector difference meets the comparator's own offset."""
    if slope_factor <= 0:
        raise ValueError("detector difference must rise with the drain amplitude")
    return (comparator_offset - offset) / slope_factor
