import numpy as np
import pytest

from measure.records import RecordError
from model import equations, plot_sweeps
from model.sweep import (COMPRESSION_COLUMNS, TWO_TONE_COLUMNS, SweepError, intercept, level_intercept,
                         lowest_slope, one_db_point, read_record, write_record)


def rapp_curve(levels, gain_db=-7.0, vsat=0.6, smoothness=2.0):
    linear = equations.amplitude_of(levels + gain_db)
    return equations.dbm(equations.rapp(linear, vsat, smoothness))


def test_one_db_point_of_a_rapp_curve():
    vsat, smoothness = 0.6, 2.0
    known = float(equations.dbm(equations.output_1db_compression(vsat, smoothness)))
    levels = np.arange(-16.0, 20.0, 0.25)
    level, output = one_db_point(levels, rapp_curve(levels, vsat=vsat, smoothness=smoothness))
    assert output == pytest.approx(known, abs=0.01)
    assert level == pytest.approx(known + 1 + 7, abs=0.01)


def test_one_db_point_interpolated_between_levels():
    # gain flat at 5 dB, then 0.4 dB down at +6 and 1.6 dB down at +8
    levels = np.array([-10.0, -4.0, 2.0, 6.0, 8.0, 10.0])
    gains = np.array([5.0, 5.0, 5.0, 4.6, 3.4, 2.0])
    level, output = one_db_point(levels, levels + gains)
    assert level == pytest.approx(6.0 + 2.0 * 0.6 / 1.2)
    assert output == pytest.approx(level + 4.0)


def test_one_db_point_takes_the_first_crossing_in_either_order():
    # the gain dips 1.5 dB at +4, recovers, and falls again at +10
    levels = np.array([-8.0, 0.0, 4.0, 6.0, 10.0])
    gains = np.array([3.0, 3.0, 1.5, 2.8, 1.0])
    forward = one_db_point(levels, levels + gains)
    backward = one_db_point(levels[::-1], (levels + gains)[::-1])
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(0.0 + 4.0 * 1.0 / 1.5)


def test_one_db_point_needs_compression():
    levels = np.arange(-10.0, 4.0, 2.0)
    with pytest.raises(SweepError):
        one_db_point(levels, levels - 6.0 - 0.05 * np.arange(levels.size))


def test_one_db_point_refuses_garbled_input():
    levels = np.arange(-10.0, 12.0, 2.0)
    outputs = rapp_curve(levels)
    outputs[3] = np.nan
    with pytest.raises(SweepError):
        one_db_point(levels, outputs)
    with pytest.raises(SweepError):
        one_db_point(levels[:2], outputs[:2])
    with pytest.raises(SweepError):
        one_db_point(np.array([0.0, 2.0, 2.0, 4.0]), np.array([-6.0, -4.0, -4.0, -3.0]))


def test_intercept_of_exact_lines():
    inputs = np.array([-22.0, -18.0, -14.0, -10.0, -6.0])
    tones = inputs - 7.0
    products = 3 * inputs + 8.0
    oip3, slope, first = intercept(inputs, tones, products)
    # tone and IM3 lines meet where x - 7 = 3 x + 8, at x = -7.5
    assert oip3 == pytest.approx(-14.5, abs=1e-9)
    assert slope == pytest.approx(3.0, abs=1e-9)
    assert first == 0


def test_intercept_of_a_cubic():
    a1, a3 = 0.45, -0.9
    tone_emfs = 0.225 * 10 ** (np.array([-30.0, -26.0, -22.0, -18.0]) / 20)
    tones = equations.dbm(a1 * tone_emfs + 2.25 * a3 * tone_emfs ** 3)
    products = equations.dbm(0.75 * abs(a3) * tone_emfs ** 3)
    known = float(equations.dbm(equations.output_intercept(a1, a3)))
    oip3, slope, _ = intercept(20 * np.log10(tone_emfs / 0.225), tones, products)
    assert oip3 == pytest.approx(known, abs=0.02)
    assert slope == pytest.approx(3.0, abs=0.01)


