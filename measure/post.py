"""Figures of the whole-circuit and mismatch benches from their records.

Run from a bench's folder after ngspice: python3 -m measure.post BENCH
"""

import os
import sys
from pathlib import Path

import numpy as np

from measure.calibration import (code_at, cal_time, first_rising_edge, power_track,
                                 settle_time)
from measure.records import RecordError, read_wrdata
from measure.sparam import mu_min, read_sparam, s22_max_db
from measure.startup import powerup_current, read_device_peaks, worst_by_block
from measure.tone import spectrum_lines, tone_power_dbm

F_LO = 2.405e9
F_LO_CHANNEL_26 = 2.48e9
F_TONE = 5e6
F_MISMATCH_LO = 2.425e9
F_MISMATCH_TONE = 25e6
BITS = ["d0", "d1", "d2", "d3", "d4"]
# the vectors that the corners and typical decks write with wrdata, in order
VECTORS = ["rfout", "done", *BITS, "vdd", "ivdd"]

# bench timing, as in the decks
CORNERS = {"mid_end": 95e-9, "enable": 100.05e-9, "end": 290e-9,
           "powerup_end": 40e-9, "settle_start": 80e-9, "window": 20e-9}
TYPICAL = {"enable": 1.05e-9, "start": 155e-9, "end": 355e-9}
MISMATCH = {"start": 20e-9, "end": 60e-9}


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def supply_and_bits(record):
    """Supply after the start-up ramp, and the code bit waveforms LSB first."""
    vdd = float(np.median(record["vdd"][record["time"] > 20e-9]))
    return vdd, [record[bit] for bit in BITS]


def corners(lo_frequency=F_LO):
    record = read_wrdata(folder() / "corners.dat", VECTORS)
    time, rfout = record["time"], record["rfout"]
    vdd, bits = supply_and_bits(record)

    # whole LO periods inside the 20 ns windows, 48 at 2.405 GHz and 49 at 2.480 GHz
    periods = int(np.floor(CORNERS["window"] * lo_frequency))
    pout_mid = tone_power_dbm(time, rfout, lo_frequency, CORNERS["mid_end"], periods)
    pout_cal = tone_power_dbm(time, rfout, lo_frequency, CORNERS["end"], periods)
    code_mid = code_at(time, bits, vdd, CORNERS["mid_end"])
    done = first_rising_edge(time, record["done"], vdd / 2, CORNERS["enable"], "done")
    code_cal = code_at(time, bits, vdd, CORNERS["end"])

    ends, powers = power_track(time, rfout, lo_frequency, CORNERS["enable"], CORNERS["end"], 12)
    settled = settle_time(ends, powers, pout_cal)
    emit("pout_mid_dbm", pout_mid)
    emit("pout_cal_dbm", pout_cal)
    emit("code_mid", code_mid)
    emit("code_cal", code_cal)
    emit("done_ns", (done - CORNERS["enable"]) * 1e9)
    emit("cal_time_ns", cal_time(CORNERS["enable"], done, settled) * 1e9)

    # carrier harmonics at the final code, over the same whole periods
    # With the DC carrier the quad's third LO-harmonic product falls on 3 fLO.
    for order in (2, 3):
        emit(f"harmonic{order}_dbm", tone_power_dbm(time, rfout, order * lo_frequency, CORNERS["end"],
                                                    order * periods))

    # supply current at power-up, mid code before enable
    peak, settled_current = powerup_current(time, -record["ivdd"], CORNERS["powerup_end"],
                                            CORNERS["settle_start"], CORNERS["mid_end"], 5 / lo_frequency)
    emit("powerup_peak_ma", peak * 1e3)
    emit("supply_settled_ma", settled_current * 1e3)

    # device voltage peaks over the whole run
    worst = worst_by_block(read_device_peaks(folder() / "device_peaks.txt"))
    for block, (device, value) in sorted(worst.items()):
        print(f"worst {block} device: {device} at {value:.4f} V", flush=True)
        emit(f"peak_{block}_v", value)
    emit("peak_device_v", max(value for _, value in worst.values()))


def typical():
    record = read_wrdata(folder() / "typical.dat", VECTORS)
    time = record["time"]
    vdd, bits = supply_and_bits(record)
    first_rising_edge(time, record["done"], vdd / 2, TYPICAL["enable"], "done")
    code_cal = code_at(time, bits, vdd, TYPICAL["start"])
    if code_at(time, bits, vdd, TYPICAL["end"]) != code_cal:
        raise RecordError("the code moved during the transmitted period")

    lines = spectrum_lines(time, record["rfout"], F_LO, F_TONE, TYPICAL["start"], TYPICAL["end"])
    window = (time >= TYPICAL["start"]) & (time <= TYPICAL["end"])
    supply = -np.trapezoid(record["vdd"][window] * record["ivdd"][window], time[window])
    supply_mw = supply / (TYPICAL["end"] - TYPICAL["start"]) * 1e3
    emit("code_cal", code_cal)
    for name, value in lines.items():
        emit(f"{name}_dbm", value)
    emit("image_dbc", lines["wanted"] - lines["image"])
    emit("lo_dbc", lines["wanted"] - lines["lo"])
    emit("supply_mw", supply_mw)


def mismatch():
    record = read_wrdata(folder() / "mismatch.dat", ["rfout"])
    lines = spectrum_lines(record["time"], record["rfout"], F_MISMATCH_LO, F_MISMATCH_TONE,
                           MISMATCH["start"], MISMATCH["end"])
    emit("wanted_dbm", lines["wanted"])
    emit("lo_dbm", lines["lo"])
    emit("lo_leak_dbc", lines["wanted"] - lines["lo"])


def sparam():
    worst_s22 = -np.inf
    worst_mu = np.inf
    for code in (0, 31):
        network = read_sparam(folder() / f"sparam_code{code}.dat")
        s22 = s22_max_db(network, 2.40e9, 2.48e9)
        stability = mu_min(network, 0.1e9, 10e9)
        emit(f"s22_code{code}_db", s22)
        emit(f"mu_code{code}", stability)
        worst_s22 = max(worst_s22, s22)
        worst_mu = min(worst_mu, stability)
    emit("s22_max_db", worst_s22)
    emit("mu_min", worst_mu)

    # layout margin, worst of both codes with the drain load moved
    for trim in ("plus50", "minus50"):
        worst = max(s22_max_db(read_sparam(folder() / f"sparam_code{code}_{trim}.dat"), 2.40e9, 2.48e9)
                    for code in (0, 31))
        emit(f"s22_drain_{trim}_db", worst)


BENCHES = {"corners": corners, "corners_ch26": lambda: corners(F_LO_CHANNEL_26), "typical": typical,
           "mismatch": mismatch, "sparam": sparam}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]]()
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
