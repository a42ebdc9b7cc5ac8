"""Merged against flat extracted core."""

import importlib.util
import re
import resource
from pathlib import Path

import numpy as np

from measure.sparam import read_sparam, s22_max_db
from measure.tone import SAMPLES_PER_PERIOD, line_amplitude, uniform_window
from model import bench, equations, fit, ngspice
from model.bench import F_LO, PERIOD

# calibrated code of the whole circuit at each corner, held open loop
CODES = {
    "tt": 12,
    "ss_cold": 10,
    "ss_hot": 25,
    "ff_cold": 3,
}

CORE = "bocage_core"
FLAT = Path("build/extracted/bocage_core.spice")
MERGE_SCRIPT = Path("layout/merge_fingers.py")
NETLISTS = ("merged", "flat")
DECKS = ("compare_chain", "compare_sparam", "compare_detector", "compare_offset")

# largest magnitude of merged minus flat, with the unit of each figure
LIMITS = {
    "pout_difference_db": 0.02,
    "supply_difference_pct": 0.5,
    "s22_difference_db": 0.1,
    "detector_difference_mv": 0.1,
    "offset_sigma_difference_pct": 20.0,
}

# whole path on the nominal DC carrier, as the model's nominal runs
CHAIN_STOP = bench.NOMINAL_STOP
CHAIN_PERIODS = bench.NOMINAL_PERIODS

BAND = (2.40e9, 2.48e9)

# drain driven at about the trip's amplitude
DRAIN_AMPLITUDE = 0.46
DETECTOR_STOP = 40e-9
DETECTOR_PERIODS = 24

# mismatch samples at DC, in decks of several cores with one seed each
# The cost of a deck of flat cores grows much faster than its copies (172 s for
# 25 against 6.5 s for five at tt), so each deck holds five.
OFFSET_SAMPLES = 200
OFFSET_COPIES = 5
FIRST_SEED = 1

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
SEED = re.compile(r"^(\s*\.options?\b.*?\bseed\s*=\s*)\d+", re.IGNORECASE | re.MULTILINE)


class NetlistError(RuntimeError):
    """A netlist whose core cannot be found or swapped."""


def core_block(lines, path):
    """First and last line index of the core's subcircuit, and its ports."""
    opening = re.compile(rf"^\s*\.subckt\s+{CORE}(\s|$)", re.IGNORECASE)
    starts = [index for index, line in enumerate(lines) if opening.match(line)]
    if len(starts) != 1:
        raise NetlistError(f"{path}: {len(starts)} .subckt {CORE} lines, expected one")
    start = starts[0]
    ports = lines[start].split()[2:]
    index = start + 1
    while index < len(lines) and lines[index].lstrip().startswith("+"):
        ports += lines[index].lstrip()[1:].split()
        index += 1
    for end in range(index, len(lines)):
        fields = lines[end].split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            raise NetlistError(f"{path}:{end + 1}: .subckt inside {CORE}")
        if fields[0].lower() == ".ends":
            return start, end, [port for port in ports if "=" not in port]
    raise NetlistError(f"{path}: no .ends after .subckt {CORE}")


def mos_count(lines):
    """MOS instances of a subcircuit's lines, and their fingers less any on one net."""
    instances = fingers = 0
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or not MOS.match(fields[5]):
            continue
        instances += 1
        if len(set(fields[1:5])) == 1:
            continue
        values = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
        fingers += int(float(values.get("m", "1")))
    return instances, fingers


def significant(lines):
    return [line.strip() for line in lines if line.strip() and not line.strip().startswith("*")]


def merged_lines(lines):
    """Lines of a flat subcircuit as layout/merge_fingers.py merges it."""
    spec = importlib.util.spec_from_file_location("merge_fingers", MERGE_SCRIPT)
    merge_fingers = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(merge_fingers)
    header, devices, others, ends = merge_fingers.read(lines)
    return significant(merge_fingers.write(header, merge_fingers.merge(devices), others, ends).splitlines())


