"""Comparator copies fed through the detector's own output filters."""

from pathlib import Path

import pytest

from model import bench

ROOT = Path(__file__).resolve().parents[1]

DETECTOR = """* test detector
.subckt bocage_envdet rf det_bias det_ref ibias outp outn vdd vss
xsm holdp nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2
xdm na na holdp vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=8
xchm holdp vss sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xrfm holdp midm vss sky130_fd_pr__res_high_po w=0.69 l=6.2
xcgm midm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrgm midm outp vss sky130_fd_pr__res_high_po w=0.69 l=6.2
.ends bocage_envdet
"""


def test_filter_devices_are_read():
    print("reading the output filter of a known detector")
    devices, hold = bench.output_filter(DETECTOR, "outp")
    assert hold == "holdp"
    assert [device[0] for device in devices] == ["xrgm", "xcgm", "xrfm"]
    lines = bench.filter_feed(devices, "outp", hold, "p0")
    assert lines == [
        "xrgm_p0 p0_midm p0 vss sky130_fd_pr__res_high_po w=0.69 l=6.2",
        "xcgm_p0 p0_midm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "xrfm_p0 p0_src p0_midm vss sky130_fd_pr__res_high_po w=0.69 l=6.2",
    ]


def test_detector_without_filter_fails():
    print("reading a detector whose output is its hold node")
    bare = "\n".join(line for line in DETECTOR.splitlines() if not line.startswith(("xrfm", "xcgm", "xrgm")))
    bare = bare.replace("holdp", "outp")
    with pytest.raises(ValueError):
        bench.output_filter(bare, "outp")


def test_project_detector_feeds_both_sides():
    print("reading both output filters of the project's detector")
    text = (ROOT / bench.DETECTOR).read_text()
    for output in bench.DETECTOR_OUTPUTS.values():
        devices, _ = bench.output_filter(text, output)
        assert any("res_" in device[2] for device in devices)
        assert any("cap_" in device[2] for device in devices)
