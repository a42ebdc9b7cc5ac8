import pytest

from measure import logic
from measure.logic import LogicError, read_count, without_figures

BENCH_LOG = """power-up reset: 0 failed checks
FAIL sweep offset 0 uV target 300000 uV: final code is 7, expected 6
offset and target sweep: 291 searches, 3 failed checks
8538 checks run
failures = 3
- tests/logic/bocage_cal_bench.sv:262: Verilog $finish
"""


def test_count_read_from_bench_log():
    assert read_count(BENCH_LOG, "failures") == 3


def test_zero_count_read():
    assert read_count("34 checks run\nunknown_outputs = 0\n", "unknown_outputs") == 0


def test_other_figure_not_taken():
    with pytest.raises(LogicError, match="0 times"):
        read_count("unknown_outputs = 0\n", "failures")


def test_log_without_count_fails():
    cut_short = BENCH_LOG.split("failures")[0]
    with pytest.raises(LogicError, match="0 times"):
        read_count(cut_short, "failures")


def test_empty_log_fails():
    with pytest.raises(LogicError):
        read_count("", "failures")


@pytest.mark.parametrize("value", ["", "x", "-1", "1.5", "3e2", "nan", "0x10"])
def test_garbled_count_fails(value):
    with pytest.raises(LogicError, match="not a count"):
        read_count(f"failures = {value}\n", "failures")


def test_count_printed_twice_fails():
    with pytest.raises(LogicError, match="2 times"):
        read_count("failures = 0\nfailures = 4\n", "failures")


def test_figures_held_back_from_echo():
    lines = without_figures(BENCH_LOG)
    assert "failures = 3" not in lines
    assert "8538 checks run" in lines
    assert len(lines) == 5


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "iverilog" else "/bin/true")
    with pytest.raises(LogicError, match="iverilog"):
        logic.main()
