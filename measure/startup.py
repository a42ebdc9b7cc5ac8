"""Device voltage peaks and power-up supply current of the corners bench."""

import math
from pathlib import Path

import numpy as np

from measure.records import RecordError

HEADER = ["block", "device", "peak_v"]


def read_device_peaks(path):
    """Read the bench's table of block, device and peak voltage, one device a row."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != HEADER:
        raise RecordError(f"{path}: header is not {' '.join(HEADER)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != 3:
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected 3")
        try:
            value = float(fields[2])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {fields[2]!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: value is not finite")
        rows.append((fields[0], fields[1], value))
    if not rows:
        raise RecordError(f"{path}: no devices")
    return rows


def worst_by_block(rows):
    """Highest peak of each block as {block: (device, volts)}."""
    worst = {}
    for block, device, value in rows:
        if block not in worst or value > worst[block][1]:
            worst[block] = (device, value)
    return worst


def powerup_current(time, current, end, settle_start, settle_end, average):
    """Peak of the supply current averaged over a sliding window, from the start to end,
    and its mean over the settle window. Take average as whole LO periods.

    The drain tank's circulating current flows in the supply, so the instantaneous
    peak says nothing about the bias and the current is averaged over several LO periods.
    """
    ramp = (time >= 0) & (time <= end)
    settle = (time >= settle_start) & (time <= settle_end)
    if ramp.sum() < 2 or settle.sum() < 2 or time[-1] < settle_end:
        raise RecordError("the record does not cover the power-up and settle windows")

    # average on a uniform grid, since the simulator's steps are not
    step = average / 200
    grid = np.arange(0, end + average, step)
    charge = np.concatenate(([0], np.cumsum(np.interp(grid, time, current)[1:] * step)))
    width = int(round(average / step))
    sliding = (charge[width:] - charge[:-width]) / average
    peak = float(np.max(sliding[grid[:len(sliding)] + average <= end + average]))

    mean = np.trapezoid(current[settle], time[settle]) / (time[settle][-1] - time[settle][0])
    return peak, float(mean)
