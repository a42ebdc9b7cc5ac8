"""Transistor linearity sweeps at the calibrated code."""

import csv
import math
import os
from pathlib import Path

import numpy as np

from measure.records import RecordError
from measure.tone import line_amplitude
from model import bench, equations, fit, ngspice
from model.bench import EMF, F_LO, PERIOD, TONE_OFFSET

SCRIPT = "model/sweep.py"
CONFIG = "bench/sweeps.toml"

# compression staircase, dB about the nominal carrier
COMPRESSION_LEVELS = tuple(range(-16, 13, 2))
# The first level settles from time zero, where the output falls for about
# 15 ns as the bias settles, so it gets the nominal runs' 30 ns.
FIRST_DWELL = 30e-9
FIRST_PERIODS = 10
# Each 2 dB step creeps up with a time constant of about 4 ns at the top
# levels, so a level is held 10 ns. The last one is held 30 ns to show the rest.
DWELL = 10e-9
LONG_DWELL = 30e-9
SHORT_DWELL = 5e-9
PERIODS = 4

# two-tone runs, each tone in dB about the nominal carrier
TONE_LEVELS = (-26.0, -22.0, -18.0, -14.0, -10.0, -6.0, -2.0, 2.0)
# The tones' gain still drifts at ss_cold after the model bench's 8 ns, and
# the drift leaks into the IM3 lines within 3 to 6 dB of them at -26 and
# -22 dB. After 32 ns and one more tone period it lies at least 11 dB below
# them from -22 dB up, so the lines are measured over the period after that.
TWO_TONE_SETTLE = 32e-9 + 1 / TONE_OFFSET

# intercept from the lowest window of levels whose IM3 slope is near 3
SLOPE_WINDOW = 3
SLOPE_TOLERANCE = 0.3
# levels whose tones lie further than this from their small-signal line are left out
TONE_COMPRESSION_DB = 0.5

COMPRESSION_COLUMNS = ["level_db", "emf_v", "pout_dbm", "gain_db", "pout_5ns_dbm"]
TWO_TONE_COLUMNS = ["tone_in_db", "tone_emf_v", "tone_dbm", "im3_dbm", "im3_dbc", "oip3_level_dbm",
                    "tone_low_dbm", "tone_high_dbm", "im3_low_dbm", "im3_high_dbm"]


class SweepError(ValueError):
    """A sweep that cannot give its figure."""


def checked(values, name, count):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < count:
        raise SweepError(f"{name}: need at least {count} values")
    if not np.all(np.isfinite(values)):
        raise SweepError(f"{name}: value is not finite")
    return values


def one_db_point(levels_db, pout_dbm):
    """Input level and output power where the gain first falls 1 dB below its small-signal value.

    The small-signal gain is the gain at the lowest level. The point is interpolated
    linearly in dB between the last level above the line and the first one on or below it.
    """
    levels = checked(levels_db, "levels", 3)
    outputs = checked(pout_dbm, "output powers", 3)
    if levels.size != outputs.size:
        raise SweepError("levels and output powers differ in count")
    order = np.argsort(levels)
    levels, outputs = levels[order], outputs[order]
    if np.any(np.diff(levels) <= 0):
        raise SweepError("a level appears twice")
    gains = outputs - levels
    line = gains[0] - 1.0
    below = np.nonzero(gains <= line)[0]
    if below.size == 0:
        raise SweepError(f"gain falls only {gains[0] - gains.min():.2f} dB up to {levels[-1]:g} dB")
    index = below[0]
    fraction = (gains[index - 1] - line) / (gains[index - 1] - gains[index])
    level = levels[index - 1] + fraction * (levels[index] - levels[index - 1])
    return float(level), float(level + line)


def level_intercept(tone_dbm, im3_dbm):
    """Intercept of slope 1 and slope 3 lines through one level's tone and product."""
    tones = np.asarray(tone_dbm, dtype=float)
    return tones + (tones - np.asarray(im3_dbm, dtype=float)) / 2


def lowest_slope(tone_in_db, im3_dbm):
    """Least-squares IM3 slope over the lowest SLOPE_WINDOW levels."""
    inputs = checked(tone_in_db, "tone inputs", SLOPE_WINDOW)
    products = checked(im3_dbm, "IM3 outputs", SLOPE_WINDOW)
    if inputs.size != products.size:
        raise SweepError("tone inputs and IM3 differ in count")
    order = np.argsort(inputs)[:SLOPE_WINDOW]
    return float(np.polyfit(inputs[order], products[order], 1)[0])


