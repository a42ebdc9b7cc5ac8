import numpy as np
import pytest

from measure.records import RecordError
from measure.startup import powerup_current, read_device_peaks, worst_by_block

AVERAGE = 5 / 2.405e9


def write_table(tmp_path, rows, header="block device peak_v"):
    path = tmp_path / "device_peaks.txt"
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def test_worst_device_of_each_block(tmp_path):
    path = write_table(tmp_path, ["driver xin 1.60", "driver xcas 1.75", "comparator xlna 2.06",
                                  "comparator xtail 1.20"])
    worst = worst_by_block(read_device_peaks(path))
    assert worst == {"driver": ("xcas", 1.75), "comparator": ("xlna", 2.06)}


def test_worst_device_in_either_order(tmp_path):
    first = write_table(tmp_path, ["driver xin 1.9", "driver xcas 1.7"])
    assert worst_by_block(read_device_peaks(first))["driver"] == ("xin", 1.9)
    second = write_table(tmp_path, ["driver xcas 1.7", "driver xin 1.9"])
    assert worst_by_block(read_device_peaks(second))["driver"] == ("xin", 1.9)


def test_missing_table_fails(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        read_device_peaks(tmp_path / "device_peaks.txt")


def test_garbled_value_fails(tmp_path):
    path = write_table(tmp_path, ["driver xin 1.6", "driver xcas $&peak"])
    with pytest.raises(RecordError, match="not a number"):
        read_device_peaks(path)


def test_short_row_fails(tmp_path):
    path = write_table(tmp_path, ["driver 1.6"])
    with pytest.raises(RecordError, match="fields"):
        read_device_peaks(path)


def test_table_without_devices_fails(tmp_path):
    with pytest.raises(RecordError, match="no devices"):
        read_device_peaks(write_table(tmp_path, []))


def test_table_without_header_fails(tmp_path):
    with pytest.raises(RecordError, match="header"):
        read_device_peaks(write_table(tmp_path, ["driver xin 1.6"], header="driver xcas 1.7"))


def test_powerup_peak_and_settled_mean():
    time = np.linspace(0, 100e-9, 10001)
    current = np.full_like(time, 6e-3)
    current[(time > 20e-9) & (time < 24e-9)] = 26e-3
    current[time > 90e-9] = 8e-3
    peak, settled = powerup_current(time, current, 40e-9, 80e-9, 100e-9, AVERAGE)
    assert peak == pytest.approx(26e-3, rel=1e-2)
    assert settled == pytest.approx(7e-3, rel=2e-3)


def test_ripple_is_averaged_out():
    time = np.linspace(0, 100e-9, 400001)
    current = 6e-3 + 20e-3 * np.sin(2 * np.pi * 2.405e9 * time)
    peak, settled = powerup_current(time, current, 40e-9, 80e-9, 95e-9, AVERAGE)
    assert peak == pytest.approx(6e-3, abs=0.5e-3)
    assert settled == pytest.approx(6e-3, abs=0.5e-3)


def test_peak_after_the_window_is_left_out():
    time = np.linspace(0, 100e-9, 10001)
    current = np.full_like(time, 6e-3)
    current[(time > 50e-9) & (time < 52e-9)] = 30e-3
    peak, _ = powerup_current(time, current, 40e-9, 80e-9, 100e-9, AVERAGE)
    assert peak == pytest.approx(6e-3)


def test_record_short_of_the_settle_window_fails():
    time = np.linspace(0, 60e-9, 601)
    with pytest.raises(RecordError, match="settle"):
        powerup_current(time, np.ones_like(time), 40e-9, 80e-9, 95e-9, AVERAGE)