def flat_netlist(netlist, flat, target):
    """Copy of the bench netlist with the flat core in place of the merged one."""
    netlist_lines = Path(netlist).read_text().splitlines()
    if not Path(flat).is_file():
        raise NetlistError(f"{flat}: no such netlist, run make extract")
    flat_lines = Path(flat).read_text().splitlines()
    start, end, ports = core_block(netlist_lines, netlist)
    flat_start, flat_end, flat_ports = core_block(flat_lines, flat)
    if ports != flat_ports:
        raise NetlistError(f"ports differ: {' '.join(ports)} in {netlist}, {' '.join(flat_ports)} in {flat}")

    # compare the two cores' devices
    merged_count = mos_count(netlist_lines[start:end + 1])
    flat_count = mos_count(flat_lines[flat_start:flat_end + 1])
    print(f"compare: merged core {merged_count[0]} MOS instances of {merged_count[1]} fingers, "
          f"flat core {flat_count[0]} MOS instances of which {flat_count[1]} are not on one net", flush=True)
    if merged_count[0] >= flat_count[0]:
        raise NetlistError(f"{netlist}: its {CORE} has no fewer MOS instances than {flat}, so it is not merged")
    if merged_count[1] != flat_count[1]:
        raise NetlistError(f"{merged_count[1]} merged fingers against {flat_count[1]} flat devices")

    # check that the bench's core is this flat netlist merged
    # Another make extract between signoff's copy and this one would pair two layouts.
    if merged_lines(flat_lines[flat_start:flat_end + 1]) != significant(netlist_lines[start:end + 1]):
        raise NetlistError(f"the {CORE} of {netlist} is not {flat} merged, run make extract again")

    lines = netlist_lines[:start] + flat_lines[flat_start:flat_end + 1] + netlist_lines[end + 1:]
    Path(target).write_text("\n".join(lines) + "\n")
    return Path(target)


def offset_header(header, seed, target):
    """Copy of the corner's header with the kit's mismatch on and its own seed."""
    text = Path(bench.mismatch_header(header, Path(target).parent)).read_text()
    text, count = SEED.subn(lambda match: f"{match.group(1)}{seed}", text)
    if count != 1:
        raise RuntimeError(f"{header}: {count} seed options, expected one")
    Path(target).write_text(text)
    return Path(target)


def window_mean(time, values, start, stop):
    periods = round((stop - start) * F_LO)
    return float(np.mean(uniform_window(time, values, start, stop, periods * SAMPLES_PER_PERIOD)[1]))