def intercept(tone_in_db, tone_dbm, im3_dbm):
    """OIP3, its window's IM3 slope and the window's lowest index.

    The window is the lowest run of SLOPE_WINDOW levels whose least-squares IM3
    slope is within SLOPE_TOLERANCE of 3 and whose tones lie within
    TONE_COMPRESSION_DB of the slope-1 line through the lowest level. Over it the
    tone line is taken with slope 1 and the IM3 line with slope 3, so
    OIP3 = P1 + (P1 - P3)/2 averaged over the window.
    """
    inputs = checked(tone_in_db, "tone inputs", SLOPE_WINDOW)
    tones = checked(tone_dbm, "tone outputs", SLOPE_WINDOW)
    products = checked(im3_dbm, "IM3 outputs", SLOPE_WINDOW)
    if not inputs.size == tones.size == products.size:
        raise SweepError("tone inputs, tones and IM3 differ in count")
    order = np.argsort(inputs)
    inputs, tones, products = inputs[order], tones[order], products[order]
    if np.any(np.diff(inputs) <= 0):
        raise SweepError("a tone level appears twice")
    compression = (tones[0] - inputs[0]) - (tones - inputs)
    slopes = []
    for first in range(inputs.size - SLOPE_WINDOW + 1):
        window = slice(first, first + SLOPE_WINDOW)
        if np.any(np.abs(compression[window]) > TONE_COMPRESSION_DB):
            break
        slope = float(np.polyfit(inputs[window], products[window], 1)[0])
        slopes.append(f"{slope:.2f}")
        if abs(slope - 3) <= SLOPE_TOLERANCE:
            oip3 = np.mean(level_intercept(tones[window], products[window]))
            return float(oip3), slope, first
    raise SweepError(f"no {SLOPE_WINDOW} levels within {TONE_COMPRESSION_DB} dB of small signal with "
                     f"an IM3 slope of 3 +- {SLOPE_TOLERANCE} (slopes {', '.join(slopes) or 'none'})")


