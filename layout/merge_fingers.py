"""Merge parallel fingers of Magic's flat netlist into one instance each.

Usage: python3 layout/merge_fingers.py FLAT.spice MERGED.spice

Fingers with the same gate, bulk, model, w and l and the same pair of
drain and source nets become one instance with m = N and mult = N. The kit
divides its mismatch by sqrt(l w mult), so the merged instance keeps the
fingers' combined spread. Junction areas and perimeters are the fingers'
mean, taken after turning every finger to the first one's drain and source,
because the generators draw alternate fingers mirrored. Devices whose
terminals all sit on one net are dropped. Resistors, MIM capacitors and
every extracted wiring capacitor pass through unchanged.
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
JUNCTION = ("ad", "pd", "as", "ps")


class NetlistError(RuntimeError):
    """A flat netlist that this script cannot read."""


def parameters(fields, line_number):
    values = {}
    for field in fields:
        name, separator, value = field.partition("=")
        if not separator:
            raise NetlistError(f"line {line_number}: {field!r} is not name=value")
        values[name.lower()] = value
    return values


def read(lines):
    """Header, MOS devices in order and every other line of one flat subcircuit."""
    header, devices, others, ends = None, [], [], None
    for number, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not expected")
        fields = text.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if header is not None:
                raise NetlistError(f"line {number}: a second .subckt")
            header = text
        elif keyword == ".ends":
            ends = text
        elif header is None or ends is not None:
            raise NetlistError(f"line {number}: {text!r} outside the subcircuit")
        elif keyword.startswith("x") and len(fields) >= 6 and MOS.match(fields[5]):
            values = parameters(fields[6:], number)
            missing = [name for name in ("w", "l", *JUNCTION) if name not in values]
            if missing:
                raise NetlistError(f"line {number}: {fields[0]} has no {', '.join(missing)}")
            if set(values) - {"w", "l", *JUNCTION}:
                raise NetlistError(f"line {number}: {fields[0]} has parameters this script does not merge")
            devices.append({"nets": fields[1:5], "model": fields[5], "values": values})
        else:
            others.append(text)
    if header is None or ends is None:
        raise NetlistError("no complete .subckt")
    return header, devices, others, ends


def merge(devices):
    """Groups of parallel fingers, in the order their first finger appears."""
    groups = OrderedDict()
    for device in devices:
        drain, gate, source, bulk = device["nets"]
        if len({drain, gate, source, bulk}) == 1:
            continue
        values = device["values"]
        key = (device["model"], gate, bulk, frozenset((drain, source)), values["w"], values["l"])
        group = groups.setdefault(key, {"drain": drain, "source": source, "fingers": []})
        junction = {name: float(values[name]) for name in JUNCTION}
        if drain != group["drain"]:
            junction = {"ad": junction["as"], "pd": junction["ps"], "as": junction["ad"], "ps": junction["pd"]}
        group["fingers"].append(junction)
    return groups


def write(header, groups, others, ends):
    lines = [header]
    for index, ((model, gate, bulk, _, w, l), group) in enumerate(groups.items()):
        count = len(group["fingers"])
        mean = {name: sum(finger[name] for finger in group["fingers"]) / count for name in JUNCTION}
        junction = " ".join(f"{name}={mean[name]:.6g}" for name in JUNCTION)
        lines.append(f"XM{index} {group['drain']} {gate} {group['source']} {bulk} {model} "
                     f"{junction} w={w} l={l} m={count} mult={count}")
    lines += others
    lines.append(ends)
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 layout/merge_fingers.py FLAT.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = arguments
    try:
        with open(source) as handle:
            header, devices, others, ends = read(handle)
        if not devices:
            raise NetlistError(f"{source}: no MOS device")
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    groups = merge(devices)
    with open(target, "w") as handle:
        handle.write(f"* {header.split()[1]}, parallel fingers merged by layout/merge_fingers.py from {source}\n")
        handle.write(write(header, groups, others, ends))
    fingers = sum(len(group["fingers"]) for group in groups.values())
    print(f"merge_fingers: {len(devices)} MOS devices, {len(devices) - fingers} on one net dropped, "
          f"{fingers} fingers in {len(groups)} instances, {len(others)} other lines kept", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
