#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_core.py    types out the biquad and replica core netlist
# ----------------------------------------------------------------------------
"""Write cells/core.spice from the leg table and capacitor plan below."""
import sys

from fingers import fingers

OUT = sys.argv[1] if len(sys.argv) > 1 else "cells/core.spice"

# ============================================================================
# Plan
# ============================================================================

# leg name, OTA, polarity, output node
LEGS = [
    ("in_fb",  "in", "+", "iin"),
    ("in_v1",  "in", "-", "v1"),
    ("in_hp",  "in", "-", "hp"),
    ("in_bs",  "in", "-", "bs"),
    ("in_ap",  "in", "-", "ap"),
    ("o2_v1",  "2",  "-", "v1"),
    ("o2_bp",  "2",  "+", "bp"),
    ("o2_hp",  "2",  "-", "hp"),
    ("o2_bs",  "2",  "-", "bs"),
    ("o2_ap1", "2",  "-", "ap"),
    ("o2_ap2", "2",  "-", "ap"),
]

# C1, C2, Cr and Cr2 are drawn from one array of equal MIM units, so every
# ratio between them is a unit count
CAP_UNIT_UM = 6.2
CAP_UNITS = {"c1": ("c1top", 21), "c2": ("c2top", 21), "cr": ("cr", 21), "cr2": ("cr2", 21)}

# Phase leads in series with C1 and C2: PMOS in triode, gated from a diode
# at vcm that carries a quarter of a side current, so each lead follows 1/gm
# of the mirrors over code and corner. The diode stays on vcm, since its
# current would drop across the reference PMOS; vcmi equals vcm at dc.
# Name, node, capacitor node, W, L.
LEADS = {"rz1": ("v1", "c1top", 26.0, 0.35), "rz2": ("v2", "c2top", 18.0, 0.35)}

# The OTAs take vcmi as their reference, because the loads return their
# current into the vcm pin and its source impedance would sit inside the
# loop. vcmi reaches vcm through a long lvt PMOS in triode (0.46 to 1.07
# Mohm over the corners) and carries gate current alone. The MIM units hold
# it against the pairs' gate capacitance, which couples the integrating
# nodes in. Unit count, and W and L of the PMOS.
REFERENCE_UNITS = 48
REFERENCE_PMOS = (0.42, 6.0)

OTA_FAST_HELD = "vdd vss vss vdd vss vdd"
OTA_FAST_SELECT = "sb sbb sc scb sd sdb"

PORTS = ("vdd vss iin lp bp hp bs ap vcm vtail vfold vcp vcn sb sbb sc scb sd sdb\n"
         "+ vcalp vcaln vrst vthr en en_b rst rst_b join join_b swap swap_b\n"
         "+ sample sample_b cr_s cr2_s")


def rule(title):
    bar = "* " + "=" * 76
    return f"\n{bar}\n* {title}\n{bar}\n"


def ota_lines():
    fast = "vtail vcp vcn"
    matched = "vtail vfold vcp vcn"
    return [
        "* follower: Gm (vcmi - iin) fed back to iin, so the negative legs copy Iin;\n"
        "* its diode units are held at k = 1\n",
        f"xota_in vdd vss vcmi iin {fast} pa_in pb_in na_in nb_in {OTA_FAST_HELD} ota_core_fast\n",
        f"xota2 vdd vss v1 vcmi {fast} pa_2 pb_2 na_2 nb_2 {OTA_FAST_SELECT} ota_core_fast\n",
        "* OTA1 and OTA3 drive the integrating nodes from their folded outputs, and\n"
        "* OTA3 has its inputs swapped for -gm v2\n",
        f"xota1 vdd vss v1 vcmi {matched} v2 na_1 ota_core\n",
        f"xota3 vdd vss vcmi v2 {matched} v1 na_3 ota_core\n",
        "* lp and the lp part of hp are twins of OTA3 on v2, so both sides of a pair\n"
        "* reach each pin and OTA3's distortion is undone at lp\n",
        f"xota_lp vdd vss v2 vcmi {matched} lp na_lp ota_core\n",
        f"xota_hp vdd vss vcmi v2 {matched} hp na_hp ota_core\n",
        "\n* 0.35 pF on the follower node keeps its loop above 60 degrees of phase margin\n"
        "* with any source; it puts the common input pole near 30 MHz\n",
        "xcin iin vss sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1\n",
    ]


def leg_lines():
    lines = []
    for name, ota, polarity, node in LEGS:
        gates = f"pa_{ota} nb_{ota}" if polarity == "+" else f"pb_{ota} na_{ota}"
        lines.append(f"xleg_{name} vdd vss {node} {gates} vcp vcn ota_leg\n")
    return lines


def capacitor_lines(names):
    lines = []
    for name in names:
        node, units = CAP_UNITS[name]
        for unit in range(units):
            lines.append(f"x{name}_{unit} {node} vss sky130_fd_pr__cap_mim_m3_1 "
                         f"w={CAP_UNIT_UM:g} l={CAP_UNIT_UM:g}\n")
    return lines


def mos(name, drain, gate, source, body, model, width, length):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={width:g} "
            f"l={length:g} nf={fingers(width)} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}\n")


