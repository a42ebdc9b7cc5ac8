"""Figures read from the OpenROAD flow's reports."""

import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from measure.records import RecordError

ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)


def read_report(path):
    """Text of a report that the flow must have written."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such report")
    return path.read_text(errors="replace")


def _last_count(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise RecordError(f"no {what} count in the report")
    return int(found[-1])


def route_violations(log_text):
    """Violations left by the detailed router's last pass."""
    return _last_count(ROUTE_VIOLATIONS, log_text, "routing violation")


def antenna_violations(log_text):
    """Nets that break the antenna rule in the last check after routing."""
    return _last_count(ANTENNA_NETS, log_text, "antenna violation")


def drc_markers(lyrdb_text):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise RecordError(f"unreadable DRC database: {error}") from error
    if root.tag != "report-database":
        raise RecordError(f"not a KLayout report database: <{root.tag}>")
    items = root.find("items")
    if items is None:
        raise RecordError("DRC database has no items section")
    return len(items.findall("item"))


def worst_slacks(report_text):
    """Worst setup and hold slack (ns) from OpenSTA's report_worst_slack."""
    slacks = {}
    for kind, value in WORST_SLACK.findall(report_text):
        if kind in slacks:
            raise RecordError(f"worst {kind} slack reported twice")
        try:
            slacks[kind] = float(value)
        except ValueError as error:
            raise RecordError(f"unreadable worst {kind} slack {value!r}") from error
        if not math.isfinite(slacks[kind]):
            raise RecordError(f"worst {kind} slack is {value}, so no path was timed")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise RecordError(f"no worst {kind} slack in the report")
    return slacks["max"], slacks["min"]


def worst_over_corners(slacks_by_corner):
    """Least setup and least hold slack over the corners, with the corner of each."""
    if not slacks_by_corner:
        raise RecordError("no corner was timed")
    setup_corner = min(slacks_by_corner, key=lambda corner: slacks_by_corner[corner][0])
    hold_corner = min(slacks_by_corner, key=lambda corner: slacks_by_corner[corner][1])
    return (slacks_by_corner[setup_corner][0], setup_corner,
            slacks_by_corner[hold_corner][1], hold_corner)
