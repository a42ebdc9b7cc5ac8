"""Driver headroom at code 31"""

import numpy as np

from model import bench, equations, fit

CODE = 31
TARGET_DBM = -4.0


def compression_at(outputs_dbm, compression_db, level_dbm):
    """Compression at one output level, linear between the staircase's steps."""
    if not outputs_dbm[0] <= level_dbm <= outputs_dbm[-1]:
        raise fit.FitError(f"{level_dbm} dBm lies outside the staircase's "
                           f"{outputs_dbm[0]:.2f} to {outputs_dbm[-1]:.2f} dBm")
    return float(np.interp(level_dbm, outputs_dbm, compression_db))


def main():
    runs = bench.Runs(bench.environment())

    # rising staircase at the top code
    print(f"headroom: compression staircase at code {CODE}", flush=True)
    points = runs.compression(CODE)
    inputs = np.array([point[0] for point in points])
    outputs = np.array([point[1] for point in points])
    levels_db = 20 * np.log10(inputs / inputs[0])
    outputs_dbm = equations.dbm(outputs)
    compression = levels_db - (outputs_dbm - outputs_dbm[0])
    for level, output, loss in zip(levels_db, outputs_dbm, compression):
        print(f"headroom: drive {level:+.1f} dB from the first step, rfout {output:.2f} dBm, "
              f"compression {loss:.3f} dB", flush=True)
    if np.any(np.diff(outputs_dbm) <= 0):
        raise fit.FitError("rfout does not rise with the drive")

    # figures
    bench.emit("rfout_top_step_dbm", float(outputs_dbm[-1]))
    bench.emit("compression_at_target_db", compression_at(outputs_dbm, compression, TARGET_DBM))
    return 0


if __name__ == "__main__":
    bench.command(main)
