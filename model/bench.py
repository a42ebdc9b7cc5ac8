"""Model bench: fit runs, the model's calibration and one transistor calibration.

Run from the project's root by signoff, once per corner: python3 -m model.bench
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.calibration import code_at, first_rising_edge
from measure.records import RecordError
from measure.tone import line_amplitude
from model import equations, fit, ngspice
from model.search import MID_CODE, search_amplitude

F_LO = 2.405e9
PERIOD = 1 / F_LO
EMF = 0.225
BITS = ["d0", "d1", "d2", "d3", "d4"]

# detector nodes of the extracted core, main side first
MAIN_NODES = ["xtx.detp", "xtx.xcore.xdet_midm", "xtx.xcore.xdet_holdp"]
REPLICA_NODES = ["xtx.detn", "xtx.xcore.xdet_midr", "xtx.xcore.xdet_holdn"]

# switch gates at the start of a run, as a fraction of VDD
# The bias divider sets 7/18 VDD and the LO's mean lifts the gates by about
# 0.76 of VDD/4 through the coupling caps, so the gates start that much lower.
GATE_START = 7 / 18 - 0.19

# nominal-level runs: detector settled within about 0.3 mV by 30 ns from its
# operating point, and by 20 ns when it starts from the first run's state
NOMINAL_STOP = 30e-9
NEIGHBOUR_STOP = 20e-9
NOMINAL_PERIODS = 24
DETECTOR_PERIODS = 4
NOMINAL_WEIGHT = 3.0

# compression staircase, dB about the nominal carrier
# The top step reaches compression at ff_cold, whose gain still rises slightly
# at +9 dB, so a Rapp knee fitted without it lies far beyond the supply.
COMPRESSION_START = (-10.0, 6e-9)
COMPRESSION_STEPS = (-4.0, 0.0, 3.0, 6.0, 9.0, 12.0)
COMPRESSION_STEP = 4e-9
COMPRESSION_PERIODS = 4

# two tones at fLO +- fLO/48, so 48 LO periods hold whole periods of every line
TONE_OFFSET = F_LO / 48
TWO_TONE_SETTLE = 8e-9
TWO_TONE_LINE_EMF = 0.1125

# first guesses that pick the second and third fit codes
ALPHA_GUESS = 0.4
SLOPE_FACTOR_GUESS = 0.57

# offset runs
DETECTOR_COPIES = 20
COMPARATOR_COPIES = 8
COMPARATOR_STOP = 262.5e-9
COMPARATOR_AVERAGE = (187.5e-9, 262.5e-9)

# detector netlist whose output filters feed the comparator copies
DETECTOR = Path("spice/bocage_envdet.spice")
DETECTOR_CELL = "bocage_envdet"
DETECTOR_OUTPUTS = {"p": "outp", "n": "outn"}

# mixer output resistance seen by the driver, one 50 ohm line and one switch
SOURCE_OHM = 65

CALIBRATION_STOP = 164e-9
CALIBRATION_ENABLE = 1.05e-9
CALIBRATION_PERIODS = 24


def emit(name, value):
    if not math.isfinite(value):
        raise fit.FitError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def mismatch_header(header, folder):
    """Copy of the corner's header with the kit's mismatch switched on."""
    text = Path(header).read_text()
    if ".param MC_MM_SWITCH=0" not in text:
        raise RuntimeError(f"{header}: no MC_MM_SWITCH line to switch on")
    path = Path(folder) / "header_mismatch.spice"
    path.write_text(text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"))
    return path


def bit_levels(code, vdd):
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} outside 0 to 31")
    return {f"D{bit}": f"{vdd * ((code >> bit) & 1):g}" for bit in range(5)}


def ceil_ps(time):
    """Time rounded up to a whole picosecond, as the decks print it."""
    return math.ceil(time * 1e12 - 1e-6) / 1e12


def spice_time(time):
    return f"{time * 1e12:.0f}p"


def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e9:.4f}n {value:.6f}" for time, value in points) + ")"


def staircase(levels_db, starts, stop):
    """Line voltages of the I pair for a DC carrier stepped through levels_db."""
    ends = list(starts[1:]) + [stop]
    positive, negative = [], []
    for level, start, end in zip(levels_db, starts, ends):
        emf = EMF / 2 * 10 ** (level / 20)
        edge = start if start == 0 else start + 50e-12
        positive += [(edge, 0.5 + emf), (end, 0.5 + emf)]
        negative += [(edge, 0.5 - emf), (end, 0.5 - emf)]
    return pwl(positive), pwl(negative)


class Runs:
    """The model's ngspice runs at one corner."""

    def __init__(self, env):
        self.folder = Path(env["SIGNOFF_DIR"]) / "model_runs"
        self.vdd = float(env["SIGNOFF_VDD"])
        self.common = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"],
                       "ROOT": str(Path.cwd()), "GATE_START": f"{GATE_START:.4f}"}
        self.mismatch = mismatch_header(env["SIGNOFF_HEADER"], Path(env["SIGNOFF_DIR"]))

    def values(self, **more):
        return {**self.common, **more}

    def currents(self):
        ngspice.run("currents", self.values(), self.folder / "currents")
        data = ngspice.rows(self.folder / "currents" / "currents.dat", 2)
        currents = data[:, 1]
        if currents.size != 32 or np.any(np.diff(currents) <= 0):
            raise fit.FitError("drain current does not rise with every code")
        return currents

    def drive(self, name, code, bbip, bbin, stop, detector_start=None):
        folder = self.folder / name
        nodes = " ".join(f"v({node})" for node in MAIN_NODES + REPLICA_NODES)
        start = ""
        if detector_start:
            start = ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in detector_start.items())
        ngspice.run("drive", self.values(BBIP=bbip, BBIN=bbin, STOP=spice_time(stop), DETECTOR_NODES=nodes,
                                         DETECTOR_START=start, **bit_levels(code, self.vdd)), folder)
        return ngspice.record(folder, "drive.dat", ["rfout", "drain", "detp", "detn"])

    def nominal(self, code, previous=None, drain_guess=None):
        """Output, drain and detector at the nominal carrier, settled.

        After the first run the detector starts from that run's final state, its
        main side moved by the guessed change of drain amplitude, so it settles sooner.
        """
        stop = NOMINAL_STOP
        detector_start = None
        if previous is not None:
            stop = NEIGHBOUR_STOP
            detector_start = moved_detector(previous, drain_guess)
        bbip, bbin = staircase([0.0], [0.0], stop)
        name = f"nominal_code{code}"
        data = self.drive(name, code, bbip, bbin, stop, detector_start)
        detector = ngspice.record(self.folder / name, "detector.dat", MAIN_NODES + REPLICA_NODES)
        start = stop - NOMINAL_PERIODS * PERIOD
        detector_start_time = stop - DETECTOR_PERIODS * PERIOD
        window = (data["time"] >= detector_start_time) & (data["time"] <= stop)
        result = {
            "code": code,
            "output": line_amplitude(data["time"], data["rfout"], F_LO, start, stop),
            "drain": line_amplitude(data["time"], data["drain"], F_LO, start, stop),
            "difference": average(data["time"], data["detp"] - data["detn"], window),
            "common_mode": average(data["time"], (data["detp"] + data["detn"]) / 2, window),
            "detector": {node: float(detector[node][-1]) for node in MAIN_NODES + REPLICA_NODES},
        }
        print(f"model: code {code}: rfout {equations.dbm(result['output']):.3f} dBm, drain "
              f"{result['drain'] * 1e3:.1f} mV, detector difference {result['difference'] * 1e3:.2f} mV",
              flush=True)
        return result

    def compression(self, code):
        """rfout amplitude at each level of a rising staircase."""
        levels = [COMPRESSION_START[0], *COMPRESSION_STEPS]
        starts = [0.0] + [COMPRESSION_START[1] + index * COMPRESSION_STEP
                          for index in range(len(COMPRESSION_STEPS))]
        stop = starts[-1] + COMPRESSION_STEP
        bbip, bbin = staircase(levels, starts, stop)
        data = self.drive(f"compression_code{code}", code, bbip, bbin, stop)
        ends = list(starts[1:]) + [stop]
        points = []
        for level, end in zip(levels, ends):
            periods = 6 if level == COMPRESSION_START[0] else COMPRESSION_PERIODS
            output = line_amplitude(data["time"], data["rfout"], F_LO, end - periods * PERIOD, end)
            points.append((EMF * 10 ** (level / 20), output))
        return points

    def two_tone(self, code, detector_start):
        """Tone amplitude at rfout, the mean of both sides, and the worse third-order product.

        The tones' peak envelope equals the nominal carrier, so the detector starts
        where a nominal run at this code leaves it, and its recharge does not leak
        into the products.
        """
        stop = ceil_ps(TWO_TONE_SETTLE + 1 / TONE_OFFSET)
        phase = f"sin(0.5 {{}}{TWO_TONE_LINE_EMF:g} {TONE_OFFSET:.6g} 0 0 90)"
        bbip = phase.format("")
        bbin = phase.format("-")
        data = self.drive(f"two_tone_code{code}", code, bbip, bbin, stop, detector_start)
        start = stop - 1 / TONE_OFFSET
        line = lambda frequency: line_amplitude(data["time"], data["rfout"], frequency, start, stop)
        tones = [line(F_LO - TONE_OFFSET), line(F_LO + TONE_OFFSET)]
        products = [line(F_LO - 3 * TONE_OFFSET), line(F_LO + 3 * TONE_OFFSET)]

        # take the worse product
        # The products are uneven, the lower one up to 21 dB above the upper, so
        # their mean would read the intercept up to 6 dB high.
        return float(np.mean(tones)), float(max(products))

    def detector_offsets(self):
        copies, prints = [], []
        for index in range(DETECTOR_COPIES):
            copies.append(f"rbias{index} bias_src det_bias{index} 1k\n"
                          f"rref{index} ref_src det_ref{index} 1k\n"
                          f"xdet{index} vdd det_bias{index} det_ref{index} iref outp{index} outn{index} "
                          f"vdd vss bocage_envdet")
            prints.append(f"let difference = v(outp{index}) - v(outn{index})\n"
                          f"echo detector_difference_{index} = $&difference")
        values = self.values(COPIES="\n".join(copies), PRINTS="\n".join(prints))
        values["HEADER"] = str(self.mismatch)
        figures = ngspice.run("detector_offset", values, self.folder / "detector_offset")
        return collect(figures, "detector_difference", DETECTOR_COPIES)

    def comparator_offsets(self, common_mode):
        text = DETECTOR.read_text()
        filters = {side: output_filter(text, output) for side, output in DETECTOR_OUTPUTS.items()}
        copies, saves, prints = [], [], []
        for index in range(COMPARATOR_COPIES):
            feeds = [line for side, (devices, hold) in filters.items()
                     for line in filter_feed(devices, DETECTOR_OUTPUTS[side], hold, f"{side}{index}")]
            copies.append(
                f"bx{index} 0 x{index} i = 1e-9*v(step)/25e-9*(v(cmp{index}) > v(vdd)/2 ? -1 : 1)\n"
                f"cx{index} x{index} 0 1n\n"
                f"rx{index} x{index} 0 1t\n"
                f"bp{index} p{index}_src 0 v = v(cm) + v(x{index})/2\n"
                f"bn{index} n{index}_src 0 v = v(cm) - v(x{index})/2\n"
                + "\n".join(feeds) + "\n"
                f"xc{index} p{index} n{index} clk cmp{index} clk_logic{index} iref vdd vss bocage_comparator")
            saves.append(f"v(x{index})")
            prints.append(f"meas tran trip{index} avg v(x{index}) from={COMPARATOR_AVERAGE[0]:.4g} "
                          f"to={COMPARATOR_AVERAGE[1]:.4g}\necho comparator_offset_{index} = $&trip{index}")
        values = self.values(COPIES="\n".join(copies), SAVES=" ".join(saves), PRINTS="\n".join(prints),
                             COMMON_MODE=f"{common_mode:.4f}", STOP=spice_time(COMPARATOR_STOP))
        values["HEADER"] = str(self.mismatch)
        figures = ngspice.run("comparator_offset", values, self.folder / "comparator_offset")
        return collect(figures, "comparator_offset", COMPARATOR_COPIES)

    def noise(self, code):
        figures = ngspice.run("noise", self.values(SOURCE_OHM=SOURCE_OHM, **bit_levels(code, self.vdd)),
                              self.folder / "noise")
        if "output_noise_density" not in figures:
            raise ngspice.SimulationError("noise run printed no density")
        return figures["output_noise_density"]

    def start_calibration(self):
        folder = self.folder / "calibrate"
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "calibrate.sp"
        deck.write_text(ngspice.render("calibrate", self.values(STOP=spice_time(CALIBRATION_STOP))))
        print("model: running calibrate alongside", flush=True)
        log = (folder / "calibrate.log").open("w")
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT), folder

    def finish_calibration(self, started):
        process, folder = started
        status = process.wait()
        ngspice.check_log(folder / "calibrate.sp", folder / "calibrate.log", status)
        data = ngspice.record(folder, "calibrate.dat", ["rfout", "done", *BITS])
        time = data["time"]
        first_rising_edge(time, data["done"], self.vdd / 2, CALIBRATION_ENABLE, "done")
        code = code_at(time, [data[bit] for bit in BITS], self.vdd, CALIBRATION_STOP)
        start = CALIBRATION_STOP - CALIBRATION_PERIODS * PERIOD
        output = line_amplitude(time, data["rfout"], F_LO, start, CALIBRATION_STOP)
        return code, float(equations.dbm(output))


