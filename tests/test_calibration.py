import numpy as np
import pytest

from measure.calibration import cal_time, code_at, first_rising_edge, power_track, settle_time
from measure.records import RecordError

F_LO = 2.405e9


def stepped_tone(steps, duration, step=4e-12):
    """Tone whose amplitude changes at the given (time, amplitude) steps."""
    time = np.arange(0, duration, step)
    amplitude = np.zeros_like(time)
    for start, value in steps:
        amplitude[time >= start] = value
    return time, amplitude * np.sin(2 * np.pi * F_LO * time)


def test_settles_before_done_takes_done():
    assert cal_time(10e-9, 135e-9, 70e-9) == pytest.approx(125e-9)


def test_done_before_settling_takes_settling():
    assert cal_time(10e-9, 135e-9, 180e-9) == pytest.approx(170e-9)


def test_no_done_edge_gives_no_figure():
    with pytest.raises(RecordError, match="DONE"):
        cal_time(10e-9, None, 70e-9)


def test_record_without_done_edge_fails():
    time = np.linspace(0, 300e-9, 3001)
    done = np.zeros_like(time)
    with pytest.raises(RecordError, match="no rising edge"):
        first_rising_edge(time, done, 0.9, 10e-9, "done")


def test_done_edge_interpolated():
    time = np.array([0, 100e-9, 101e-9, 200e-9])
    done = np.array([0, 0, 1.8, 1.8])
    assert first_rising_edge(time, done, 0.9, 0, "done") == pytest.approx(100.5e-9)


def test_settle_time_finds_last_excursion():
    time, voltage = stepped_tone([(0, 0.4), (40e-9, 0.8), (80e-9, 0.5)], 160e-9)
    ends, powers = power_track(time, voltage, F_LO, 0, 160e-9, 12)
    final = powers[-1]
    settled = settle_time(ends, powers, final)
    assert 79e-9 <= settled <= 85e-9


def test_settle_time_with_steps_in_other_order():
    time, voltage = stepped_tone([(0, 0.8), (40e-9, 0.4), (80e-9, 0.5)], 160e-9)
    ends, powers = power_track(time, voltage, F_LO, 0, 160e-9, 12)
    settled = settle_time(ends, powers, powers[-1])
    assert 79e-9 <= settled <= 85e-9


def test_never_settled_fails():
    ends = np.array([1e-9, 2e-9, 3e-9])
    with pytest.raises(RecordError, match="still outside"):
        settle_time(ends, np.array([0.0, 0.0, 3.0]), 0.0)


def test_code_reads_lsb_first():
    time = np.array([0.0, 1.0])
    bits = [np.full(2, 1.8), np.zeros(2), np.zeros(2), np.full(2, 1.8), np.zeros(2)]
    assert code_at(time, bits, 1.8, 0.5) == 9


def test_code_between_levels_fails():
    time = np.array([0.0, 1.0])
    bits = [np.full(2, 0.9)] + [np.zeros(2)] * 4
    with pytest.raises(RecordError, match="not a logic level"):
        code_at(time, bits, 1.8, 0.5)
