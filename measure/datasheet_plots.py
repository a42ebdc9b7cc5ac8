"""Datasheet figures from the records of one signoff run of bocage_tx.

Run from the project's root: python3 -m measure.datasheet_plots RUN_FOLDER OUT_FOLDER
where RUN_FOLDER is build/signoff/bocage_tx after `make check`.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.post import TYPICAL, VECTORS  # noqa: E402
from measure.records import RecordError, read_wrdata  # noqa: E402
from measure.sparam import read_sparam  # noqa: E402
from measure.tone import uniform_window  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:red", "ff_cold": "tab:purple"}
SOURCE = "from the signoff run of bocage_tx in CI, extracted core"


def values(run):
    """Figures of every row by name and corner, from values.csv."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    table = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                table.setdefault(row["row"], {}).setdefault(row["where"], float(row["value"]))
            except (KeyError, ValueError):
                raise RecordError(f"{path}: garbled row {row}") from None
    return table


def figure(title):
    fig, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.text(0.99, 0.01, f"measure/datasheet_plots.py, {SOURCE}", fontsize=6, ha="right", va="bottom",
             color="gray")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}", flush=True)


def calibrated_power(run, out):
    table = values(run)
    fig, axes = figure("Calibrated output power at 2.405 and 2.480 GHz")
    for index, corner in enumerate(CORNERS):
        try:
            power = table["pout_cal"][corner]
            channel26 = table["pout_cal_ch26"][corner]
            low = table["pout_3sigma_low"][corner]
            high = table["pout_3sigma_high"][corner]
            model = table["model_pout"][corner]
        except KeyError as missing:
            raise RecordError(f"no figure {missing} at {corner}") from None
        axes.plot([index, index], [low, high], color=COLOURS[corner], linewidth=6, alpha=0.35,
                  label="model, 3-sigma offset" if index == 0 else None)
        axes.plot(index, model, "o", mfc="none", color=COLOURS[corner], label="model" if index == 0 else None)
        axes.plot(index, power, "x", color="black", label="transistors, 2.405 GHz" if index == 0 else None)
        axes.plot(index + 0.15, channel26, "+", color="black", label="transistors, 2.480 GHz" if index == 0 else None)
    for level, style in ((-7.5, "-"), (-4.5, "-"), (-6.9, ":"), (-5.1, ":")):
        axes.axhline(level, color="gray", linestyle=style, linewidth=1)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("output power (dBm)")
    axes.set_ylim(-8, -4)
    axes.legend(fontsize=8, loc="upper right")
    save(fig, out / "calibrated_power.png")


def spectrum(run, out):
    record = read_wrdata(run / "spec" / "typical" / "tt" / "typical.dat", VECTORS)
    # the window that the typical bench's lines are measured over: one baseband period after DONE
    start, stop, samples = TYPICAL["start"], TYPICAL["end"], 2 ** 15
    _, voltage = uniform_window(record["time"], record["rfout"], start, stop, samples)
    amplitude = np.abs(np.fft.rfft(voltage)) * 2 / samples
    frequency = np.fft.rfftfreq(samples, (stop - start) / samples)
    power = 10 * np.log10(np.maximum(amplitude, 1e-9) ** 2 / 100 / 1e-3)
    keep = frequency <= 13e9
    fig, axes = figure("Typical output spectrum, 5 MHz tone after calibration (tt)")
    axes.plot(frequency[keep] / 1e9, power[keep], linewidth=0.7)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("power in 5 MHz bins (dBm)")
    axes.set_ylim(-110, 0)
    save(fig, out / "spectrum.png")


def s22(run, out):
    fig, axes = figure("S22 at codes 0 and 31")
    for corner in CORNERS:
        for code, style in ((0, "-"), (31, "--")):
            network = read_sparam(run / "spec" / "sparam" / corner / f"sparam_code{code}.dat")
            keep = (network.f >= 2.2e9) & (network.f <= 2.7e9)
            axes.plot(network.f[keep] / 1e9, 20 * np.log10(np.abs(network.s[keep, 1, 1])), style,
                      color=COLOURS[corner], linewidth=1, label=f"{corner} code {code}")
    axes.axhline(-8, color="gray", linewidth=1)
    axes.axvspan(2.40, 2.48, color="gray", alpha=0.15)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S22 (dB)")
    axes.legend(fontsize=7, ncol=2)
    save(fig, out / "s22.png")


def gain_against_code(run, out):
    fig, axes = figure("Output power against code at the nominal carrier")
    for corner in CORNERS:
        path = run / "spec" / "model" / corner / "model_runs" / "model_curve.csv"
        if not path.is_file():
            raise RecordError(f"{path}: no such file")
        with path.open() as handle:
            rows = list(csv.DictReader(handle))
        codes = [int(row["code"]) for row in rows]
        model = [float(row["model_pout_dbm"]) for row in rows]
        axes.plot(codes, model, color=COLOURS[corner], linewidth=1, label=f"{corner} model")
        runs = [(int(row["code"]), float(row["run_pout_dbm"])) for row in rows if row["run_pout_dbm"]]
        axes.plot([code for code, _ in runs], [power for _, power in runs], "x", color=COLOURS[corner])
    axes.set_xlabel("code")
    axes.set_ylabel("output power (dBm)")
    axes.legend(fontsize=8)
    save(fig, out / "gain_code.png")


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m measure.datasheet_plots RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    run, out = Path(arguments[0]), Path(arguments[1])
    out.mkdir(parents=True, exist_ok=True)
    try:
        for plot in (calibrated_power, spectrum, s22, gain_against_code):
            plot(run, out)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
