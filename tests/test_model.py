import math

import numpy as np
import pytest

from model import equations, fit, headroom, ngspice
from model.search import search, search_amplitude
from measure.records import RecordError

PARAMETERS = {"g0": 2.1, "alpha": 0.42, "vsat0": 0.55, "smoothness": 1.8, "i0": 6e-3}


def synthetic_points():
    currents = np.repeat([3e-3, 6e-3, 8.5e-3], 7)
    emfs = np.tile(0.225 * 10 ** (np.array([-12, -6, -3, 0, 3, 6, 9]) / 20), 3)
    outputs = equations.output_amplitude(emfs, currents, PARAMETERS)
    return emfs, currents, outputs


def test_rapp_fit_recovers_known_parameters():
    emfs, currents, outputs = synthetic_points()
    start = {"g0": 1.5, "alpha": 0.3, "vsat0": 0.9, "smoothness": 3.0}
    fitted, worst = fit.rapp_model(emfs, currents, outputs, 6e-3, start)
    for name in ("g0", "alpha", "vsat0", "smoothness"):
        assert fitted[name] == pytest.approx(PARAMETERS[name], rel=1e-4)
    assert worst < 1e-4


def test_rapp_fit_refuses_garbled_points():
    emfs, currents, outputs = synthetic_points()
    outputs[3] = float("nan")
    with pytest.raises(fit.FitError):
        fit.rapp_model(emfs, currents, outputs, 6e-3, {"g0": 2, "alpha": 0.4, "vsat0": 0.5, "smoothness": 2})
    with pytest.raises(fit.FitError):
        fit.rapp_model(emfs[:3], currents[:3], outputs[:3], 6e-3,
                       {"g0": 2, "alpha": 0.4, "vsat0": 0.5, "smoothness": 2})


def test_one_db_point_of_rapp_curve():
    vsat, smoothness = 0.7, 2.0
    output = equations.output_1db_compression(vsat, smoothness)
    linear = output * 10 ** (1 / 20)
    assert equations.rapp(linear, vsat, smoothness) == pytest.approx(output, rel=1e-9)
    # a harder knee compresses later
    assert equations.output_1db_compression(vsat, 4.0) > output


