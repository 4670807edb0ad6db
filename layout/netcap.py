#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netcap.py    wiring capacitance per net of an extracted netlist
# ----------------------------------------------------------------------------
# Run from the project root:
#   python3 layout/netcap.py build/extracted/core.spice [NET ...]
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from netlist import NetlistError, logical_lines, number  # noqa: E402

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# ============================================================================
# Reading
# ============================================================================


def read(path):
    """Wiring capacitors and MIM units per net of one extracted subcircuit.

    Returns (total fF by net, fF by net pair, MIM units by top net). A net
    counts every capacitor that touches it, so a coupling capacitor counts
    on both of its nets.
    """
    text = Path(path).read_text()
    totals = defaultdict(float)
    pairs = defaultdict(lambda: defaultdict(float))
    units = defaultdict(int)
    subckts = 0
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            subckts += 1
        elif head[0] == "c":
            if len(words) < 4:
                raise NetlistError(f"{path}: capacitor line with no value: {line}")
            first, second, value = words[1], words[2], number(words[3]) * 1e15
            if value < 0:
                raise NetlistError(f"{path}: negative capacitance: {line}")
            totals[first] += value
            if second != first:
                totals[second] += value
            pairs[first][second] += value
            pairs[second][first] += value
        elif head[0] == "x" and any(word == MIM_MODEL for word in words):
            units[words[1]] += 1
    if subckts != 1:
        raise NetlistError(f"{path}: {subckts} subcircuits, expected one extracted cell")
    if not totals:
        raise NetlistError(f"{path}: no wiring capacitance")
    return totals, pairs, units


# ============================================================================
# Report
# ============================================================================

def table(totals, pairs, units, nets, mim_unit):
    rows = ["net              wiring fF   less MIM fF   MIM units   largest couplings (fF)"]
    for net in nets:
        if net not in totals:
            raise NetlistError(f"net {net} carries no capacitance in the netlist")
        less = totals[net] - units.get(net, 0) * mim_unit
        partners = sorted(pairs[net].items(), key=lambda kv: -kv[1])[:3]
        coupling = ", ".join(f"{other} {value:.1f}" for other, value in partners)
        rows.append(f"{net:16s} {totals[net]:9.1f}   {less:11.1f}   {units.get(net, 0):9d}   {coupling}")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description="wiring capacitance per net of an extracted netlist")
    parser.add_argument("spice")
    parser.add_argument("nets", nargs="*")
    parser.add_argument("--mim-unit", type=float, default=0.0,
                        help="fF of wiring that one MIM unit carries by itself, taken off its top net")
    args = parser.parse_args()
    try:
        totals, pairs, units = read(args.spice)
        nets = args.nets or sorted(totals, key=lambda net: -totals[net])[:30]
        print(table(totals, pairs, units, nets, args.mim_unit))
        print(f"all wiring {sum(totals.values()) / 2:.1f} fF")
    except (NetlistError, OSError) as error:
        sys.exit(f"netcap: {error}")


if __name__ == "__main__":
    main()