def lead_lines():
    lines = [
        "* lead gate: vcm less the Vsg of a diode at a quarter of a side current,\n"
        "* held by four MIM units against the signal that the leads couple in\n",
        mos("xzd", "vzg", "vzg", "vcm", "vdd", "pfet_01v8_lvt", 1.0, 1.0),
        mos("xzs", "vzg", "vtail", "vss", "vss", "nfet_01v8", 3.0, 4.0),
    ]
    lines += [f"xzc_{unit} vzg vss sky130_fd_pr__cap_mim_m3_1 w={CAP_UNIT_UM:g} l={CAP_UNIT_UM:g}\n"
              for unit in range(4)]
    for name, (node, plate, width, length) in LEADS.items():
        lines.append(mos(f"x{name}", plate, "vzg", node, "vdd", "pfet_01v8_lvt", width, length))
    return lines


REPLICA = """\
* tail gate follows vtail while calibrating and is grounded after, so the
* replica draws nothing in operation
xten vtail vtr en en_b vdd vss tgate
xtoff vtr en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
* the fold sources are lifted to vdd with it
xfen vfold vfr en en_b vdd vss tgate
xfoff vfr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68

* input swap
xsw_pp vcalp rinp swap_b swap vdd vss tgate
xsw_nn vcaln rinn swap_b swap vdd vss tgate
xsw_pn vcalp rinn swap swap_b vdd vss tgate
xsw_np vcaln rinp swap swap_b vdd vss tgate

* Two matched OTAs, the second with its inputs swapped, give the copies of
* opposite polarity. Each is the twin of OTA1 or OTA3, and the input swap
* cancels both offsets in the decision.
xota_rp vdd vss rinp rinn vtr vfr vcp vcn cp na_rp ota_core
xota_rn vdd vss rinn rinp vtr vfr vcp vcn cn na_rn ota_core

* Copies wait on the vcm dump until they join, then pass one series gate
* that picks the capacitor for the half.
xdump_p cp vcm join_b join vdd vss tgate
xdump_n cn vcm join_b join vdd vss tgate
xjoin_p cp cpj join join_b vdd vss tgate
xjoin_n cn cnj join join_b vdd vss tgate
xst_p1 cpj cr swap_b swap vdd vss tgate
xst_p2 cpj cr2 swap swap_b vdd vss tgate
xst_n1 cnj cr2 swap_b swap vdd vss tgate
xst_n2 cnj cr swap swap_b vdd vss tgate

* reset to the start levels
xrst1 cr vrst rst rst_b vdd vss tgate
xrst2 cr2 vthr rst rst_b vdd vss tgate

* The comparator gates would add a quarter of Cr and bend the ramp, so they
* join the capacitors only in the decide clock. Each input waits at the level
* it is judged against (vthr, vrst), so the charge sharing scales the ramp
* error without moving its sign.
xsmp1 cr cr_s sample sample_b vdd vss tgate
xpre1 vthr cr_s sample_b sample vdd vss tgate
xsmp2 cr2 cr2_s sample sample_b vdd vss tgate
xpre2 vrst cr2_s sample_b sample vdd vss tgate
"""

def main():
    lines = [
        "* " + "-" * 76 + "\n",
        "* core.spice    biquad core and replica integrator\n",
        "* " + "-" * 76 + "\n",
        "* Typed out by tools/gen_core.py; edit the generator, not this file.\n",
        "* sC v1 = Iin - k gm v1 - gm v2 and sC v2 = gm v1, with every output a sum of\n",
        "* unit legs: lp = gm v2, bp = k gm v1, hp = Iin - bp - lp, bs = Iin - bp,\n",
        "* ap = Iin - 2 bp. The replica copies integrate into cr and cr2 and swap\n",
        "* capacitors with the input at the half.\n\n",
        f".subckt core {PORTS}\n",
    ]
    lines.append(rule("Biquad OTAs"))
    lines += ota_lines()
    lines.append(rule("OTA reference"))
    lines.append("* vcm through a triode PMOS onto "
                 f"{REFERENCE_UNITS} MIM units, gates alone on vcmi\n")
    lines.append(mos("xrref", "vcmi", "vss", "vcm", "vdd", "pfet_01v8_lvt", *REFERENCE_PMOS))
    lines += [f"xcref_{unit} vcmi vss sky130_fd_pr__cap_mim_m3_1 w={CAP_UNIT_UM:g} l={CAP_UNIT_UM:g}\n"
              for unit in range(REFERENCE_UNITS)]
    lines.append(rule("Integrating capacitors"))
    lines.append(f"* {CAP_UNITS['c1'][1]} units of {CAP_UNIT_UM:g} um square each, 1.69 pF, "
                 "so that gm/C sits at 10 MHz\n* near code 32\n")
    lines += lead_lines()
    lines += capacitor_lines(("c1", "c2"))
    lines.append(rule("Output legs"))
    lines += leg_lines()
    lines.append(rule("Replica integrator"))
    lines.append(REPLICA)
    lines.append("\n* Cr and Cr2 equal C1 in units; the calibration input level takes up the\n"
                 "* fixed part of the replica's error against the core\n")
    lines += capacitor_lines(("cr", "cr2"))
    lines.append("\n.ends core\n")
    with open(OUT, "w") as handle:
        handle.write("".join(lines))


if __name__ == "__main__":
    main()
