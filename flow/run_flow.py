#!/usr/bin/env python3
"""bocage_cal through the stock OpenROAD flow on sky130hd."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.flow_reports import (  # noqa: E402
    antenna_violations, drc_markers, read_report, route_violations, worst_over_corners,
    worst_slacks)
from measure.records import RecordError  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "bocage_cal.sdc"
SLACK_TCL = ROOT / "flow" / "slack.tcl"
CORES = 2
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
STEP = re.compile(r"stage (\d_\w+)$|logs/\S+/(\d_\w+)\.log")


class FlowError(RuntimeError):
    """A flow step that failed or left no report."""


def environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"${name} is not set to a folder")
    return Path(value)


def run_logged(command, log_path, env, label):
    """Run a command with its output in a log, printing each flow step as it starts."""
    print(f"{label}: {' '.join(str(part) for part in command)}", flush=True)
    seen = set()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, env=env)
        for line in process.stdout:
            log.write(line)
            for match in STEP.finditer(line.rstrip()):
                step = match.group(1) or match.group(2)
                if step not in seen:
                    seen.add(step)
                    print(f"{label}: {step}", flush=True)
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"{label} failed with exit code {process.returncode}, see {log_path}")


def main(work):
    flow_home = environment_path("FLOW_HOME")
    pdk_root = environment_path("PDK_ROOT")
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp")

    make = ["make", "-f", flow_home / "Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}"]

    # Place and route
    run_logged(make, work / "flow.log", env, "flow")

    # Run KLayout's DRC deck on one thread. The platform's deck asks for four.
    deck = flow_home / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc"
    one_thread = work / "sky130hd_one_thread.lydrc"
    text, count = re.subn(r"^threads\(\d+\)", "threads(1)", read_report(deck), flags=re.MULTILINE)
    if count != 1:
        raise FlowError(f"{deck}: expected one threads() line, found {count}")
    one_thread.write_text(text)
    run_logged(make + [f"KLAYOUT_DRC_FILE={one_thread}", "drc"], work / "drc.log", env, "drc")

    # Time each corner alone
    results = work / "results" / "sky130hd" / "bocage_cal" / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"missing result {results / name}")
    slacks = {}
    for corner, liberty in CORNERS.items():
        corner_env = dict(env, TIMING_CORNER=corner, TIMING_LIB=str(pdk_root / LIBRARY / liberty),
                          TIMING_ODB=str(results / "6_final.odb"),
                          TIMING_SPEF=str(results / "6_final.spef"), TIMING_SDC=str(SDC))
        report = work / f"timing_{corner}.log"
        run_logged(["openroad", "-no_init", "-threads", str(CORES), "-exit", SLACK_TCL],
                   report, corner_env, f"timing {corner}")
        slacks[corner] = worst_slacks(read_report(report))
        print(f"{corner} corner ({liberty}): setup slack {slacks[corner][0]:.3f} ns, "
              f"hold slack {slacks[corner][1]:.3f} ns", flush=True)

    # Count the violations
    logs = work / "logs" / "sky130hd" / "bocage_cal" / "base"
    reports = work / "reports" / "sky130hd" / "bocage_cal" / "base"
    route_log = read_report(logs / "5_2_route.log")
    route = route_violations(route_log)
    antenna = antenna_violations(route_log)
    klayout = drc_markers(read_report(reports / "6_drc.lyrdb"))
    print(f"routing DRC violations after detailed routing: {route}")
    print(f"antenna violations after detailed routing (nets): {antenna}")
    print(f"KLayout DRC markers in the final GDS: {klayout}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time: {usage.ru_utime + usage.ru_stime:.0f} s "
          f"(user {usage.ru_utime:.1f} s, system {usage.ru_stime:.1f} s)")

    setup, setup_corner, hold, hold_corner = worst_over_corners(slacks)
    print(f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"violations = {route + antenna + klayout}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: run_flow.py WORK_FOLDER")
    try:
        main(Path(sys.argv[1]).resolve())
    except (FlowError, RecordError, OSError) as error:
        sys.exit(f"flow failed: {error}")
