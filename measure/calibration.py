"""Calibration time and search result from a whole-circuit record."""

import numpy as np

from measure.records import RecordError
from measure.tone import line_amplitude, power_dbm

BAND_DB = 0.25


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, interpolated."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_rising_edge(time, signal, threshold, after, name):
    edges = rising_edges(time, signal, threshold)
    edges = edges[edges >= after]
    if edges.size == 0:
        raise RecordError(f"no rising edge of {name} after {after * 1e9:.1f} ns")
    return edges[0]


def power_track(time, voltage, frequency, start, stop, periods, load=50.0):
    """Tone power in dBm over consecutive windows of whole periods from start to stop."""
    width = periods / frequency
    count = int(np.floor((stop - start) / width + 1e-9))
    if count < 1:
        raise RecordError("record too short for one power window")
    starts = start + width * np.arange(count)
    powers = np.array([power_dbm(line_amplitude(time, voltage, frequency, begin, begin + width), load)
                       for begin in starts])
    return starts + width, powers


def settle_time(ends, powers, final_dbm, band_db=BAND_DB):
    """End time of the window after which every window stays within band_db of final_dbm."""
    outside = np.nonzero(np.abs(powers - final_dbm) > band_db)[0]
    if outside.size == 0:
        return ends[0]
    if outside[-1] == len(powers) - 1:
        raise RecordError("power is still outside the final band at the end of the record")
    return ends[outside[-1]]


def cal_time(enable_time, done_time, settled_time):
    """Enable to the later of DONE rising and the start of the final band."""
    if done_time is None:
        raise RecordError("no DONE edge, so no calibration time")
    return max(done_time, settled_time) - enable_time


def code_at(time, bits, vdd, when):
    """Code read from the bit voltages (LSB first) at a time."""
    code = 0
    for weight, bit in enumerate(bits):
        level = np.interp(when, time, bit)
        if abs(level - vdd / 2) < 0.1 * vdd:
            raise RecordError(f"code bit {weight} is at {level:.3f} V, not a logic level, at {when * 1e9:.2f} ns")
        code |= int(level > vdd / 2) << weight
    return code
