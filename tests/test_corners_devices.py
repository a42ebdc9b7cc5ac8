import re
from pathlib import Path

import pytest

from model.bench import logical_lines

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench" / "corners_run.inc"

# blocks whose transistors the corners bench must hold to the peak voltage rule,
# with the instance name prefix that selects them
COVERED = {"bocage_driver": "x", "bocage_comparator": "x", "bocage_dac": "xd"}
TOP_INSTANCE = "xtx"
# The drawn core is simulated from its flat extraction, where a net n of an
# instance x1 inside it is named x1_n.
DRAWN = {"bocage_core"}
GROUND = {"vss": "vss"}


def read_subcircuits():
    cells = {}
    for path in sorted((ROOT / "spice").glob("*.spice")):
        name = None
        for line in logical_lines(path.read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1]
                cells[name] = {"ports": words[2:], "instances": []}
            elif keyword == ".ends":
                name = None
            elif name and keyword.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                cells[name]["instances"].append((words[0], nodes[:-1], nodes[-1]))
    return cells


def top_connections():
    for line in logical_lines(BENCH.read_text()):
        words = line.split()
        if words[0] == TOP_INSTANCE:
            return words[1:-1], words[-1]
    raise AssertionError(f"no {TOP_INSTANCE} instance in {BENCH.name}")


def covered_transistors():
    """(path, drain, gate, source) of every covered MOSFET, nodes as the bench names them."""
    cells = read_subcircuits()
    nodes, top = top_connections()
    found = []

    def walk(cell, path, netmap, flat):
        separator = "_" if flat else "."
        for instance, connections, model in cells[cell]["instances"]:
            nets = [netmap.get(node, f"{path}{separator}{node}") for node in connections]
            if model in cells:
                inside = flat or cell in DRAWN
                child = f"{path}{'_' if flat else '.'}{instance}"
                walk(model, child, dict(zip(cells[model]["ports"], nets)), inside)
            elif "fet" in model and cell in COVERED and instance.startswith(COVERED[cell]):
                found.append((f"{path}{separator}{instance}", *nets[:3]))

    walk(top, TOP_INSTANCE, dict(zip(cells[top]["ports"], nodes)), False)
    return found


def bench_devices(text=None):
    """{path: (drain, gate, source)} from the bench's devpeak lines."""
    lines = logical_lines(BENCH.read_text() if text is None else text)
    pattern = re.compile(r"let peak = devpeak\(v\(([^)]+)\), v\(([^)]+)\), v\(([^)]+)\)\)$")
    listed = {}
    for line, following in zip(lines, lines[1:]):
        match = pattern.match(line)
        if match:
            words = following.strip('"').split()
            assert following.startswith("echo") and len(words) >= 3, following
            listed[words[2]] = match.groups()
    return listed


def unlisted(transistors, listed):
    """Transistors that the bench leaves out or lists on other nodes."""
    return [path for path, *nodes in transistors if listed.get(path) != tuple(nodes)]


def saved_nodes():
    saved = set()
    for line in logical_lines(BENCH.read_text()):
        if line.startswith("save "):
            saved.update(re.findall(r"v\(([^)]+)\)", line))
    return saved


def test_every_covered_block_has_transistors():
    transistors = covered_transistors()
    print(f"checking {len(transistors)} transistors against the corners bench")
    for cell, prefix in COVERED.items():
        assert any(f".{prefix}" in path for path, *_ in transistors), cell


@pytest.mark.parametrize("path, drain, gate, source", covered_transistors())
def test_transistor_listed_with_its_nodes(path, drain, gate, source):
    listed = bench_devices()
    assert path in listed, f"{path} is missing from the corners bench's device list"
    assert listed[path] == (drain, gate, source), f"{path} is listed on the wrong nodes"


def test_listed_nodes_are_saved():
    saved = saved_nodes()
    missing = {node for nodes in bench_devices().values() for node in nodes} - saved
    assert not missing, f"nodes used but not saved: {sorted(missing)}"


def test_device_left_out_is_caught():
    transistors = covered_transistors()
    path = transistors[-1][0]
    lines = BENCH.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("echo") and path in line)
    del lines[index - 1:index + 1]
    assert unlisted(transistors, bench_devices("\n".join(lines))) == [path]


def test_device_on_wrong_node_is_caught():
    transistors = covered_transistors()
    path, drain, gate, source = transistors[0]
    text = BENCH.read_text().replace(f"devpeak(v({drain}), v({gate}), v({source}))",
                                     f"devpeak(v({drain}), v({source}), v({source}))", 1)
    assert unlisted(transistors, bench_devices(text)) == [path]
