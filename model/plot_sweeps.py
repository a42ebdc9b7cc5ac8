"""Linearity sweep records and plots for the documentation."""

import argparse
import shutil
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.records import RecordError  # noqa: E402
from model.sweep import (COMPRESSION_COLUMNS, SLOPE_WINDOW, TWO_TONE_COLUMNS,  # noqa: E402
                         SweepError, intercept, level_intercept, lowest_slope, one_db_point,
                         read_record)

SCRIPT = "model/plot_sweeps.py"
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:red"}
SIZE = (6, 4)
DPI = 100


def run_folder(out, corner):
    return Path(out) / "spec" / "sweep" / corner


def status_of(folder):
    path = folder / "status.txt"
    if not path.is_file():
        return "missing", f"{path} was not written"
    fields = dict(line.split(" = ", 1) for line in path.read_text().splitlines() if " = " in line)
    return fields.get("status", "garbled"), fields.get("reason", "")


def read_summary(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0] != "name,value":
        raise RecordError(f"{path}: header is not name,value")
    figures = {}
    for line in lines[1:]:
        name, _, value = line.partition(",")
        try:
            figures[name] = float(value)
        except ValueError:
            raise RecordError(f"{path}: {line!r} is not a number") from None
    return figures


def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6, color="0.35")


def finish(figure, axes, path, records, xlabel, title, legend_size):
    axes.set_xlabel(xlabel)
    axes.set_ylabel("output power at rfout (dBm)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=legend_size, loc="lower right")
    footer(figure, f"{SCRIPT} from model/sweep.py runs, bench sweep of bench/sweeps.toml, "
                   f"corners {', '.join(records)}, extracted bocage_core")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_compression(records, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, (table, _, _) in records.items():
        colour = COLOURS.get(corner, "black")
        levels, pout = table["level_db"], table["pout_dbm"]
        small_signal = pout[np.argmin(levels)] - levels.min()
        try:
            level_1db, op1db = one_db_point(levels, pout)
        except SweepError:
            axes.plot(levels, pout, "o-", color=colour, markersize=3, label=f"{corner}, no 1 dB point")
        else:
            axes.plot(levels, pout, "o-", color=colour, markersize=3, label=f"{corner}, OP1dB {op1db:+.1f} dBm")
            axes.plot([level_1db], [op1db], "s", color=colour, markersize=8, markerfacecolor="none")
        axes.plot(levels, levels + small_signal, "--", color=colour, linewidth=0.8)
    finish(figure, axes, path, records, "DC carrier, dB about the nominal carrier",
           "Compression at the calibrated code", legend_size=8)


def plot_two_tone(records, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, (_, table, _) in records.items():
        colour = COLOURS.get(corner, "black")
        inputs, tones, products = table["tone_in_db"], table["tone_dbm"], table["im3_dbm"]
        order = np.argsort(inputs)
        # without a slope-3 window the lines go through the lowest level alone
        try:
            oip3, slope, first = intercept(inputs, tones, products)
            window = slice(first, first + SLOPE_WINDOW)
            label = f"{corner} IM3, OIP3 {oip3:+.1f} dBm, slope {slope:.2f}"
        except SweepError:
            window = slice(0, 1)
            oip3 = float(level_intercept(tones[order][0], products[order][0]))
            label = (f"{corner} IM3, slope {lowest_slope(inputs, products):.2f}, no slope-3 window; "
                     f"lowest level {oip3:+.1f} dBm")
        tone_line = np.mean(tones[order][window] - inputs[order][window])
        iip3 = oip3 - tone_line
        span = np.array([inputs.min() - 2, iip3])
        axes.plot(inputs, tones, "o-", color=colour, markersize=3, label=f"{corner} tone")
        axes.plot(inputs, products, "^-", color=colour, markersize=3, label=label)
        axes.plot(span, span + tone_line, "--", color=colour, linewidth=0.8)
        axes.plot(span, oip3 + 3 * (span - iip3), ":", color=colour, linewidth=0.8)
        axes.plot([iip3], [oip3], "s", color=colour, markersize=8, markerfacecolor="none")
    finish(figure, axes, path, records, "each tone, dB about the nominal carrier",
           "Two tones at fLO +- fLO/48 and their third-order products", legend_size=7)


def write_summary(path, rows):
    names = ["code", "pout_cal_dbm", "gain_small_signal_db", "op1db_dbm", "op1db_5ns_dbm", "dwell_change_db",
             "oip3_dbm", "im3_slope", "im3_window_low_db", "im3_slope_lowest", "oip3_lowest_level_dbm",
             "cpu_minutes"]
    with Path(path).open("w") as handle:
        handle.write(f"# figures made by model/sweep.py, bench sweep of bench/sweeps.toml, "
                     f"extracted bocage_core, gathered by {SCRIPT}\n")
        handle.write(",".join(["corner", "status", *names]) + "\n")
        for corner, status, figures in rows:
            values = [f"{figures[name]:.6g}" if name in figures else "" for name in names]
            handle.write(",".join([corner, status, *values]) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", required=True, help="CORNER=OUT, the run's --out folder")
    parser.add_argument("--doc", default="doc/linearity")
    arguments = parser.parse_args(argv)
    doc = Path(arguments.doc)
    doc.mkdir(parents=True, exist_ok=True)

    # copy each corner's records, or its failure
    records, summary, failed = {}, [], []
    for item in arguments.corner:
        corner, _, out = item.partition("=")
        folder = run_folder(out, corner)
        status, reason = status_of(folder)
        print(f"plot_sweeps: {corner}: {status} {reason}".rstrip(), flush=True)
        for stale in doc.glob(f"*_{corner}.*"):
            stale.unlink()
        if status != "passed":
            (doc / f"failed_{corner}.txt").write_text(
                f"# written by {SCRIPT} from {folder}\nstatus = {status}\nreason = {reason}\n")
            failed.append(corner)
        # a failed run's records are still drawn where both were written
        names = ("compression", "two_tone", "summary")
        if status != "passed" and not all((folder / f"{name}.csv").is_file() for name in names):
            summary.append((corner, status, {}))
            continue
        for name in ("compression", "two_tone"):
            shutil.copyfile(folder / f"{name}.csv", doc / f"{name}_{corner}.csv")
        compression = read_record(doc / f"compression_{corner}.csv", COMPRESSION_COLUMNS)
        two_tone = read_record(doc / f"two_tone_{corner}.csv", TWO_TONE_COLUMNS)
        figures = read_summary(folder / "summary.csv")
        records[corner] = (compression, two_tone, figures)
        summary.append((corner, status, figures))

    # figures and plots of the corners that ran
    write_summary(doc / "summary.csv", summary)
    if records:
        plot_compression(records, doc / "compression.png")
        plot_two_tone(records, doc / "two_tone.png")
        print(f"plot_sweeps: wrote {doc}/compression.png and {doc}/two_tone.png", flush=True)
    if failed:
        print(f"plot_sweeps: failed at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, SweepError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
