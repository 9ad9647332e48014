"""Wiring capacitance of an extracted netlist.

Reads the flat netlist that signoff extracts from a layout (build/extracted/CELL.spice,
capacitance only) and prints the capacitance that touches one net and the total of
all wiring capacitors, in fF:

    python3 -m rigtap.wiring build/extracted/core.spice dacin
"""

import re
import sys

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18,
         "k": 1e3, "meg": 1e6}
VALUE = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumak])?[a-zA-Z]*$", re.I)


class NetlistError(ValueError):
    """An extracted netlist that cannot be read."""


def value(text):
    m = VALUE.match(text)
    if not m:
        raise NetlistError("not a capacitance: %r" % text)
    return float(m.group(1)) * SCALE[(m.group(2) or "").lower()]


def capacitors(text):
    """(net, net, farads) of every capacitor line of one .subckt."""
    if ".subckt" not in text.lower() or ".ends" not in text.lower():
        raise NetlistError("no complete .subckt in the netlist")
    caps = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "cC":
            if len(fields) < 4:
                raise NetlistError("short capacitor line: %r" % line)
            caps.append((fields[1], fields[2], value(fields[3])))
    if not caps:
        raise NetlistError("no capacitors: not an extracted netlist")
    return caps


def net_capacitance(caps, net):
    """Everything on the net, couplings counted whole, in farads."""
    touching = [c for a, b, c in caps if net in (a, b) and a != b]
    if not touching:
        raise NetlistError("net %s has no capacitance in the netlist" % net)
    return sum(touching)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m rigtap.wiring NETLIST NET")
    with open(argv[1]) as f:
        caps = capacitors(f.read())
    net = argv[2]
    print("%s_wiring_ff = %.2f" % (net, net_capacitance(caps, net) * 1e15))
    print("wiring_ff = %.2f" % (sum(c for _, _, c in caps) * 1e15))


if __name__ == "__main__":
    main(sys.argv)