def test_intercept_skips_a_floor_at_the_lowest_levels_in_either_order():
    inputs = np.array([-26.0, -22.0, -18.0, -14.0, -10.0, -6.0])
    tones = inputs - 7.0
    products = 3 * inputs + 8.0
    # a numerical floor flattens the two lowest products
    products[:2] = [-62.0, -61.0]
    forward = intercept(inputs, tones, products)
    backward = intercept(inputs[::-1], tones[::-1], products[::-1])
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(-14.5, abs=1e-9)
    assert forward[2] == 2


def test_intercept_leaves_out_compressed_levels():
    # slope 2 where the tones are linear, slope 3 only where they compress
    inputs = np.array([-20.0, -16.0, -12.0, -8.0, -4.0, 0.0])
    tones = inputs - 7.0 - np.array([0.0, 0.0, 0.1, 0.3, 0.7, 1.5])
    products = np.array([-60.0, -52.0, -44.0, -32.0, -20.0, -8.0])
    with pytest.raises(SweepError):
        intercept(inputs, tones, products)
    with pytest.raises(SweepError):
        intercept(inputs[::-1], tones[::-1], products[::-1])


def test_intercept_refuses_a_slope_far_from_three():
    inputs = np.array([-20.0, -16.0, -12.0, -8.0])
    with pytest.raises(SweepError):
        intercept(inputs, inputs - 7, 2 * inputs - 20)


def test_level_intercept_and_lowest_slope():
    # a tone at -20 dBm with IM3 at -60 dBm meets the slope-3 line at 0 dBm
    assert level_intercept(-20.0, -60.0) == pytest.approx(0.0)
    inputs = np.array([-6.0, -26.0, -14.0, -22.0, -18.0])
    products = np.where(inputs <= -18, 2 * inputs - 40, 3 * inputs)
    assert lowest_slope(inputs, products) == pytest.approx(2.0)
    assert lowest_slope(inputs[::-1], products[::-1]) == pytest.approx(2.0)
    with pytest.raises(SweepError):
        lowest_slope(inputs[:2], products[:2])
    with pytest.raises(SweepError):
        lowest_slope(inputs, products[:4])


def test_intercept_refuses_garbled_input():
    inputs = np.array([-20.0, -16.0, -12.0, -8.0])
    products = 3 * inputs + 8
    products[1] = np.inf
    with pytest.raises(SweepError):
        intercept(inputs, inputs - 7, products)
    with pytest.raises(SweepError):
        intercept(inputs[:2], inputs[:2] - 7, 3 * inputs[:2])
    with pytest.raises(SweepError):
        intercept(inputs, (inputs - 7)[:3], 3 * inputs + 8)


def test_record_round_trip(tmp_path):
    rows = [[-16, 0.0357, -23.4, -6.9, -23.4], [-14, 0.045, -21.4, -6.9, -21.5]]
    path = tmp_path / "compression.csv"
    write_record(path, "test record", COMPRESSION_COLUMNS, rows)
    assert path.read_text().startswith("# test record\nlevel_db,")
    table = read_record(path, COMPRESSION_COLUMNS)
    assert table["pout_dbm"] == pytest.approx([-23.4, -21.4])


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        read_record(tmp_path / "compression.csv", COMPRESSION_COLUMNS)


