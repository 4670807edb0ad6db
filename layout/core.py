#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core.py    layout of cell core, the biquad and the replica integrator
# ----------------------------------------------------------------------------
# Run from the project root: python3 layout/core.py
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices as dv  # noqa: E402
import floorplan      # noqa: E402
import netlist        # noqa: E402

ROOT      = Path(__file__).resolve().parent.parent
GDS       = ROOT / "build" / "layout" / "core.gds"
SCHEMATIC = ROOT / "build" / "layout" / "core.spice"

# ============================================================================
# Floorplan
# ============================================================================
# Bays by tier, left to right. The fast OTAs meet over the bridge (the
# phase-lead devices), which OTA3 and OTA1 flank, so that every bay on v1
# and v2 reaches one point. The replica OTAs are a mirrored copy of OTA3
# and OTA1, and the capacitor array with the replica's switches comes last.

TOP_TIER       = ["xota_in", "xota2", "xota_rp", "xota_rn", "small"]
BOTTOM_TIER    = ["xota_hp", "xota_lp", "xota3", "bridge", "xota1", "passives"]
MIRRORED       = ["xota3", "xota_rp"]
ALIGN          = ("xota_in", "bridge")
COLUMN_UNITS   = 7
ASPECT         = {"": 1.0, "xota_in": 2.5, "xota2": 2.5}

# core and replica capacitor nets, with the integrating node before each
BALANCE        = [("v1", "c1top", "cr"), ("v2", "c2top", "cr2")]

# The drawn estimate leaves out coupling, so Magic reads the routed core
# side up to 15% higher and the plate under the replica columns 10% lower;
# the ballast is sized up to match.
BALLAST_FACTOR = 1.25

# routing weights; mirror lines and ports that reach gates alone (bias and
# control lines) are found from the netlist
SIGNAL         = ["v1", "v2", "c1top", "c2top", "cr", "cr2"]
INPUT          = ["iin"]
BIAS           = ["vtail", "vfold", "vcp", "vcn", "vcm"]


def weights(devices, ports):
    lines = floorplan.mirror_lines(devices, ports)
    static = floorplan.gate_only(devices, ports)

    def weight(net):
        if net in floorplan.SUPPLIES:
            return 0
        if net in SIGNAL:
            return 10
        if net in lines:
            return 8
        if net in INPUT:
            return 6
        if net in BIAS or net in static:
            return 1
        return 3
    return weight


def plan_for(devices, ports):
    return {"top": TOP_TIER, "bottom": BOTTOM_TIER, "mirror": MIRRORED, "align": ALIGN,
            "weight": weights(devices, ports), "pairs": [(core, replica) for _, core, replica in BALANCE],
            "balance": BALANCE, "ballast_factor": BALLAST_FACTOR, "column_units": COLUMN_UNITS,
            "aspect": ASPECT, "halo": SIGNAL + INPUT}


def estimate(ledger, nets):
    return sum(dv.ledger_ff(ledger.get(net, [])) for net in nets)


def main():
    start = time.monotonic()
    subckts = netlist.read_cells(ROOT)
    devices = netlist.flatten(subckts, "core")
    ports = subckts["core"].ports
    library, top, placements, ledger, ballast = floorplan.draw("core", devices, subckts, plan_for(devices, ports))
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)

    # LVS reference: the schematic less its estimated wire loads
    netlist.write_schematic(SCHEMATIC, subckts, "core", "cells/core.spice")

    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"core: {len(devices)} devices in {len(placements)} bays, {x1 - x0:.1f} x {y1 - y0:.1f} um, "
          f"{time.monotonic() - start:.1f} s")
    for node, core, replica in BALANCE:
        added = ballast.get(replica, 0.0)
        print(f"  {node} + {core} against {replica}: drawn estimate {estimate(ledger, [node, core]):.1f} and "
              f"{estimate(ledger, [replica]) - added:.1f} fF, {added:.1f} fF of ballast")


if __name__ == "__main__":
    main()
