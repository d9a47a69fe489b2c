#!/usr/bin/env python3
"""Each drawn net's wiring capacitance, from an extracted netlist (signoff extract writes
build/extracted/CELL.spice: capacitance only), against the wire load (Cw...) that the cell's schematic
carried before it was drawn (the rule for undrawn blocks: 10 fF on ring nodes, 5 fF
on other nets above 100 MHz, 2 fF elsewhere).

    python3 layout/wirecap.py EXTRACTED.spice SCHEMATIC_WITH_WIRE_LOADS.spice
    e.g. python3 layout/wirecap.py build/extracted/div2.spice <(git show c4f2350:blocks/div2.spice)

A net's figure is the sum of every capacitor with a plate on it (to ground and to other nets), since
each loads the net's driver. Printed: one row a net, largest first, with the schematic's in-cell wire
load ("-" where it had none in the cell: the ports' wires were the parent's).
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

SUPPLIES = {"VDD", "VSS", "0"}


def value(text):
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"unread capacitance {text!r}")
    number, unit = float(match[1]), match[2].lower()
    return number * scale.get(unit[:1], 1.0) if unit else number


def nets(path):
    total = defaultdict(float)
    lines = Path(path).read_text().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if not words or not words[0][:1].upper() == "C" or words[0].startswith("*"):
            continue
        if len(words) < 4:
            raise ValueError(f"{path}: unread line {line!r}")
        farads = value(words[3].split("=")[-1])
        for node in words[1:3]:
            if node not in SUPPLIES:
                total[node] += farads
    return total


def wire_loads(path):
    """The schematic's wire-load capacitors: {net: F}, from lines 'CwN net VSS value'."""
    loads = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and re.fullmatch(r"Cw\w*", words[0]):
            loads[words[1]] = value(words[3])
    return loads


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 layout/wirecap.py EXTRACTED.spice SCHEMATIC_WITH_WIRE_LOADS.spice")
    total, loads = nets(sys.argv[1]), wire_loads(sys.argv[2])
    if not total:
        sys.exit(f"{sys.argv[1]}: no capacitor found: not an extracted netlist")
    if not loads:
        sys.exit(f"{sys.argv[2]}: no wire-load capacitor (Cw...) found")
    print(f"{Path(sys.argv[1]).stem}: net, extracted wiring fF, schematic wire load fF")
    for net, farads in sorted(total.items(), key=lambda item: -item[1]):
        load = f"{loads[net] * 1e15:4.1f}" if net in loads else "   -"
        print(f"  {net:12s} {farads * 1e15:7.2f}  {load}")


if __name__ == "__main__":
    main()
