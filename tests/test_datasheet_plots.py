"""The datasheet's spectrum plot reads the typical bench's record over its measured window."""

import numpy as np
import pytest

from measure.datasheet_plots import spectrum
from measure.post import TYPICAL, VECTORS
from measure.records import RecordError


def write_record(folder, end):
    """A typical.dat whose rfout is a 2.41 GHz tone of 0.1 V, ending at `end`."""
    target = folder / "spec" / "typical" / "tt"
    target.mkdir(parents=True)
    time = np.linspace(0.0, end, 40001)
    columns = []
    for index in range(len(VECTORS)):
        columns += [time, 0.1 * np.sin(2 * np.pi * 2.41e9 * time) if index == 0 else np.zeros_like(time)]
    np.savetxt(target / "typical.dat", np.column_stack(columns))


def test_spectrum_of_a_whole_record(tmp_path):
    write_record(tmp_path, TYPICAL["end"])
    spectrum(tmp_path, tmp_path)
    assert (tmp_path / "spectrum.png").is_file()


def test_record_shorter_than_the_window_fails(tmp_path):
    write_record(tmp_path, TYPICAL["end"] - 50e-9)
    with pytest.raises(RecordError, match="does not cover"):
        spectrum(tmp_path, tmp_path)