def test_power_law_fit():
    currents = np.array([2e-3, 4e-3, 9e-3])
    gains = 3.0 * (currents / 5e-3) ** 0.37
    g0, alpha = fit.power_law(currents, gains, 5e-3)
    assert g0 == pytest.approx(3.0, rel=1e-9)
    assert alpha == pytest.approx(0.37, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.power_law([4e-3, 4e-3], [1.0, 1.1], 5e-3)


def cubic_two_tone(a1, a3, tone):
    """Tone and third-order product of y = a1 x + a3 x^3 for two equal tones, by FFT."""
    samples = 4096
    time = np.arange(samples) / samples
    x = tone * (np.cos(2 * np.pi * 10 * time) + np.cos(2 * np.pi * 11 * time))
    spectrum = np.fft.rfft(a1 * x + a3 * x ** 3) * 2 / samples
    return abs(spectrum[10]), abs(spectrum[9])


def test_cubic_recovered_from_two_tones():
    a1, a3 = 4.0, -6.0
    fundamental, product = cubic_two_tone(a1, a3, 0.08)
    fitted_a1, fitted_a3 = equations.cubic_from_two_tone(0.08, fundamental, product)
    assert fitted_a1 == pytest.approx(a1, rel=1e-9)
    assert fitted_a3 == pytest.approx(a3, rel=1e-9)
    intercept = equations.output_intercept(fitted_a1, fitted_a3)
    assert intercept == pytest.approx(a1 * math.sqrt(4 * a1 / (3 * 6.0)), rel=1e-9)


def test_intercept_extrapolates_both_lines_to_one_point():
    a1, a3 = 4.0, -6.0
    output = equations.output_intercept(a1, a3)
    tone = output / a1
    assert 0.75 * abs(a3) * tone ** 3 == pytest.approx(output, rel=1e-9)


def test_search_ends_below_trip_on_monotone_transfer():
    levels = 0.3 + 0.01 * np.arange(32)
    for trip_code in range(32):
        trip = levels[trip_code] + 0.005
        assert search_amplitude(lambda code: levels[code], trip) == trip_code
    assert search_amplitude(lambda code: levels[code], 0.0) == 0
    assert search_amplitude(lambda code: levels[code], 1.0) == 31


def test_search_trials_follow_the_logic():
    trials = []

    def decide(code):
        trials.append(code)
        return code > 21

    assert search(decide) == 21
    assert trials == [16, 24, 20, 22, 21]


def test_search_refuses_a_decision_that_is_not_boolean():
    with pytest.raises(ValueError):
        search(lambda code: float("nan"))


def test_detector_line_and_trip():
    amplitudes = np.array([0.43, 0.47])
    differences = 0.6 * amplitudes - 0.27
    slope, offset = fit.detector_line(amplitudes, differences)
    assert slope == pytest.approx(0.6)
    assert equations.trip_amplitude(slope, offset, 0.002) == pytest.approx((0.272) / 0.6)
    with pytest.raises(fit.FitError):
        fit.detector_line(amplitudes, -differences)


def test_sigma_needs_samples():
    assert fit.sigma([1.0, 2.0, 3.0], "x") == pytest.approx(1.0)
    with pytest.raises(fit.FitError):
        fit.sigma([1.0, 2.0], "x")


def test_power_conversion_known_answer():
    # 0.316 V peak into 50 ohm is 0 dBm
    assert equations.dbm(math.sqrt(0.1)) == pytest.approx(0.0, abs=1e-12)
    assert equations.amplitude_of(-6.0) == pytest.approx(math.sqrt(0.1) * 10 ** (-6 / 20))


def test_missing_run_output_fails(tmp_path):
    with pytest.raises(RecordError):
        ngspice.record(tmp_path, "drive.dat", ["rfout"])


def test_garbled_run_output_fails(tmp_path):
    (tmp_path / "drive.dat").write_text("0 1 0 2\n1e-12 abc 1e-12 2\n")
    with pytest.raises(RecordError):
        ngspice.record(tmp_path, "drive.dat", ["rfout", "drain"])


def test_error_in_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: model run\nError: unknown subckt: xtx bocage_tx\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log(tmp_path / "run.sp", log, 0)
    log.write_text("Circuit: model run\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log(tmp_path / "run.sp", log, 1)


def test_deck_needs_every_value():
    with pytest.raises(KeyError):
        ngspice.render("currents", {"HEADER": "h"})



def test_compression_point_of_any_depth():
    vsat, smoothness = 0.7, 2.0
    assert equations.output_1db_compression(vsat, smoothness) == pytest.approx(
        equations.output_compression(vsat, smoothness, 1.0))
    shallow = equations.output_compression(vsat, smoothness, 0.5)
    assert equations.rapp(shallow * 10 ** (0.5 / 20), vsat, smoothness) == pytest.approx(shallow, rel=1e-9)
    assert shallow < equations.output_1db_compression(vsat, smoothness)
    with pytest.raises(ValueError):
        equations.output_compression(vsat, smoothness, -0.2)


def test_trip_pair_brackets_the_trip_in_either_order():
    from model.bench import trip_pair_first
    low = {"code": 9, "difference": -0.004}
    lower = {"code": 8, "difference": -0.002 - 0.009}
    high = {"code": 11, "difference": 0.012}
    for order in ([low, lower, high], [high, lower, low], [lower, high, low]):
        pair = trip_pair_first(order, 0.0)
        assert {run["code"] for run in pair[:2]} == {9, 11}
        assert pair[2]["code"] == 8
    # no bracket: the two nearest come first
    far = {"code": 3, "difference": -0.050}
    pair = trip_pair_first([far, lower, low], 0.0)
    assert [run["code"] for run in pair] == [9, 8, 3]


def test_rapp_fit_weights_pull_toward_weighted_points():
    emfs, currents, outputs = synthetic_points()
    outputs = outputs.copy()
    outputs[3] *= 10 ** (0.2 / 20)
    start = {"g0": 2.0, "alpha": 0.4, "vsat0": 0.6, "smoothness": 2.0}
    plain, _ = fit.rapp_model(emfs, currents, outputs, 6e-3, start)
    weights = np.ones(emfs.size)
    weights[3] = 10
    weighted, _ = fit.rapp_model(emfs, currents, outputs, 6e-3, start, weights)
    error = lambda parameters: abs(20 * np.log10(
        equations.output_amplitude(emfs[3], currents[3], parameters) / outputs[3]))
    assert error(weighted) < error(plain)
    with pytest.raises(fit.FitError):
        fit.rapp_model(emfs, currents, outputs, 6e-3, start, weights[:4])


def test_headroom_compression_between_steps():
    outputs = np.array([-12.0, -6.0, -2.0, 1.0])
    compression = np.array([0.0, 0.1, 0.5, 1.1])
    assert headroom.compression_at(outputs, compression, -4.0) == pytest.approx(0.3)


def test_headroom_level_outside_staircase_fails():
    with pytest.raises(fit.FitError):
        headroom.compression_at(np.array([-12.0, -6.0]), np.array([0.0, 0.1]), -4.0)
