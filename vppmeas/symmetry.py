"""Wiring capacitance of the pump's mirrored nodes, from the extracted netlist.

    python3 -m vppmeas.symmetry [NETLIST]

NETLIST defaults to $SIGNOFF_NETLIST. Prints each node's capacitance to every other node,
summed, and the largest difference between the two halves in percent of their mean.
"""

import os
import sys
from collections import defaultdict

from .stress import spice_number

PAIRS = [("d1a", "d1b"), ("d2a", "d2b"), ("s1a", "s1b"), ("s2a", "s2b")]


def pump_capacitors(lines):
    """Capacitors of the vpp_pump subcircuit, as (net, net, farads)."""
    inside = False
    found = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == "vpp_pump"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c") and len(words) >= 4:
            found.append((words[1], words[2], spice_number(words[3])))
    return found


def totals(capacitors):
    total = defaultdict(float)
    for first, second, farads in capacitors:
        total[first] += farads
        total[second] += farads
    return total


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_NETLIST"]
    with open(path) as netlist:
        capacitors = pump_capacitors(netlist.read().splitlines())
    if not capacitors:
        print(f"no capacitors of vpp_pump in {path}", file=sys.stderr)
        return 1
    total = totals(capacitors)
    worst = 0.0
    for left, right in PAIRS:
        mean = (total[left] + total[right]) / 2
        if mean <= 0:
            print(f"no capacitance on {left} or {right}", file=sys.stderr)
            return 1
        difference = 100 * abs(total[left] - total[right]) / mean
        worst = max(worst, difference)
        print(f"{left}_ff = {total[left] * 1e15:.2f}")
        print(f"{right}_ff = {total[right] * 1e15:.2f}")
    print(f"mismatch_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
