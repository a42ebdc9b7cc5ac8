import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"


def merge(case, target):
    print(f"merge_fingers on {case}", flush=True)
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(target)],
                          capture_output=True, text=True, check=False)


def instances(path):
    """Fields and parameters of each merged MOS line."""
    found = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            found.append((fields[1:6], dict(field.split("=") for field in fields[6:])))
    return found


def test_mirrored_fingers_merge_with_swapped_junctions(tmp_path):
    target = tmp_path / "merged.spice"
    done = merge("merge_mirrored.spice", target)
    assert done.returncode == 0, done.stderr
    [(nets, values)] = instances(target)
    assert nets == ["d", "g", "s", "b", "sky130_fd_pr__nfet_01v8"]
    assert values["m"] == values["mult"] == "2"
    assert float(values["ad"]) == pytest.approx(0.2)
    assert float(values["pd"]) == pytest.approx(1.9)
    assert float(values["as"]) == pytest.approx(0.6)
    assert float(values["ps"]) == pytest.approx(4.5)
    assert "C0 d b 1.5f" in target.read_text()


def test_dummy_on_one_net_dropped(tmp_path):
    target = tmp_path / "merged.spice"
    done = merge("merge_dummy.spice", target)
    assert done.returncode == 0, done.stderr
    assert "1 on one net dropped" in done.stdout
    [(nets, values)] = instances(target)
    assert nets[:4] == ["d", "g", "s", "b"]
    assert values["m"] == "1"


def test_fingers_of_different_width_stay_apart(tmp_path):
    target = tmp_path / "merged.spice"
    done = merge("merge_widths.spice", target)
    assert done.returncode == 0, done.stderr
    found = instances(target)
    assert sorted(values["w"] for _, values in found) == ["1", "2"]
    assert all(values["m"] == "1" for _, values in found)


@pytest.mark.parametrize("case", ["merge_garbled.spice", "merge_no_subckt.spice"])
def test_unreadable_netlist_fails(tmp_path, case):
    target = tmp_path / "merged.spice"
    done = merge(case, target)
    assert done.returncode == 1
    assert done.stderr.startswith("error:")
    assert not target.exists()
