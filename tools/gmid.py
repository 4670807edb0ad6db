#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gmid.py    gm/ID tables of the SKY130 devices from ngspice
# ----------------------------------------------------------------------------
"""Sweep Vgs at fixed Vds for each device and length, write build/gmid/*.csv.

Usage: gmid.py [--corner tt] [--temp 27] [--out build/gmid]
"""
import argparse
import concurrent.futures
import os
import subprocess
import sys

import numpy as np

# ============================================================================
# Sweep plan
# ============================================================================

DEVICES = {
    "nfet_01v8_lvt": ("n", [0.5, 1.0, 2.0, 4.0]),
    "nfet_01v8":     ("n", [0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8":     ("p", [0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8_lvt": ("p", [0.5, 1.0, 2.0, 4.0]),
}
WIDTH_UM = 4.0
VDS = 0.5

DECK = """* gm/ID sweep {device} L={length}
.lib {lib} {corner}
.option num_threads=1
.temp {temp}
vd d 0 {vd}
vg g 0 0
vb b 0 0
xm d g 0 b sky130_fd_pr__{device} w={width} l={length} nf=1
+ ad={area} as={area} pd={perim} ps={perim}
.control
save v(g) @m.xm.msky130_fd_pr__{device}[gm] @m.xm.msky130_fd_pr__{device}[gds]
+ @m.xm.msky130_fd_pr__{device}[cgg] @m.xm.msky130_fd_pr__{device}[vth] i(vd)
dc vg 0 {vgmax} {vgstep}
wrdata {out} v(g) i(vd) @m.xm.msky130_fd_pr__{device}[gm] @m.xm.msky130_fd_pr__{device}[gds]
+ @m.xm.msky130_fd_pr__{device}[cgg] @m.xm.msky130_fd_pr__{device}[vth]
quit
.endc
.end
"""


def lib_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("gmid.py: PDK_ROOT is not set")
    path = os.path.join(root, os.environ.get("PDK", "sky130A"),
                        "libs.tech/combined/sky130.lib.spice")
    if not os.path.exists(path):
        sys.exit(f"gmid.py: no model library at {path}")
    return path


def sweep(device, polarity, length, corner, temp, out):
    sign = 1.0 if polarity == "n" else -1.0
    name = f"{device}_L{length:g}"
    deck = os.path.join(out, name + ".sp")
    data = os.path.join(out, name + ".dat")
    with open(deck, "w") as handle:
        handle.write(DECK.format(
            device=device, length=length, width=WIDTH_UM, lib=lib_path(),
            corner=corner, temp=temp, vd=sign * VDS, vgmax=sign * 1.8,
            vgstep=sign * 0.01, area=WIDTH_UM * 0.29, perim=2 * (WIDTH_UM + 0.29),
            out=os.path.basename(data)))
    run = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=out,
                         capture_output=True, text=True)
    if run.returncode != 0 or not os.path.exists(data):
        raise RuntimeError(f"ngspice failed on {deck}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    raw = np.loadtxt(data)
    vgs = np.abs(raw[:, 1])
    drain = np.abs(raw[:, 3])
    gm, gds, cgg, vth = raw[:, 5], raw[:, 7], raw[:, 9], np.abs(raw[:, 11])
    keep = drain > 1e-12
    table = np.column_stack([vgs, drain / WIDTH_UM, gm / drain, gm / gds,
                             gm / (2 * np.pi * np.abs(cgg)), vth])[keep]
    csv = os.path.join(out, name + ".csv")
    np.savetxt(csv, table, delimiter=",", fmt="%.6g",
               header="vgs_v,id_per_um_a,gm_id,gm_gds,ft_hz,vth_v", comments="")
    return name, table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", default="27")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    out = os.path.join(args.out, f"{args.corner}_{args.temp}")
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset num_threads=1\n")

    jobs = []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for device, (polarity, lengths) in DEVICES.items():
            for length in lengths:
                jobs.append(pool.submit(sweep, device, polarity, length,
                                        args.corner, args.temp, out))
        results = [job.result() for job in jobs]

    # summary at the design points
    print(f"{'device':22s} {'gm/ID':>6s} {'ID/W uA/um':>11s} {'Vgs V':>7s} {'gm/gds':>7s} {'fT MHz':>8s}")
    for name, table in results:
        for target in (8, 12, 14, 16):
            row = table[np.argmin(np.abs(table[:, 2] - target) + (table[:, 0] < 0.2) * 1e9)]
            print(f"{name:22s} {row[2]:6.1f} {row[1] * 1e6:11.3f} {row[0]:7.3f} "
                  f"{row[3]:7.1f} {row[4] / 1e6:8.0f}")


if __name__ == "__main__":
    main()
