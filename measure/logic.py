"""Calibration logic testbench and reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/bocage_cal.sv")
BENCH = Path("tests/logic/bocage_cal_bench.sv")
RESET_TEST = Path("tests/logic/bocage_cal_reset.sv")
TOOLS = ["verilator", "iverilog", "vvp"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


class LogicError(RuntimeError):
    """A tool, build or run that did not give a count."""


def read_count(log, name):
    """The count printed once in a log as `name = N`."""
    values = []
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            values.append(match.group(2))
    if len(values) != 1:
        raise LogicError(f"{name}: printed {len(values)} times, expected once")
    if not re.fullmatch(r"[0-9]+", values[0]):
        raise LogicError(f"{name}: {values[0]!r} is not a count")
    return int(values[0])


def without_figures(log):
    """The log's lines, less any that would read as a figure."""
    return [line for line in log.splitlines() if not FIGURE.match(line)]


def run(command, log_path, what):
    """Run a tool with its output in a log, and fail with the log's end if it fails."""
    print(f"{what}: {' '.join(str(part) for part in command)}", flush=True)
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        for line in without_figures(result.stdout)[-30:]:
            print(f"  {line}")
        raise LogicError(f"{what} exited with {result.returncode}, log in {log_path}")
    return result.stdout


def tool_version(command):
    """First line of a tool's version text, with nothing that reads as a figure."""
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = without_figures(result.stdout)
    if result.returncode not in (0, 1) or not lines:
        raise LogicError(f"{command[0]} gave no version")
    return lines[0].replace("=", " ")


def netlist_header():
    """Title line of the netlist that signoff hands every command bench."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        return None
    with open(netlist) as handle:
        return handle.readline().strip()


def main():
    root = Path.cwd()
    work = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # check tools and sources
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise LogicError(f"not found on PATH: {', '.join(missing)}")
    for source in (RTL, BENCH, RESET_TEST):
        if not (root / source).is_file():
            raise LogicError(f"{source}: no such file under {root}")
    print(f"simulator: {tool_version(['verilator', '--version'])}")
    print(f"simulator: {tool_version(['iverilog', '-V'])}")
    header = netlist_header()
    if header is not None:
        print(f"netlist (unused by the logic): {header.replace('=', ' ')}")

    # build and run the Verilator bench from this tree's RTL
    # -j 1 keeps the C++ build on one core.
    verilator_dir = work / "verilator"
    shutil.rmtree(verilator_dir, ignore_errors=True)
    run(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-j", "1",
         "--Mdir", str(verilator_dir), "--top-module", "bocage_cal_bench",
         str(root / RTL), str(root / BENCH)], work / "verilator_build.log", "build bench")
    bench_log = run([str(verilator_dir / "Vbocage_cal_bench"), "+verilator+quiet"],
                    work / "bench.log", "run bench")
    for line in without_figures(bench_log):
        print(line)
    failures = read_count(bench_log, "failures")

    # build and run the Icarus reset test, its timescale file first
    icarus_dir = work / "icarus"
    shutil.rmtree(icarus_dir, ignore_errors=True)
    icarus_dir.mkdir()
    run(["iverilog", "-g2012", "-o", str(icarus_dir / "reset.vvp"), str(root / RESET_TEST),
         str(root / RTL)], work / "icarus_build.log", "build reset test")
    reset_log = run(["vvp", "-n", str(icarus_dir / "reset.vvp")], work / "reset.log",
                    "run reset test")
    for line in without_figures(reset_log):
        print(line)
    unknown_outputs = read_count(reset_log, "unknown_outputs")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