def write_record(path, comment, columns, rows):
    with Path(path).open("w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def read_record(path, columns):
    """Columns of a sweep record, each an array, after its comment lines."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or next(csv.reader([lines[0]])) != list(columns):
        raise RecordError(f"{path}: header is not {','.join(columns)}")
    rows = []
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}: row {number} is not numbers: {fields}") from None
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}: row {number} has {len(values)} fields or a value not finite")
        rows.append(values)
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two rows")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(columns)}


def comment(env, what, code):
    return (f"{what} made by {SCRIPT}, bench sweep of {CONFIG}, corner {env['SIGNOFF_CORNER']}, "
            f"extracted bocage_core, code {code}")


class Sweep:
    """The sweep's ngspice runs at one corner, one at a time."""

    def __init__(self, env):
        self.runs = bench.Runs(env)
        self.runs.folder = Path(env["SIGNOFF_DIR"]) / "sweep_runs"

    def calibrate(self):
        # the calibration starts in the background in the model bench, and is waited for at once here
        return self.runs.finish_calibration(self.runs.start_calibration())

    def compression(self, code):
        """Rows of the staircase, with the top level's change over a long dwell."""
        starts = [0.0, FIRST_DWELL] + [FIRST_DWELL + index * DWELL
                                       for index in range(1, len(COMPRESSION_LEVELS) - 1)]
        ends = starts[1:] + [starts[-1] + LONG_DWELL]
        bbip, bbin = bench.staircase(COMPRESSION_LEVELS, starts, ends[-1])
        data = self.runs.drive(f"compression_code{code}", code, bbip, bbin, ends[-1])
        amplitude = lambda end, periods: line_amplitude(data["time"], data["rfout"], F_LO,
                                                        end - periods * PERIOD, end)
        rows = []
        for index, (level, start, end) in enumerate(zip(COMPRESSION_LEVELS, starts, ends)):
            emf = EMF * 10 ** (level / 20)
            if index == 0:
                output = short = amplitude(end, FIRST_PERIODS)
            else:
                output = amplitude(start + DWELL, PERIODS)
                short = amplitude(start + SHORT_DWELL, PERIODS)
            rows.append([level, emf, equations.dbm(output), 20 * math.log10(output / emf),
                         equations.dbm(short)])
            print(f"sweep: level {level:+d} dB: {rows[-1][2]:.3f} dBm, gain {rows[-1][3]:.3f} dB", flush=True)
        settled = equations.dbm(amplitude(ends[-1], PERIODS))
        return rows, float(settled - rows[-1][2])

    def two_tone(self, code, level):
        """Row of one two-tone level: each tone and product at rfout."""
        emf = EMF * 10 ** (level / 20)
        stop = bench.ceil_ps(TWO_TONE_SETTLE + 1 / TONE_OFFSET)
        phase = f"sin(0.5 {{}}{emf:.6g} {TONE_OFFSET:.6g} 0 0 90)"
        data = self.runs.drive(f"two_tone_code{code}_{level:+.0f}db", code, phase.format(""),
                               phase.format("-"), stop)
        start = stop - 1 / TONE_OFFSET
        line = lambda offset: float(equations.dbm(line_amplitude(data["time"], data["rfout"],
                                                                 F_LO + offset * TONE_OFFSET, start, stop)))
        tone_low, tone_high, im3_low, im3_high = line(-1), line(1), line(-3), line(3)
        tone = float(equations.dbm(np.mean(equations.amplitude_of([tone_low, tone_high]))))
        # the worse product is taken, so an uneven pair is not averaged away
        im3 = max(im3_low, im3_high)
        print(f"sweep: tones {level:+.0f} dB: {tone:.3f} dBm, IM3 {im3:.3f} dBm ({im3 - tone:.2f} dBc)",
              flush=True)
        return [level, emf, tone, im3, im3 - tone, float(level_intercept(tone, im3)),
                tone_low, tone_high, im3_low, im3_high]


def emit(name, value):
    bench.emit(name, value)


def write_status(folder, text):
    (Path(folder) / "status.txt").write_text(text + "\n")


def sweep(env):
    folder = Path(env["SIGNOFF_DIR"])
    runs = Sweep(env)
    print(f"sweep: corner {env['SIGNOFF_CORNER']}", flush=True)

    # calibrated code from the shortened calibration
    code, pout_cal = runs.calibrate()
    print(f"sweep: calibrated code {code}, {pout_cal:.3f} dBm", flush=True)

    # compression staircase
    rows, dwell_change = runs.compression(code)
    write_record(folder / "compression.csv", comment(env, "DC carrier staircase", code),
                 COMPRESSION_COLUMNS, rows)

    # two-tone levels
    tones = [runs.two_tone(code, level) for level in TONE_LEVELS]
    write_record(folder / "two_tone.csv", comment(env, "two tones at fLO +- fLO/48", code),
                 TWO_TONE_COLUMNS, tones)

    # figures from both records, once every run is written
    # A figure that cannot be had is left out and fails the run at the end, so
    # the others are still printed.
    times = os.times()
    figures = {"code": code, "pout_cal_dbm": pout_cal, "gain_small_signal_db": rows[0][3],
               "dwell_change_db": dwell_change}
    failures = []
    compression, two_tone = np.array(rows), np.array(tones)
    try:
        figures["op1db_input_db"], figures["op1db_dbm"] = one_db_point(compression[:, 0], compression[:, 2])
        figures["op1db_5ns_dbm"] = one_db_point(compression[:, 0], compression[:, 4])[1]
    except SweepError as error:
        failures.append(f"compression: {error}")
    figures["im3_slope_lowest"] = lowest_slope(two_tone[:, 0], two_tone[:, 3])
    figures["oip3_lowest_level_dbm"] = two_tone[np.argmin(two_tone[:, 0]), 5]
    try:
        oip3, slope, first = intercept(two_tone[:, 0], two_tone[:, 2], two_tone[:, 3])
        figures.update(oip3_dbm=oip3, im3_slope=slope, im3_window_low_db=TONE_LEVELS[first])
        print(f"sweep: OIP3 from tone levels {TONE_LEVELS[first]:+g} to "
              f"{TONE_LEVELS[first + SLOPE_WINDOW - 1]:+g} dB, slopes 1 and 3 through their mean", flush=True)
    except SweepError as error:
        failures.append(f"two-tone: {error}")
    figures["cpu_minutes"] = (times.children_user + times.children_system) / 60

    for name, value in figures.items():
        emit(name, value)
    with (folder / "summary.csv").open("w") as handle:
        handle.write(f"# {comment(env, 'figures', code)}\n")
        handle.write("name,value\n")
        for name, value in figures.items():
            handle.write(f"{name},{value:.6g}\n")
    if failures:
        raise SweepError("; ".join(failures))
    return 0


def main():
    env = bench.environment()
    write_status(env["SIGNOFF_DIR"], "status = running")
    try:
        status = sweep(env)
    except (ngspice.SimulationError, fit.FitError, RecordError, RuntimeError, ValueError, KeyError) as error:
        write_status(env["SIGNOFF_DIR"], f"status = failed\nreason = {error}")
        raise
    write_status(env["SIGNOFF_DIR"], "status = passed")
    return status


if __name__ == "__main__":
    bench.command(main)
