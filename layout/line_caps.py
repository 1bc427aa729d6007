#!/usr/bin/env python3
"""Wiring capacitance of the array's lines in an extracted netlist.

    python3 layout/line_caps.py build/extracted/hl_array.spice BL BLB WL RWLB

For each prefix, prints the line (PREFIX followed by its index) with the largest total capacitance, counting
every capacitor that touches it, to ground or to another net, at its full value.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


class NetlistError(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match or match[2].lower() not in SCALE:
        raise NetlistError(f"unreadable capacitance {text!r}")
    return float(match[1]) * SCALE[match[2].lower()]


def cards(text):
    """Logical lines, with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def net_capacitance(text):
    totals = defaultdict(float)
    for card in cards(text):
        if not card[:1] in ("C", "c"):
            continue
        words = card.split()
        if len(words) != 4:
            raise NetlistError(f"capacitor card with {len(words)} fields: {card!r}")
        _, first, second, value = words
        capacitance = farads(value)
        totals[first] += capacitance
        if second != first:
            totals[second] += capacitance
    return totals


def largest(totals, prefix):
    lines = {net: value for net, value in totals.items() if re.fullmatch(re.escape(prefix) + r"\d+", net)}
    if not lines:
        raise NetlistError(f"no capacitor touches a line {prefix}<n>")
    net = max(lines, key=lines.get)
    return net, lines[net]


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: line_caps.py NETLIST PREFIX [PREFIX ...]")
    totals = net_capacitance(Path(argv[1]).read_text())
    for prefix in argv[2:]:
        net, value = largest(totals, prefix)
        print(f"{prefix.lower()}_ff = {value * 1e15:.2f}  ({net})")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (NetlistError, OSError) as error:
        raise SystemExit(f"line_caps.py: {error}")
