import numpy as np
import pytest

from measure.records import RecordError
from measure.sparam import mu, mu_min, read_sparam, s22_max_db
from tests.conftest import CASES


def write_record(path, frequency, s11, s21, s12, s22):
    with open(path, "w") as handle:
        for index, f in enumerate(frequency):
            fields = []
            for vector in (s11, s21, s12, s22):
                fields += [f, vector[index].real, vector[index].imag]
            handle.write(" ".join(f"{value:.9e}" for value in fields) + "\n")


def test_s22_worst_in_band(tmp_path):
    frequency = np.array([2.38e9, 2.40e9, 2.44e9, 2.48e9, 2.50e9])
    s22 = np.array([0.9, 0.1, 0.05, 0.2, 0.9], dtype=complex)
    zeros = np.zeros(5, dtype=complex)
    write_record(tmp_path / "a.dat", frequency, zeros, zeros + 0.5, zeros, s22)
    network = read_sparam(tmp_path / "a.dat")
    # worst in band is 0.2 at 2.48 GHz, not the 0.9 outside it
    assert s22_max_db(network, 2.40e9, 2.48e9) == pytest.approx(20 * np.log10(0.2), abs=1e-6)
    s22 = s22[::-1].copy()
    write_record(tmp_path / "b.dat", frequency, zeros, zeros + 0.5, zeros, s22)
    network = read_sparam(tmp_path / "b.dat")
    assert s22_max_db(network, 2.40e9, 2.48e9) == pytest.approx(20 * np.log10(0.2), abs=1e-6)


def test_mu_of_matched_attenuator(tmp_path):
    frequency = np.linspace(1e8, 1e10, 5)
    zeros = np.zeros(5, dtype=complex)
    write_record(tmp_path / "a.dat", frequency, zeros, zeros + 0.5, zeros + 0.5, zeros)
    # mu = 1 / |S12 S21| = 4
    assert mu_min(read_sparam(tmp_path / "a.dat"), 1e8, 1e10) == pytest.approx(4.0)


def test_mu_below_one_for_reflection_gain(tmp_path):
    frequency = np.linspace(1e8, 1e10, 3)
    s11 = np.array([0.2, 1.2, 0.2], dtype=complex)
    zeros = np.zeros(3, dtype=complex)
    write_record(tmp_path / "a.dat", frequency, s11, zeros + 2, zeros + 0.01, zeros)
    network = read_sparam(tmp_path / "a.dat")
    values = mu(network)
    assert values[1] < 1 < values[0]
    assert mu_min(network, 1e8, 1e10) == pytest.approx(values[1])


def test_mu_uses_the_transmission_product(tmp_path):
    frequency = np.linspace(1e8, 1e10, 3)
    zeros = np.zeros(3, dtype=complex)
    write_record(tmp_path / "a.dat", frequency, zeros, zeros + 4, zeros + 0.5, zeros)
    assert mu_min(read_sparam(tmp_path / "a.dat"), 1e8, 1e10) == pytest.approx(0.5)


def test_short_row_fails():
    with pytest.raises(RecordError, match="columns"):
        read_sparam(CASES / "sparam_short_row.dat")


def test_band_without_points_fails(tmp_path):
    frequency = np.array([1e9, 2e9])
    zeros = np.zeros(2, dtype=complex)
    write_record(tmp_path / "a.dat", frequency, zeros, zeros, zeros, zeros)
    with pytest.raises(RecordError):
        s22_max_db(read_sparam(tmp_path / "a.dat"), 2.40e9, 2.48e9)


def test_post_takes_the_worst_code_in_either_order(tmp_path, monkeypatch, capsys):
    from measure import post

    frequency = np.array([1e8, 2.40e9, 2.44e9, 2.48e9, 1e10])
    zeros = np.zeros(5, dtype=complex)
    for worse, better in ((0, 31), (31, 0)):
        write_record(tmp_path / f"sparam_code{worse}.dat", frequency, zeros + 0.5, zeros + 2, zeros + 0.2,
                     zeros + 0.3)
        write_record(tmp_path / f"sparam_code{better}.dat", frequency, zeros, zeros + 2, zeros + 0.01,
                     zeros + 0.1)
        # drain-load margin records, the worse code again worse in each
        band = frequency[1:4]
        for trim, worse_s22 in (("plus50", 0.4), ("minus50", 0.35)):
            write_record(tmp_path / f"sparam_code{worse}_{trim}.dat", band, zeros[:3], zeros[:3] + 2,
                         zeros[:3] + 0.01, zeros[:3] + worse_s22)
            write_record(tmp_path / f"sparam_code{better}_{trim}.dat", band, zeros[:3], zeros[:3] + 2,
                         zeros[:3] + 0.01, zeros[:3] + 0.1)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        post.sparam()
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(figures["s22_max_db"]) == pytest.approx(20 * np.log10(0.3), abs=1e-4)
        assert float(figures["s22_drain_plus50_db"]) == pytest.approx(20 * np.log10(0.4), abs=1e-4)
        assert float(figures["s22_drain_minus50_db"]) == pytest.approx(20 * np.log10(0.35), abs=1e-4)
        assert float(figures["mu_min"]) == pytest.approx(float(figures[f"mu_code{worse}"]))
        assert float(figures["mu_min"]) < float(figures[f"mu_code{better}"])


def test_post_fails_without_a_record(tmp_path, monkeypatch):
    from measure import post

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["sparam"]) == 1
