"""Benches that stand in for the DAC's reference device."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DAC = ROOT / "spice" / "bocage_dac.spice"
BENCHES = ["bench/envdet.sp", "bench/trip.sp", "model/decks/detector_offset.sp",
           "model/decks/comparator_offset.sp"]


def reference_devices(text, prefix):
    """Model and parameters of every reference finger, in order, without instance names."""
    devices = []
    for line in text.splitlines():
        fields = line.split()
        if fields and re.fullmatch(prefix + r"\d+", fields[0]):
            devices.append(" ".join(fields[1:]))
    return devices


def test_dac_has_reference_fingers():
    print("reading the DAC's reference fingers")
    assert len(reference_devices(DAC.read_text(), "xref")) == 2


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_reference_equals_dac(bench):
    print(f"comparing {bench} with the DAC's reference")
    dac = reference_devices(DAC.read_text(), "xref")
    assert reference_devices((ROOT / bench).read_text(), "xpref") == dac


def test_changed_finger_is_found():
    print("changing one finger's width in a copy")
    dac = DAC.read_text()
    changed = re.sub(r"^(xref1 .*?) w=2 ", r"\1 w=4 ", dac, count=1, flags=re.M)
    assert changed != dac
    bench = (ROOT / BENCHES[0]).read_text()
    assert reference_devices(bench, "xpref") != reference_devices(changed, "xref")
