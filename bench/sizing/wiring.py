#!/usr/bin/env python3
"""Extracted wiring capacitance on the nets of one subcircuit: every capacitor of the netlist that
touches a net counts in full for it, coupling capacitors included, as a load that switches against a
quiet neighbour."""
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class Failure(Exception):
    pass


def value(text, line):
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)f?", text.strip().lower())
    if not match:
        raise Failure(f"not a capacitance: {line!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def wiring(text, cell, nets):
    """Total capacitance in farads on each of `nets` inside subcircuit `cell`."""
    totals = {}
    inside = False
    found = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(words) != 4:
            raise Failure(f"a capacitor line of {cell} does not parse: {line!r}")
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + value(words[3], line)
    if not found:
        raise Failure(f"no subcircuit {cell} in the netlist")
    missing = [net for net in nets if net not in totals]
    if missing:
        raise Failure(f"no capacitor of {cell} touches {', '.join(missing)}")
    return {net: totals[net] for net in nets}


def main(arguments):
    if len(arguments) < 3:
        print("usage: wiring.py NETLIST CELL NET...", file=sys.stderr)
        return 2
    path, cell, nets = Path(arguments[0]), arguments[1], arguments[2:]
    try:
        figures = wiring(path.read_text(), cell, nets)
    except (Failure, OSError) as failure:
        print(f"wiring: FAIL: {failure}", file=sys.stderr)
        return 1
    for net, farads in figures.items():
        print(f"wire_{net} = {farads * 1e15:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
