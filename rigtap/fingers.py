"""Merge the drawn fingers of each transistor in an extracted netlist into one device.

Magic extracts every gate finger of a multi-finger transistor as a device of its own, so
the drawn core's 124 tree transistors come out as about 580. ngspice then evaluates each
finger, and every whole-circuit bench pays for it. Fingers in parallel (same model, gate,
bulk, width and length, between the same two nets) become one device with nf set to
their number, w to their summed width, and each net's junction area and perimeter summed
over the fingers, so the merged netlist keeps every junction and wiring capacitance.

    python3 -m rigtap.fingers build/extracted/core.spice build/extracted/core_merged.spice
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$", re.IGNORECASE)
PARAMS = ("ad", "pd", "as", "ps", "w", "l")


def parse_params(text):
    """{name: value} of `name=value` pairs; any other token raises."""
    values = {}
    for token in text.split():
        name, _, value = token.partition("=")
        if not value:
            raise ValueError(f"not a parameter: {token}")
        values[name.lower()] = float(value)
    return values


def merge(lines):
    """Lines of a flat extracted subcircuit, with parallel fingers merged."""
    groups = OrderedDict()
    out = []
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        if drain == source:
            out.append(line)
            continue
        params = parse_params(rest)
        if set(params) != set(PARAMS):
            raise ValueError(f"{name}: parameters {sorted(params)}, expected {sorted(PARAMS)}")
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "area": {}, "perimeter": {}}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for node, area, perimeter in ((drain, params["ad"], params["pd"]), (source, params["as"], params["ps"])):
            group["area"][node] = group["area"].get(node, 0.0) + area
            group["perimeter"][node] = group["perimeter"].get(node, 0.0) + perimeter
    result = []
    for item in out:
        if not isinstance(item, tuple):
            result.append(item)
            continue
        model, gate, bulk, (first, second), width, length = item
        group = groups[item]
        count = group["count"]
        area, perimeter = group["area"], group["perimeter"]
        result.append(
            f"{group['name']} {first} {gate} {second} {bulk} {model} "
            f"ad={area.get(first, 0.0):.6g} pd={perimeter.get(first, 0.0):.6g} "
            f"as={area.get(second, 0.0):.6g} ps={perimeter.get(second, 0.0):.6g} "
            f"w={width * count:.6g} l={length:.6g} nf={count}")
    return result


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m rigtap.fingers EXTRACTED.spice MERGED.spice")
    source = Path(argv[1])
    lines = source.read_text().splitlines()
    merged = merge(lines)
    fingers = sum(1 for line in lines if MOS.match(line.strip()))
    devices = sum(1 for line in merged if MOS.match(line.strip()))
    header = f"* {source.name} with parallel fingers merged by rigtap.fingers: {fingers} fingers, {devices} devices"
    Path(argv[2]).write_text("\n".join([header] + merged) + "\n")
    print(header[2:])


if __name__ == "__main__":
    main(sys.argv)