@pytest.mark.parametrize("text", [
    "# header only\nlevel_db,emf_v,pout_dbm,gain_db,pout_5ns_dbm\n",
    "level_db,emf_v,pout_dbm,gain_db\n-16,0.03,-23,-7\n-14,0.04,-21,-7\n",
    "level_db,emf_v,pout_dbm,gain_db,pout_5ns_dbm\n-16,0.03,-23,-7,-23\n-14,0.04,abc,-7,-21\n",
    "level_db,emf_v,pout_dbm,gain_db,pout_5ns_dbm\n-16,0.03,-23,-7,-23\n-14,0.04,-21,-7\n",
    "level_db,emf_v,pout_dbm,gain_db,pout_5ns_dbm\n-16,0.03,-23,-7,-23\n-14,0.04,nan,-7,-21\n",
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "compression.csv"
    path.write_text(text)
    with pytest.raises(RecordError):
        read_record(path, COMPRESSION_COLUMNS)


def test_failed_corner_fails_the_plots(tmp_path):
    folder = plot_sweeps.run_folder(tmp_path / "run", "tt")
    folder.mkdir(parents=True)
    (folder / "status.txt").write_text("status = failed\nreason = no IM3 slope near 3\n")
    doc = tmp_path / "doc"
    assert plot_sweeps.main(["--corner", f"tt={tmp_path / 'run'}", "--doc", str(doc)]) == 1
    assert "no IM3 slope near 3" in (doc / "failed_tt.txt").read_text()


def test_missing_summary_fails(tmp_path):
    with pytest.raises(RecordError):
        plot_sweeps.read_summary(tmp_path / "summary.csv")
    (tmp_path / "summary.csv").write_text("name,value\ncode,eight\n")
    with pytest.raises(RecordError):
        plot_sweeps.read_summary(tmp_path / "summary.csv")


def write_corner(out, corner, status, im3_slope):
    folder = plot_sweeps.run_folder(out, corner)
    folder.mkdir(parents=True)
    levels = np.arange(-16.0, 13.0, 2.0)
    pout = rapp_curve(levels)
    write_record(folder / "compression.csv", "synthetic", COMPRESSION_COLUMNS,
                 [[level, 0.225 * 10 ** (level / 20), power, power - level, power]
                  for level, power in zip(levels, pout)])
    tones_in = np.arange(-26.0, 3.0, 4.0)
    tones, products = tones_in - 6.0, im3_slope * tones_in - 20.0
    write_record(folder / "two_tone.csv", "synthetic", TWO_TONE_COLUMNS,
                 [[level, 0.0, tone, product, product - tone, level_intercept(tone, product),
                   tone, tone, product, product] for level, tone, product in zip(tones_in, tones, products)])
    (folder / "summary.csv").write_text("# synthetic\nname,value\ncode,14\n")
    (folder / "status.txt").write_text(f"status = {status}\n")


def test_plots_of_both_corners(tmp_path):
    write_corner(tmp_path / "tt", "tt", "passed", 3.0)
    write_corner(tmp_path / "ss_cold", "ss_cold", "passed", 3.0)
    doc = tmp_path / "doc"
    arguments = ["--corner", f"tt={tmp_path / 'tt'}", "--corner", f"ss_cold={tmp_path / 'ss_cold'}",
                 "--doc", str(doc)]
    assert plot_sweeps.main(arguments) == 0
    for name in ("compression.png", "two_tone.png"):
        assert 0 < (doc / name).stat().st_size < 60_000
    assert (doc / "two_tone_ss_cold.csv").read_text().startswith("# synthetic")
    assert not list(doc.glob("failed_*"))


def test_failed_corner_with_records_is_drawn_and_fails(tmp_path):
    write_corner(tmp_path / "tt", "tt", "passed", 3.0)
    write_corner(tmp_path / "ss_cold", "ss_cold", "failed", 2.0)
    doc = tmp_path / "doc"
    arguments = ["--corner", f"ss_cold={tmp_path / 'ss_cold'}", "--corner", f"tt={tmp_path / 'tt'}",
                 "--doc", str(doc)]
    assert plot_sweeps.main(arguments) == 1
    assert (doc / "failed_ss_cold.txt").is_file() and (doc / "two_tone.png").is_file()
    assert "ss_cold,failed" in (doc / "summary.csv").read_text()