class Comparison:
    """Runs of one corner on both netlists, one ngspice at a time."""

    def __init__(self, env):
        self.env = env
        self.folder = Path(env["SIGNOFF_DIR"]) / "compare_runs"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(env["SIGNOFF_VDD"])
        self.decks = {deck: (ngspice.DECKS / f"{deck}.sp").read_text() for deck in DECKS}
        self.netlists = {"merged": Path(env["SIGNOFF_NETLIST"]),
                         "flat": flat_netlist(env["SIGNOFF_NETLIST"], FLAT, self.folder / "netlist_flat.spice")}

    def run(self, deck, netlist, name, **values):
        """Figures of one run and the CPU seconds of its ngspice."""
        # refuse a deck edited since the comparison began, so both netlists see the same one
        if (ngspice.DECKS / f"{deck}.sp").read_text() != self.decks[deck]:
            raise RuntimeError(f"model/decks/{deck}.sp changed during the comparison")
        values = {"HEADER": self.env["SIGNOFF_HEADER"], "NETLIST": self.netlists[netlist],
                  "ROOT": str(Path.cwd()), **values}
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures = ngspice.run(deck, values, self.folder / f"{name}_{netlist}")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        return figures, cpu

    def chain(self, netlist, code):
        """Output power, supply current, drain amplitude and CPU seconds of the whole path."""
        bbip, bbin = bench.staircase([0.0], [0.0], CHAIN_STOP)
        _, cpu = self.run("compare_chain", netlist, "chain", BBIP=bbip, BBIN=bbin,
                          STOP=bench.spice_time(CHAIN_STOP), GATE_START=f"{bench.GATE_START:.4f}",
                          **bench.bit_levels(code, self.vdd))
        data = ngspice.record(self.folder / f"chain_{netlist}", "chain.dat", ["rfout", "drain", "supply"])
        start = CHAIN_STOP - CHAIN_PERIODS * PERIOD
        output = line_amplitude(data["time"], data["rfout"], F_LO, start, CHAIN_STOP)
        drain = line_amplitude(data["time"], data["drain"], F_LO, start, CHAIN_STOP)
        supply = -window_mean(data["time"], data["supply"], start, CHAIN_STOP)
        result = {"pout_dbm": float(equations.dbm(output)), "supply_ma": supply * 1e3,
                  "drain_mv": drain * 1e3, "cpu_s": cpu}
        print(f"compare: chain {netlist}: {result['pout_dbm']:.5f} dBm, {result['supply_ma']:.5f} mA, "
              f"drain {result['drain_mv']:.3f} mV, {cpu:.1f} CPU s", flush=True)
        return result

    def s22(self, netlist, code):
        _, cpu = self.run("compare_sparam", netlist, "sparam", **bench.bit_levels(code, self.vdd))
        network = read_sparam(self.folder / f"sparam_{netlist}" / "sparam.dat")
        worst = s22_max_db(network, *BAND)
        print(f"compare: sparam {netlist}: S22 {worst:.4f} dB, {cpu:.1f} CPU s", flush=True)
        return worst

    def detector(self, netlist, code):
        """Mean detector difference in mV on a driven drain, over whole LO periods at the end."""
        _, cpu = self.run("compare_detector", netlist, "detector", AMPLITUDE=f"{DRAIN_AMPLITUDE:g}",
                          STOP=bench.spice_time(DETECTOR_STOP), **bench.bit_levels(code, self.vdd))
        data = ngspice.record(self.folder / f"detector_{netlist}", "detector.dat", ["outp", "outn"])
        difference = data["outp"] - data["outn"]
        span = DETECTOR_PERIODS * PERIOD
        last = window_mean(data["time"], difference, DETECTOR_STOP - span, DETECTOR_STOP)
        earlier = window_mean(data["time"], difference, DETECTOR_STOP - 2 * span, DETECTOR_STOP - span)
        print(f"compare: detector {netlist}: {last * 1e3:.4f} mV, {(last - earlier) * 1e3:+.4f} mV "
              f"from the {DETECTOR_PERIODS} periods before, {cpu:.1f} CPU s", flush=True)
        return last * 1e3

    def offsets(self, netlist, code):
        """Mean and sigma of the detector difference at DC over the mismatch samples, in mV."""
        values, total = [], 0.0
        decks = -(-OFFSET_SAMPLES // OFFSET_COPIES)
        for deck in range(decks):
            seed = FIRST_SEED + deck
            copies = range(deck * OFFSET_COPIES, min((deck + 1) * OFFSET_COPIES, OFFSET_SAMPLES))
            lines, prints = [], []
            for index in copies:
                lines.append(f"iref{index} iref{index} 0 10u\n"
                             f"rbias{index} bias_src det_bias{index} 1k\n"
                             f"rref{index} ref_src det_ref{index} 1k\n"
                             f"xcore{index} rfin drain d0 d1 d2 d3 d4 iref{index} det_bias{index} "
                             f"det_ref{index} outp{index} outn{index} vdd vss {CORE}")
                prints.append(f"let offset_{index} = v(outp{index}) - v(outn{index})\n"
                              f"print offset_{index}")
            folder = self.folder / f"offset{deck}_{netlist}"
            folder.mkdir(parents=True, exist_ok=True)
            header = offset_header(self.env["SIGNOFF_HEADER"], seed, folder / "header_mismatch.spice")
            figures, cpu = self.run("compare_offset", netlist, f"offset{deck}", HEADER=header,
                                    COPIES="\n".join(lines), PRINTS="\n".join(prints),
                                    **bench.bit_levels(code, self.vdd))
            total += cpu
            for index in copies:
                name = f"offset_{index}"
                if name not in figures:
                    raise ngspice.SimulationError(f"offset deck {deck} on the {netlist} netlist printed no {name}")
                values.append(figures[name] * 1e3)
        values = np.array(values)
        if np.unique(values).size != values.size:
            raise fit.FitError(f"{netlist}: two mismatch samples gave the same offset, so a draw was shared")
        sigma = fit.sigma(values, f"{netlist} detector offsets")
        print(f"compare: offsets {netlist}: {values.size} samples in {decks} decks, seeds {FIRST_SEED} to "
              f"{FIRST_SEED + decks - 1}, mean {np.mean(values):.4f} mV, sigma {sigma:.4f} mV, "
              f"{total:.1f} CPU s", flush=True)
        return float(np.mean(values)), sigma


def compare(env):
    corner = env["SIGNOFF_CORNER"]
    if corner not in CODES:
        raise KeyError(f"corner {corner} has no code in model/compare_extraction.py")
    code = CODES[corner]
    print(f"compare: corner {corner}, code {code} open loop", flush=True)
    comparison = Comparison(env)

    # run each measurement on both netlists
    chain = {netlist: comparison.chain(netlist, code) for netlist in NETLISTS}
    s22 = {netlist: comparison.s22(netlist, code) for netlist in NETLISTS}
    detector = {netlist: comparison.detector(netlist, code) for netlist in NETLISTS}
    offsets = {netlist: comparison.offsets(netlist, code) for netlist in NETLISTS}
    sigma = {netlist: offsets[netlist][1] for netlist in NETLISTS}

    # collect each netlist's figures and the differences
    figures = {"code": code}
    for netlist in NETLISTS:
        figures[f"pout_{netlist}_dbm"] = chain[netlist]["pout_dbm"]
        figures[f"supply_{netlist}_ma"] = chain[netlist]["supply_ma"]
        figures[f"drain_{netlist}_mv"] = chain[netlist]["drain_mv"]
        figures[f"s22_{netlist}_db"] = s22[netlist]
        figures[f"detector_{netlist}_mv"] = detector[netlist]
        figures[f"offset_mean_{netlist}_mv"] = offsets[netlist][0]
        figures[f"offset_sigma_{netlist}_mv"] = sigma[netlist]
        figures[f"cpu_chain_{netlist}_s"] = chain[netlist]["cpu_s"]
    figures["pout_difference_db"] = chain["merged"]["pout_dbm"] - chain["flat"]["pout_dbm"]
    figures["supply_difference_pct"] = 100 * (chain["merged"]["supply_ma"] / chain["flat"]["supply_ma"] - 1)
    figures["s22_difference_db"] = s22["merged"] - s22["flat"]
    figures["detector_difference_mv"] = detector["merged"] - detector["flat"]
    figures["offset_sigma_difference_pct"] = 100 * (sigma["merged"] / sigma["flat"] - 1)
    figures["cpu_chain_ratio"] = chain["flat"]["cpu_s"] / chain["merged"]["cpu_s"]
    for name, value in figures.items():
        bench.emit(name, value)

    # judge each difference against its limit
    outside = 0
    for name, limit in LIMITS.items():
        inside = abs(figures[name]) <= limit
        outside += not inside
        print(f"compare: {name} {figures[name]:+.4g} against +-{limit:g}: "
              f"{'inside' if inside else 'OUTSIDE'}", flush=True)
    print(f"compare: {len(LIMITS) - outside} of {len(LIMITS)} differences inside their limits at {corner}",
          flush=True)
    return 0


def main():
    return compare(bench.environment())


if __name__ == "__main__":
    bench.command(main)
