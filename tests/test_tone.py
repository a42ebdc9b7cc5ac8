import numpy as np
import pytest

from measure.records import RecordError, read_wrdata
from measure.tone import line_amplitude, power_dbm, spectrum_lines, tone_power_dbm
from tests.conftest import CASES

F_LO = 2.405e9
F_BB = 5e6


def sampled(duration, step, *components):
    time = np.arange(0, duration + step / 2, step)
    voltage = np.zeros_like(time)
    for amplitude, frequency, phase in components:
        voltage += amplitude * np.sin(2 * np.pi * frequency * time + phase)
    return time, voltage


def test_power_of_known_tone():
    # 0.3162 V peak into 50 ohm is 0 dBm
    time, voltage = sampled(25e-9, 2e-12, (0.31623, F_LO, 0.4))
    assert tone_power_dbm(time, voltage, F_LO, 20e-9, 48) == pytest.approx(0.0, abs=0.01)


def test_factor_of_two_in_amplitude_is_six_db():
    time, voltage = sampled(25e-9, 2e-12, (0.2, F_LO, 0.0))
    low = tone_power_dbm(time, voltage, F_LO, 20e-9, 48)
    time, voltage = sampled(25e-9, 2e-12, (0.4, F_LO, 0.0))
    high = tone_power_dbm(time, voltage, F_LO, 20e-9, 48)
    assert high - low == pytest.approx(6.02, abs=0.02)


def test_whole_periods_reject_off_bin_tone():
    # 20 ns holds 48.1 periods, so a bin-based estimate would read low; whole periods do not
    time, voltage = sampled(22e-9, 2e-12, (0.5, F_LO, 1.0))
    assert tone_power_dbm(time, voltage, F_LO, 20e-9, 48) == pytest.approx(power_dbm(0.5), abs=0.005)


def test_spur_forty_megahertz_away_does_not_enter():
    # a clock spur 30 dB down moves the reading by less than 0.1 dB
    time, voltage = sampled(22e-9, 2e-12, (0.5, F_LO, 0.0), (0.0158, F_LO + 40e6, 0.3))
    assert tone_power_dbm(time, voltage, F_LO, 20e-9, 48) == pytest.approx(power_dbm(0.5), abs=0.1)


def test_spectrum_lines_find_each_line():
    time, voltage = sampled(200e-9, 3e-12,
                            (0.30, F_LO + F_BB, 0.0),
                            (0.003, F_LO - F_BB, 0.5),
                            (0.01, F_LO, 0.2),
                            (0.001, F_LO - 3 * F_BB, 0.0))
    lines = spectrum_lines(time, voltage, F_LO, F_BB, 0.0, 200e-9)
    assert lines["wanted"] == pytest.approx(power_dbm(0.30), abs=0.02)
    assert lines["image"] == pytest.approx(power_dbm(0.003), abs=0.2)
    assert lines["lo"] == pytest.approx(power_dbm(0.01), abs=0.1)
    assert lines["counter_im3"] == pytest.approx(power_dbm(0.001), abs=0.5)


def test_harmonics_of_the_wanted_line():
    time, voltage = sampled(200e-9, 2e-12,
                            (0.30, F_LO + F_BB, 0.0),
                            (0.02, 2 * (F_LO + F_BB), 0.0),
                            (0.005, 3 * (F_LO + F_BB), 0.0),
                            (0.1, 2 * F_LO, 0.0))
    lines = spectrum_lines(time, voltage, F_LO, F_BB, 0.0, 200e-9)
    assert lines["harmonic2"] == pytest.approx(power_dbm(0.02), abs=0.05)
    assert lines["harmonic3"] == pytest.approx(power_dbm(0.005), abs=0.2)


def test_lo_harmonic_products_take_the_right_sideband():
    # the third LO harmonic product lies below 3 fLO, the fifth above 5 fLO
    time, voltage = sampled(200e-9, 1e-12,
                            (0.30, F_LO + F_BB, 0.0),
                            (0.02, 3 * F_LO - F_BB, 0.3),
                            (0.003, 3 * F_LO + F_BB, 0.0),
                            (0.006, 5 * F_LO + F_BB, 0.7),
                            (0.0006, 5 * F_LO - F_BB, 0.0))
    lines = spectrum_lines(time, voltage, F_LO, F_BB, 0.0, 200e-9)
    assert lines["lo3_product"] == pytest.approx(power_dbm(0.02), abs=0.05)
    assert lines["lo5_product"] == pytest.approx(power_dbm(0.006), abs=0.1)
    assert lines["harmonic3"] < lines["lo3_product"] - 20


def test_swapped_sidebands_are_told_apart():
    time, voltage = sampled(200e-9, 3e-12, (0.30, F_LO - F_BB, 0.0), (0.003, F_LO + F_BB, 0.0))
    lines = spectrum_lines(time, voltage, F_LO, F_BB, 0.0, 200e-9)
    assert lines["wanted"] < lines["image"] - 30


def test_window_must_be_whole_baseband_periods():
    time, voltage = sampled(200e-9, 3e-12, (0.3, F_LO + F_BB, 0.0))
    with pytest.raises(RecordError):
        spectrum_lines(time, voltage, F_LO, F_BB, 0.0, 150e-9)


def test_window_outside_record_fails():
    time, voltage = sampled(10e-9, 2e-12, (0.3, F_LO, 0.0))
    with pytest.raises(RecordError):
        line_amplitude(time, voltage, F_LO, 0.0, 20e-9)


def test_garbled_spectrum_record_fails():
    with pytest.raises(RecordError):
        read_wrdata(CASES / "garbled_spectrum.dat", ["rfout"])


def test_text_in_record_fails():
    with pytest.raises(RecordError, match="not a number"):
        read_wrdata(CASES / "garbled_text.dat", ["rfout"])


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        read_wrdata(tmp_path / "absent.dat", ["rfout"])


def test_repeated_time_keeps_last_row(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text("0 0.0\n1e-12 0.1\n1e-12 0.2\n2e-12 0.3\n")
    record = read_wrdata(path, ["rfout"])
    assert list(record["rfout"]) == [0.0, 0.2, 0.3]


def test_time_going_backwards_fails(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text("0 0.0\n2e-12 0.1\n1e-12 0.2\n")
    with pytest.raises(RecordError, match="backwards"):
        read_wrdata(path, ["rfout"])
