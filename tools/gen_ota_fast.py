#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_ota_fast.py    types out the fast OTA cell with steered diode units
# ----------------------------------------------------------------------------
"""Write cells/ota_core_fast.spice from the unit plan below."""
import sys

from fingers import fingers

OUT = sys.argv[1] if len(sys.argv) > 1 else "cells/ota_core_fast.spice"

# ============================================================================
# Plan
# ============================================================================

# PMOS diode units: name, width, select line (None: always in the diode)
UNITS = [("a", 2.5, None), ("b", 2.5, "sb"), ("c", 1.05, "sc"), ("d", 2.5, "sd"), ("e", 2.5, "sd")]
UNIT_L = 0.35
CASCODE_L = 1.0

PMOS = "sky130_fd_pr__pfet_01v8_lvt"
NMOS = "sky130_fd_pr__nfet_01v8"
SWITCH_N = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68"
SWITCH_P = "sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68"


def mos(name, drain, gate, source, body, model, width, length):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} nf={fingers(width)} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}\n")


HEAD = """\
* ----------------------------------------------------------------------------
* ota_core_fast.spice    OTA core with steered Q-select diode units
* ----------------------------------------------------------------------------
* Typed out by tools/gen_ota_fast.py; edit the generator, not this file.
* Used by OTA_in and OTA2. The leg-to-diode width ratio k sets the damping of
* OTA2. A unit that is not selected keeps its gate on the line and steers its
* current to vss, so the line's capacitance and the pair's load do not change
* with q_sel and neither does the delay.
*
*   q_sel  units in the diode  diode W  k     Q
*   00     A                   2.5      2.0   0.5
*   01     A C                 3.55     1.41  0.71
*   10     A B                 5        1.0   1.0
*   11     A B D E             10       0.5   2.0

.subckt ota_core_fast vdd vss inp inn vtail vcp vcn pa pb na nb sb sbb sc scb sd sdb

* ============================================================================
* Tail and pair
* ============================================================================
* two units of the DAC tail diode, 17 uA at code 32
xtail1 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtail2 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
* the matched cell's pair, so that gm2/gm1, and with it Q, holds over code
* and corner
xin1 pa inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin2 pb inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrs1 s1 tail vss sky130_fd_pr__res_high_po w=1 l=1
xrs2 s2 tail vss sky130_fd_pr__res_high_po w=1 l=1
"""

FEEDERS = """
* ============================================================================
* NMOS diode branches
* ============================================================================
* feeders equal to one leg PMOS, so na carries k times the pa current
"""


def rule(title):
    bar = "* " + "=" * 76
    return f"\n{bar}\n* {title}\n{bar}\n"


def side_units(side):
    line = f"p{side}"
    lines = [rule(f"Side {side} diode units")]
    for unit, width, select in UNITS:
        drain = f"i{side}{unit}"
        lines.append(mos(f"x{side}{unit}1", drain, line, "vdd", "vdd", PMOS, width, UNIT_L))
        if select is None:
            lines.append(mos(f"x{side}{unit}2", line, "vcp", drain, "vdd", PMOS, 2 * width, CASCODE_L))
            continue
        on, off = f"g{side}{unit}on", f"g{side}{unit}off"
        lines.append(mos(f"x{side}{unit}2", line, on, drain, "vdd", PMOS, 2 * width, CASCODE_L))
        lines.append(mos(f"x{side}{unit}3", "vss", off, drain, "vdd", PMOS, 2 * width, CASCODE_L))
    return lines


def switch_lines():
    """Cascode gates at vcp when steering into the diode, lifted to vdd when not."""
    lines = [rule("Steering switches")]
    lines.append("* minimum size, since they carry no current\n")
    selects = {"sb": "sbb", "sc": "scb", "sd": "sdb"}
    for side in ("a", "b"):
        for unit, _, select in UNITS:
            if select is None:
                continue
            inverse = selects[select]
            for gate, enable, disable in ((f"g{side}{unit}on", select, inverse),
                                          (f"g{side}{unit}off", inverse, select)):
                lines.append(f"x{gate}n vcp {enable} {gate} vss {SWITCH_N}\n")
                lines.append(f"x{gate}p vcp {disable} {gate} vdd {SWITCH_P}\n")
                lines.append(f"x{gate}u {gate} {enable} vdd vdd {SWITCH_P}\n")
    return lines


def feeder_lines():
    lines = [FEEDERS]
    for side, other in (("a", "b"), ("b", "a")):
        lines.append(mos(f"xf{side}1", f"f{side}", f"p{side}", "vdd", "vdd", PMOS, 2.5, UNIT_L))
        lines.append(mos(f"xf{side}1b", f"f{side}", f"p{side}", "vdd", "vdd", PMOS, 2.5, UNIT_L))
        lines.append(mos(f"xf{side}2", f"n{side}", "vcp", f"f{side}", "vdd", PMOS, 10.0, CASCODE_L))
    lines.append("* NMOS diodes equal to the leg NMOS\n")
    for side in ("a", "b"):
        lines.append(mos(f"xn{side}2", f"n{side}", "vcn", f"j{side}", "vss", NMOS, 2.0, CASCODE_L))
        lines.append(mos(f"xn{side}1", f"j{side}", f"n{side}", "vss", "vss", NMOS, 2.0, 0.5))
    return lines


def main():
    lines = [HEAD]
    for side in ("a", "b"):
        lines += side_units(side)
    lines += switch_lines()
    lines += feeder_lines()
    lines.append("\n.ends ota_core_fast\n")
    with open(OUT, "w") as handle:
        handle.write("".join(lines))


if __name__ == "__main__":
    main()
