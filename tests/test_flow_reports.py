from pathlib import Path

import pytest

from measure.flow_reports import (
    antenna_violations, drc_markers, read_report, route_violations, worst_over_corners,
    worst_slacks)
from measure.records import RecordError

CASES = Path(__file__).resolve().parent / "cases"


def test_route_violations_of_last_pass():
    assert route_violations(read_report(CASES / "flow_route.log")) == 2


def test_antenna_violations_of_last_check():
    assert antenna_violations(read_report(CASES / "flow_route.log")) == 1


def test_garbled_route_log_fails():
    text = read_report(CASES / "flow_route_garbled.log")
    with pytest.raises(RecordError, match="routing violation"):
        route_violations(text)
    with pytest.raises(RecordError, match="antenna"):
        antenna_violations(text)


def test_drc_markers_counted():
    assert drc_markers(read_report(CASES / "flow_drc.lyrdb")) == 2


def test_truncated_drc_database_fails():
    with pytest.raises(RecordError, match="unreadable"):
        drc_markers(read_report(CASES / "flow_drc_truncated.lyrdb"))


def test_worst_slacks_read():
    setup, hold = worst_slacks(read_report(CASES / "flow_timing.log"))
    assert setup == pytest.approx(0.1191)
    assert hold == pytest.approx(1.0966)


def test_infinite_slack_fails():
    with pytest.raises(RecordError, match="no path"):
        worst_slacks(read_report(CASES / "flow_timing_garbled.log"))


def test_report_without_slack_fails():
    with pytest.raises(RecordError, match="no worst max slack"):
        worst_slacks(read_report(CASES / "flow_route.log"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(RecordError, match="no such report"):
        read_report(tmp_path / "6_finish.rpt")


def test_worst_corner_either_order():
    slow_first = {"slow": (0.12, 1.10), "fast": (0.49, 0.33)}
    fast_first = {"fast": (0.49, 0.33), "slow": (0.12, 1.10)}
    for slacks in (slow_first, fast_first):
        assert worst_over_corners(slacks) == (0.12, "slow", 0.33, "fast")


def test_no_corner_fails():
    with pytest.raises(RecordError, match="no corner"):
        worst_over_corners({})