def logical_lines(text):
    """SPICE lines with comments dropped and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit_instances(text, cell):
    """(name, nodes, model, parameters) of every instance inside subcircuit CELL."""
    instances, inside, ports = [], False, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == cell:
            inside, ports = True, words[2:]
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = [word for word in words[1:] if "=" in word]
            instances.append((words[0], nodes[:-1], nodes[-1], parameters))
    if ports is None:
        raise ValueError(f"no subcircuit {cell}")
    return ports, instances


def output_filter(text, output, cell=DETECTOR_CELL):
    """Resistors and capacitors between a detector output and its hold node.

    The chain is followed from the output port through poly resistors until a
    node that a transistor touches, which is the hold node. Returns the devices
    in order from the output and the hold node's name.
    """
    ports, instances = subcircuit_instances(text, cell)
    if output not in ports:
        raise ValueError(f"{cell} has no port {output}")
    resistors = [item for item in instances if "res_" in item[2]]
    capacitors = [item for item in instances if "cap_" in item[2]]
    transistors = [item for item in instances if "fet" in item[2]]
    devices, node, previous = [], output, None
    while not any(node in item[1] for item in transistors):
        following = [item for item in resistors if node in item[1][:2] and item is not previous]
        if len(following) != 1:
            raise ValueError(f"{cell}: {len(following)} resistors continue the filter at {node}")
        if node != output:
            devices += [item for item in capacitors if node in item[1]]
        previous = following[0]
        devices.append(previous)
        ends = previous[1][:2]
        node = ends[1] if ends[0] == node else ends[0]
    if not any("res_" in item[2] for item in devices) or not any("cap_" in item[2] for item in devices):
        raise ValueError(f"{cell}: no resistor and capacitor between {output} and the hold node")
    return devices, node


def filter_feed(devices, output, hold, prefix):
    """Instance lines of a filter copy, hold node renamed PREFIX_src and output PREFIX."""
    names = {hold: f"{prefix}_src", output: prefix}
    inner = {node for _, nodes, model, _ in devices if "res_" in model for node in nodes[:2]} - set(names)
    names.update({node: f"{prefix}_{node}" for node in inner})
    lines = []
    for name, nodes, model, parameters in devices:
        renamed = [names.get(node, node) for node in nodes]
        lines.append(" ".join([f"{name}_{prefix}", *renamed, model, *parameters]))
    return lines


def moved_detector(previous, drain_guess):
    """Detector node voltages of a settled run, the main side moved to another drain amplitude."""
    shift = SLOPE_FACTOR_GUESS * (drain_guess - previous["drain"])
    return {node: previous["detector"][node] + (shift if node in MAIN_NODES else 0.0)
            for node in MAIN_NODES + REPLICA_NODES}


def average(time, values, window):
    return float(np.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0]))


def collect(figures, prefix, count):
    values = []
    for index in range(count):
        name = f"{prefix}_{index}"
        if name not in figures:
            raise ngspice.SimulationError(f"no {name} printed")
        values.append(figures[name])
    return np.array(values)


def neighbour_codes(first, currents, trip_guess):
    """Second fit code, the calibrated code guessed from the mid-code run alone, and its drain guess."""
    amplitude = lambda code: first["drain"] * (currents[code] / currents[first["code"]]) ** ALPHA_GUESS
    second = search_amplitude(amplitude, trip_guess)
    second = min(max(second, 1), 30)
    if second == first["code"]:
        second += -1 if first["drain"] > trip_guess else 1
    return second, float(amplitude(second))


def third_code(first, second, currents, comparator_offset):
    """Third fit code, the calibrated code or its upper neighbour predicted from two runs, and its drain guess.

    Together with the nearer of the first two runs it brackets the trip, so the
    trip is interpolated between codes that the search actually decides on.
    """
    slope_factor, offset = fit.detector_line([first["drain"], second["drain"]],
                                             [first["difference"], second["difference"]])
    trip = equations.trip_amplitude(slope_factor, offset, comparator_offset)
    g0, alpha = fit.power_law([currents[first["code"]], currents[second["code"]]],
                              [first["drain"], second["drain"]], currents[MID_CODE])
    amplitude = lambda code: g0 * (currents[code] / currents[MID_CODE]) ** alpha
    predicted = search_amplitude(amplitude, trip)
    for code in (predicted, predicted + 1, predicted - 1, predicted + 2):
        if 0 <= code <= 31 and code not in (first["code"], second["code"]):
            return code, float(amplitude(code))
    raise fit.FitError("no third fit code near the trip")


def trip_pair_first(results, comparator_offset):
    """Runs ordered so that the first two bracket the trip where two of them do.

    Without a bracketing pair the two nearest the trip come first.
    """
    distance = lambda run: abs(run["difference"] - comparator_offset)
    below = sorted((run for run in results if run["difference"] < comparator_offset), key=distance)
    above = sorted((run for run in results if run["difference"] >= comparator_offset), key=distance)
    if below and above:
        pair = [below[0], above[0]]
    else:
        pair = sorted(results, key=distance)[:2]
    return pair + [run for run in results if run not in pair]


def main():
    env = environment()
    runs = Runs(env)
    print(f"model: corner {env['SIGNOFF_CORNER']}", flush=True)
    calibration = runs.start_calibration()
    try:
        return model(runs, calibration)
    finally:
        if calibration[0].poll() is None:
            calibration[0].kill()
            calibration[0].wait()


def model(runs, calibration):
    # driver current against code
    currents = runs.currents()
    reference = currents[MID_CODE]
    for code in (0, MID_CODE, 31):
        print(f"model: code {code}: drain current {currents[code] * 1e3:.3f} mA", flush=True)

    # nominal-level runs around the calibrated code
    first = runs.nominal(MID_CODE)
    comparator = runs.comparator_offsets(first["common_mode"])
    comparator_offset = float(np.mean(comparator))
    trip_guess = first["drain"] - (first["difference"] - comparator_offset) / SLOPE_FACTOR_GUESS
    code, drain_guess = neighbour_codes(first, currents, trip_guess)
    second = runs.nominal(code, first, drain_guess)
    code, drain_guess = third_code(first, second, currents, comparator_offset)
    third = runs.nominal(code, first, drain_guess)
    nominal = trip_pair_first([first, second, third], comparator_offset)

    # detector transfer and trip from the pair that brackets it
    slope_factor, offset = fit.detector_line([run["drain"] for run in nominal[:2]],
                                             [run["difference"] for run in nominal[:2]])
    trip = equations.trip_amplitude(slope_factor, offset, comparator_offset)
    law_error = nominal[2]["difference"] - equations.detector_difference(nominal[2]["drain"],
                                                                         slope_factor, offset)
    match_ratio = float(np.mean([run["output"] / run["drain"] for run in nominal]))
    slope = equations.detector_slope_mv_per_db(slope_factor, trip)

    # gain at the nominal level, searched as the logic searches
    g_nominal, alpha_nominal = fit.power_law([currents[run["code"]] for run in nominal],
                                             [run["output"] / EMF for run in nominal], reference)
    nominal_drain = lambda code: g_nominal * (currents[code] / reference) ** alpha_nominal * EMF / match_ratio
    code_first = search_amplitude(nominal_drain, trip)

    # compression and the full model
    # The settled nominal runs weigh three times a staircase step, because the
    # search decides on them and a step reads up to 0.04 dB low while the
    # detector recharges after it.
    steps = runs.compression(code_first)
    emfs = [EMF] * 3 + [emf for emf, _ in steps]
    fit_currents = [currents[run["code"]] for run in nominal] + [currents[code_first]] * len(steps)
    outputs = [run["output"] for run in nominal] + [output for _, output in steps]
    start = {"g0": g_nominal, "alpha": alpha_nominal, "vsat0": 3 * g_nominal * EMF, "smoothness": 2.0}
    weights = [NOMINAL_WEIGHT] * 3 + [1.0] * len(steps)
    parameters, fit_error = fit.rapp_model(emfs, fit_currents, outputs, reference, start, weights)
    model_output = lambda code: float(equations.output_amplitude(EMF, currents[code], parameters))
    code_model = search_amplitude(lambda code: model_output(code) / match_ratio, trip)
    pout_model = float(equations.dbm(model_output(code_model)))
    nominal_error = max(abs(20 * math.log10(model_output(run["code"]) / run["output"])) for run in nominal)

    # compression and intercept at the model's code
    current = currents[code_model]
    vsat = float(equations.saturation(current, parameters["vsat0"], reference))
    op1db = float(equations.dbm(equations.output_1db_compression(vsat, parameters["smoothness"])))
    tone, product = runs.two_tone(code_model, moved_detector(first, model_output(code_model) / match_ratio))
    a1, a3 = equations.cubic_from_two_tone(TWO_TONE_LINE_EMF, tone, product)
    oip3 = float(equations.dbm(equations.output_intercept(a1, a3)))

    # offset of the detector pair and comparator, and the calibration at 3 sigma
    detector_sigma = fit.sigma(runs.detector_offsets(), "detector pair")
    comparator_sigma = fit.sigma(comparator, "comparator")
    offset_sigma = math.hypot(detector_sigma, comparator_sigma)
    sigma_db = 1e3 * offset_sigma / slope
    shifted = {}
    for sign in (-1, 1):
        shifted_trip = trip * 10 ** (3 * sign * sigma_db / 20)
        code = search_amplitude(lambda code: model_output(code) / match_ratio, shifted_trip)
        shifted[sign] = (code, float(equations.dbm(model_output(code))))

    # model curve beside the runs, for the datasheet
    measured = {run["code"]: float(equations.dbm(run["output"])) for run in nominal}
    with (runs.folder / "model_curve.csv").open("w") as handle:
        handle.write("code,current_ma,model_pout_dbm,run_pout_dbm\n")
        for code in range(32):
            run_pout = f"{measured[code]:.4f}" if code in measured else ""
            handle.write(f"{code},{currents[code] * 1e3:.4f},{equations.dbm(model_output(code)):.4f},{run_pout}\n")

    # output noise floor
    density = runs.noise(code_model)
    noise_floor = 10 * math.log10(density ** 2 / 50 / 1e-3)

    # one transistor calibration
    code_transistor, pout_transistor = runs.finish_calibration(calibration)

    print("model: figures below come from the model fitted at this corner, except where "
          "a name ends in transistor", flush=True)
    emit("current_code0_ma", currents[0] * 1e3)
    emit("current_code31_ma", currents[31] * 1e3)
    emit("gain_alpha", parameters["alpha"])
    emit("gain_span_db", 20 * parameters["alpha"] * math.log10(currents[31] / currents[0]))
    emit("rapp_smoothness", parameters["smoothness"])
    emit("fit_error_db", fit_error)
    emit("nominal_fit_error_db", nominal_error)
    emit("detector_slope_mv_per_db", slope)
    emit("detector_law_error_mv", law_error * 1e3)
    emit("comparator_offset_mv", comparator_offset * 1e3)
    emit("trip_dbm", float(equations.dbm(trip * match_ratio)))
    emit("code_model", code_model)
    emit("code_transistor", code_transistor)
    emit("pout_model_dbm", pout_model)
    emit("pout_transistor_dbm", pout_transistor)
    emit("pout_error_db", pout_model - pout_transistor)
    emit("op1db_dbm", op1db)
    emit("oip3_dbm", oip3)
    emit("detector_sigma_mv", detector_sigma * 1e3)
    emit("comparator_sigma_mv", comparator_sigma * 1e3)
    emit("offset_sigma_db", sigma_db)
    emit("shift_3sigma_low_db", shifted[-1][1] - pout_model)
    emit("shift_3sigma_high_db", shifted[1][1] - pout_model)
    emit("pout_3sigma_low_dbm", shifted[-1][1])
    emit("pout_3sigma_high_dbm", shifted[1][1])
    print("model: the noise floor is an estimate from .noise of the driver and match at a "
          "fixed operating point, because ngspice has no periodic noise analysis, so the "
          "mixers' switching noise is not in it", flush=True)
    emit("noise_floor_dbm_per_hz", noise_floor)
    return 0


def command(entry):
    """Run a command bench's main, turning a failed run or fit into exit status 1."""
    try:
        sys.exit(entry())
    except (ngspice.SimulationError, fit.FitError, RecordError, RuntimeError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    command(main)
