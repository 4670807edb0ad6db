#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py    model bench: block decks, model, and one loop run
# ----------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from meas import MeasError, read_wrdata
from meas.acfit import measure_file
from model import biquad, replica, search
from model.decks import CONDITIONS, Runner, body, conditions
from model.netlist import MIM, read_subcircuit, rename, wiring_lines
from model.tables import CodeTable, ModelError, code_table, need

# ============================================================================
# Settings
# ============================================================================

DRAWS            = 1000
SEED             = 20261225
CODES            = (0, 16, 32, 48, 63)
LEAD_CODES       = (16, 32, 48)
CLOCK            = 20e-9
HALF_TIME        = 8 * CLOCK
# cal_ctrl raises join one clock before it releases reset
OVERLAP          = CLOCK
SIGNAL_RMS       = 5e-6 / math.sqrt(2)
F_TARGET         = 10e6
WINDOW           = 0.04

LEAD_NODES       = ("c1top", "c2top", "vzg")
LEAD_KEEP        = {"vdd", "vss", "v1", "v2", "vcm", "vtail", "c1top", "c2top", "vzg"}
COPY_NODES       = ("cp", "cpj", "cn", "cnj")
PLUS_COPY        = ("cp", "cpj")
MINUS_COPY       = ("cn", "cnj")
# the copies that each capacitor carries in the first and second half
RAMP_COPIES      = {"cr": (PLUS_COPY, MINUS_COPY), "cr2": (MINUS_COPY, PLUS_COPY)}
OTHER            = {"cr": "cr2", "cr2": "cr"}
REPLICA_NODES    = ("cr", "cr2") + COPY_NODES
RAMP_FIGURE      = re.compile(r"rise_code(\d+)_mv")

INTEGRATING      = ("v1", "v2")
LEAD_TOPS        = ("c1top", "c2top")
PINS             = ("lp", "bp", "hp", "bs", "ap")


# ============================================================================
# Deck texts
# ============================================================================

DAC = f""".include {CONDITIONS}
.param half_on=1
vdd vdd 0 {{vdd}}
vcmsrc cmsrc 0 {{vcm}}
rcm cmsrc vcm 100
ccm vcm 0 10p
bbias vdd ibias i=10u*(temper+273.15)/300.15
rbias vdd ibias 10meg
vc5 c5s 0 {{vdd*b5}}
vc4 c4s 0 {{vdd*b4}}
vc3 c3s 0 {{vdd*b3}}
vc2 c2s 0 {{vdd*b2}}
vc1 c1s 0 {{vdd*b1}}
vc0 c0s 0 {{vdd*b0}}
vhalf halfs 0 {{vdd*half_on}}
rc5 c5s c5 1k
rc4 c4s c4 1k
rc3 c3s c3 1k
rc2 c2s c2 1k
rc1 c1s c1 1k
rc0 c0s c0 1k
rhalf halfs half 1k
xdac vdd 0 ibias c5 c4 c3 c2 c1 c0 half vtail vfold vcp vcn bias_dac
"""


def lead_deck(core):
    """The phase leads with C1 and C2 behind them, cut from the extracted core."""
    devices = [rename(device, LEAD_KEEP, "vss") for device in core.touching(LEAD_NODES)]
    wiring = wiring_lines(core, LEAD_NODES, LEAD_KEEP, "vss", "cw")
    lines = [".option num_threads=1", DAC,
             "xlead vdd 0 v1 v2 vcm vtail c1top c2top vzg lead_part",
             "vv1 v1 0 dc {vcm} ac 0",
             "vv2 v2 0 dc {vcm} ac 0"]

    # Cr and Cr2 arrays on their own, each from a source at mid-ramp
    for top in ("cr", "cr2"):
        units = core.mims(top)
        if not units:
            raise ModelError(f"core: no MIM units on {top}")
        lines.append(f"vmim_{top} mim_{top} 0 dc {{vmid}} ac 0")
        lines += [rename(device, (), "0", {top: f"mim_{top}"}, f"_{top}") for device in units]

    # devices on the replica's nodes, each node alone with every other net at
    # mid-ramp, for the junction and overlap capacitance that the wiring leaves out
    lines.append("vmid mid 0 {vmid}")
    for node in REPLICA_NODES:
        parts = [device for device in core.touching([node]) if device.model != MIM]
        if not parts:
            raise ModelError(f"core: no devices on {node}")
        lines.append(f"vdev_{node} dev_{node} 0 dc {{vmid}} ac 0")
        lines += [rename(device, {"vdd"}, "mid", {node: f"dev_{node}", "vss": "0"}, f"_{node}")
                  for device in parts]

    lines += [".subckt lead_part vdd vss v1 v2 vcm vtail c1top c2top vzg", *devices, *wiring, ".ends"]
    lines.append(".control")
    lines.append("foreach code " + " ".join(str(code) for code in LEAD_CODES))
    lines.append("  alterparam code = $code\n  reset")
    for branch, source in (("1", "vv1"), ("2", "vv2")):
        lines.append(f"  alter vv1 ac = {1 if source == 'vv1' else 0}")
        lines.append(f"  alter vv2 ac = {1 if source == 'vv2' else 0}")
        lines.append("  destroy all\n  ac lin 1 10meg 10meg")
        lines.append(f"  let z = -1 / i({source})")
        lines.append("  let r = real(z)\n  let c = -1e15 / (2 * pi * 10e6 * imag(z))")
        lines.append(f"  echo \"lead{branch}_code{{$code}}_ohm = $&r\"")
        lines.append(f"  echo \"branch{branch}_code{{$code}}_ff = $&c\"")
    lines.append("end")
    lines.append("alter vv2 ac = 0")
    for source, figure in [(f"vmim_{top}", f"mim_{top}_ff") for top in ("cr", "cr2")] + \
                          [(f"vdev_{node}", f"devices_{node}_ff") for node in REPLICA_NODES]:
        lines.append(f"alter {source} ac = 1")
        lines.append("destroy all\nac lin 1 1meg 1meg")
        lines.append(f"let c = imag(-i({source})) * 1e15 / (2 * pi * 1e6)")
        lines.append(f"echo \"{figure} = $&c\"")
        lines.append(f"alter {source} ac = 0")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


# The node deck is the whole extracted core, biased as after calibration,
# with v1, v2, iin and the pins held at vcm by their own sources. Each
# integrating node is split three ways (the gates on it, the drains on it,
# and its wiring with the lead), so that each part's current is read alone
# and the OTAs' output currents stay out of the device figures.
NODE_PORTS       = ("v1", "v1_gate", "v1_drain", "v2", "v2_gate", "v2_drain")
HELD             = NODE_PORTS + ("iin",) + PINS
AFTER_CALIBRATION = {
    "en": "0", "en_b": "{vdd}", "rst": "{vdd}", "rst_b": "0", "join": "0", "join_b": "{vdd}",
    "swap": "0", "swap_b": "{vdd}", "sample": "0", "sample_b": "{vdd}",
    "sb": "{vdd*lsb}", "sbb": "{vdd*(1-lsb)}", "sc": "{vdd*lsc}", "scb": "{vdd*(1-lsc)}",
    "sd": "{vdd*lsd}", "sdb": "{vdd*(1-lsd)}",
    "vcalp": "{vcm+dv_cal/2}", "vcaln": "{vcm-dv_cal/2}", "vrst": "{vrst}", "vthr": "{vthr}",
}
BIAS_PORTS       = {"vdd", "vss", "vcm", "vtail", "vfold", "vcp", "vcn", "cr_s", "cr2_s"}


def split_device(device):
    """A transistor line with a gate on v1 or v2 moved to v1_gate or v2_gate,
    and a drain or source to v1_drain or v2_drain."""
    if "fet" not in device.model or len(device.nodes) != 4:
        raise ModelError(f"core: '{device.line}' on an integrating node is not a transistor")
    drain, gate, source, bulk = device.nodes
    if bulk in INTEGRATING:
        raise ModelError(f"core: '{device.line}' has its bulk on an integrating node")
    nodes = [f"{drain}_drain" if drain in INTEGRATING else drain,
             f"{gate}_gate" if gate in INTEGRATING else gate,
             f"{source}_drain" if source in INTEGRATING else source, bulk]
    fields = device.line.split()
    return " ".join([fields[0]] + nodes + fields[5:]), set(nodes)


def node_deck(core):
    lines, parts = [], set()
    for device in core.devices:
        if device.model != MIM and set(device.nodes) & set(INTEGRATING) and not set(device.nodes) & set(LEAD_TOPS):
            line, nodes = split_device(device)
            lines.append(line)
            parts |= nodes
        else:
            lines.append(device.line)
    missing = [name for name in NODE_PORTS if name not in INTEGRATING and name not in parts]
    if missing:
        raise ModelError(f"core: no devices on {', '.join(missing)}")
    if not core.touching(["vcmi"]):
        raise ModelError("core: no devices on vcmi")
    unknown = [port for port in core.ports if port not in BIAS_PORTS | set(HELD) | set(AFTER_CALIBRATION)]
    if unknown:
        raise ModelError(f"core: no level for port {', '.join(unknown)} in the node deck")
    lines += [f"cw{index} {first} {second} {value:.6g}" for index, (first, second, value) in enumerate(core.wiring)]

    ports = core.ports + list(NODE_PORTS) + ["vcmi"]
    deck = [".option num_threads=1", DAC, ".param half_on=0"]
    deck += [f"vq_{name} {name} 0 {level}" for name, level in AFTER_CALIBRATION.items()]
    deck += [f"vn_{name} {name} 0 dc {{vcm}} ac 0" for name in HELD]
    deck += ["xnodes " + " ".join("0" if port == "vss" else port for port in ports) + " core_nodes",
             ".subckt core_nodes " + " ".join(ports), *lines, ".ends"]

    def drive(levels):
        return [f"  alter vn_{name} ac = {levels.get(name, 0)}" for name in HELD] + \
               ["  destroy all", "  ac lin 1 10meg 10meg"]

    def echo(figure, expression):
        return [f"  let x = {expression}", f"  echo \"{figure} = $&x\""]

    control = [".control", "foreach code " + " ".join(str(code) for code in LEAD_CODES),
               "  alterparam code = $code", "  reset"]

    # Gates and the pickup with the whole node moving, drains alone, since
    # the node's own OTA outputs land on the drain part.
    for node in INTEGRATING:
        control += drive({node: 1, f"{node}_gate": 1, f"{node}_drain": 1})
        control += echo(f"gates_{node}_code{{$code}}_ff", f"imag(-i(vn_{node}_gate)) * 1e15 / (2 * pi * 10e6)")
        control += echo(f"pickup_{node}_code{{$code}}", "real(v(vcmi))")
        control += drive({f"{node}_drain": 1})
        control += echo(f"drains_{node}_code{{$code}}_ff", f"imag(-i(vn_{node}_drain)) * 1e15 / (2 * pi * 10e6)")
    control += drive({"iin": 1})
    control += echo("pickup_iin_code{$code}", "real(v(vcmi))")
    control += ["end", ".endc"]
    return "\n".join(deck + control) + "\n"


# The OTA deck wires OTA1, OTA2 with its six legs, and OTA3 with the lp and hp cells as
# the core does, under the core's instance names, so every net that the
# drawn core extracts inside them takes its capacitance here, in place of the
# schematic's wire estimates. Couplings are counted to ground.
OTA_INSTANCES = ("xota1", "xota2", "xota3", "xota_lp", "xota_hp", "xleg_o2_v1", "xleg_o2_bp", "xleg_o2_hp",
                 "xleg_o2_bs", "xleg_o2_ap1", "xleg_o2_ap2")
OTA_LINES     = ("na_1", "pa_2", "pb_2", "na_2", "nb_2", "na_3", "na_lp", "na_hp")
OTA_ESTIMATE  = 3e-15


def ota_deck(core):
    nodes = {node for first, second, _ in core.wiring for node in (first, second)}
    lines = []
    for node in sorted(nodes):
        if node in OTA_LINES:
            extra = core.wiring_capacitance(node) - OTA_ESTIMATE
            if extra > 0:
                lines.append(f"cx_{node} {node} 0 {extra:.6g}")
            continue
        owner = next((name for name in sorted(OTA_INSTANCES, key=len, reverse=True)
                      if node.startswith(name + "_")), None)
        if owner:
            inner = node[len(owner) + 1:]
            lines.append(f"cx_{node} {owner}.{inner} 0 {core.wiring_capacitance(node):.6g}")
    if not any(line.startswith("cx_xota1_") for line in lines):
        raise ModelError("core: no extracted nets inside OTA1")
    text = body("benches/ota.sp")
    at = text.index(".control")
    return text[:at] + "* extracted wiring of the drawn core\n" + "\n".join(lines) + "\n\n" + text[at:]


# ============================================================================
# Design facts from the netlist and the benches
# ============================================================================

def dac_base(netlist_text, source):
    dac = read_subcircuit(netlist_text, "bias_dac", source)
    base = sum(1 for device in dac.devices if device.line.split()[0].lower().startswith("xbase"))
    if base == 0:
        raise ModelError(f"{source}: bias_dac has no base units")
    return base


# ============================================================================
# Copy tables of the replica
# ============================================================================

def copy_tables(folder, base, mid_ramp):
    """Copy currents of each measured code, and the copy's gain against code.

    The gain is the current at mid-ramp with dV straight, interpolated in
    log-log over the DAC's current like gm.
    """
    tables = {}
    for code in CODES:
        entry = {}
        for direction in ("up", "down"):
            try:
                voltage, values = read_wrdata(folder / f"pair_{code}_{direction}.dat", 1, False)
            except MeasError as error:
                raise ModelError(str(error)) from None
            entry[direction] = values[:, 0]
        entry["voltage"] = voltage
        tables[code] = entry
    gain = CodeTable(CODES, [abs(np.interp(mid_ramp, tables[c]["voltage"], tables[c]["up"])) for c in CODES], base)
    return tables, gain


def switch_path(folder):
    """On-resistance of a copy's join and steering switches against level."""
    try:
        voltage, values = read_wrdata(folder / "switch_path.dat", 1, False)
    except MeasError as error:
        raise ModelError(str(error)) from None
    resistance = values[:, 0]
    if np.any(resistance <= 0.0):
        raise ModelError("switch deck: a path resistance is not positive")
    return voltage, resistance


def copy_at(tables, gain, code):
    """Copy currents at a trial code, blended from the two measured codes around it."""
    codes = sorted(tables)
    upper = next((c for c in codes if c >= code), codes[-1])
    lower = max((c for c in codes if c <= code), default=codes[0])
    blend = 0.0 if upper == lower else (code - lower) / (upper - lower)
    result = {}
    for direction in ("up", "down"):
        low = tables[lower][direction] * gain(code) / gain(lower)
        high = tables[upper][direction] * gain(code) / gain(upper)
        result[direction] = (1 - blend) * low + blend * high
    return tables[lower]["voltage"], result["up"], result["down"]


# ============================================================================
# Model
# ============================================================================

def ramp_table(figures, source="ramps deck"):
    """Trial codes and the replica's decision sum at each (V), from the ramps deck."""
    codes = sorted(int(match.group(1)) for match in map(RAMP_FIGURE.fullmatch, figures) if match)
    if len(codes) < 4:
        raise ModelError(f"{source}: fewer than four trial codes")
    values = [(need(figures, f"rise_code{code}_mv", source) + need(figures, f"fall_code{code}_mv", source)) * 1e-3
              for code in codes]
    return np.array(codes, dtype=float), np.array(values)


def ramp_reading(codes, values, code):
    """Cubic through the four deck codes around a trial code."""
    start = int(np.clip(np.searchsorted(codes, code) - 2, 0, len(codes) - 4))
    near, level = codes[start:start + 4], values[start:start + 4]
    total = 0.0
    for j in range(4):
        weight = 1.0
        for k in range(4):
            if k != j:
                weight *= (code - near[k]) / (near[j] - near[k])
        total += level[j] * weight
    return float(total)


class Model:
    def __init__(self, ota, lead, nodes, tables, gain, core_netlist, base, levels, switch, path,
                 ramps, threshold):
        source = "ota deck"
        self.gm1 = code_table(ota, r"gm1_code(\d+)_us", base, source)
        self.gm3 = code_table(ota, r"gm3_code(\d+)_us", base, source)
        self.gm2 = code_table(ota, r"gm2_q2_code(\d+)_us", base, source)
        self.tau1 = code_table(ota, r"tau1_code(\d+)_ns", base, source)
        self.tau2 = code_table(ota, r"tau2_q2_code(\d+)_ns", base, source)
        self.tau3 = code_table(ota, r"tau3_code(\d+)_ns", base, source)

        source = "lead deck"
        self.lead1 = code_table(lead, r"lead1_code(\d+)_ohm", base, source, log=False)
        self.lead2 = code_table(lead, r"lead2_code(\d+)_ohm", base, source, log=False)
        self.branch1 = code_table(lead, r"branch1_code(\d+)_ff", base, source, log=False)
        self.branch2 = code_table(lead, r"branch2_code(\d+)_ff", base, source, log=False)

        source = "node deck"
        self.devices_v1 = self.devices(nodes, "v1", base)
        self.devices_v2 = self.devices(nodes, "v2", base)
        self.pickup_v1 = code_table(nodes, r"pickup_v1_code(\d+)", base, source, log=False)
        self.pickup_v2 = code_table(nodes, r"pickup_v2_code(\d+)", base, source, log=False)
        self.pickup_iin = code_table(nodes, r"pickup_iin_code(\d+)", base, source, log=False)

        # v1 and v2 carry their own wiring besides the branch behind each lead.
        # Their couplings to the lead's nodes are left out here, because the
        # lead deck already counts them in the branch.
        self.wire_v1 = self.wiring_past_lead(core_netlist, "v1")
        self.wire_v2 = self.wiring_past_lead(core_netlist, "v2")
        self.c_rise = self.replica_capacitance(lead, core_netlist, "cr")
        self.c_fall = self.replica_capacitance(lead, core_netlist, "cr2")
        self.c_rise_once = self.replica_capacitance(lead, core_netlist, "cr", opposed=False)
        self.c_fall_once = self.replica_capacitance(lead, core_netlist, "cr2", opposed=False)
        self.node_rise = self.jump_capacitance(lead, core_netlist, "cr")
        self.node_fall = self.jump_capacitance(lead, core_netlist, "cr2")

        source = "switch deck"
        self.reset_rise = need(switch, "reset_rise_ohm", source)
        self.reset_fall = need(switch, "reset_fall_ohm", source)
        self.path = path

        self.ramp_codes, self.ramp_values = ramp_table(ramps)
        self.threshold = threshold

        self.tables, self.gain = tables, gain
        self.vrst, self.vthr = levels["vrst"], levels["vthr"]
        self.linear = {}

    @staticmethod
    def devices(nodes, node, base):
        """Gates and drains on one integrating node, against code (fF)."""
        gates = code_table(nodes, rf"gates_{node}_code(\d+)_ff", base, "node deck", log=False)
        drains = code_table(nodes, rf"drains_{node}_code(\d+)_ff", base, "node deck", log=False)
        return lambda point: gates(point) + drains(point)

    @staticmethod
    def wiring_past_lead(core_netlist, node):
        lead_nodes = set(LEAD_NODES)
        return sum(value for first, second, value in core_netlist.wiring
                   if node in (first, second) and not {first, second} & lead_nodes)

    @staticmethod
    def node_devices(lead, name):
        return need(lead, f"devices_{name}_ff", "lead deck") * 1e-15

    @staticmethod
    def moving_wiring(core_netlist, group, against):
        """Wiring of a group of nodes that move together. Couplings inside the
        group carry no current, and a coupling to a node that moves the other
        way at the same rate carries twice its static current."""
        total = 0.0
        for first, second, value in core_netlist.wiring:
            if (first in group) == (second in group):
                continue
            other = second if first in group else first
            total += value * (2 if other in against else 1)
        return total

    @classmethod
    def replica_capacitance(cls, lead, core_netlist, top, opposed=True):
        """Cr or Cr2 with the copy it carries, averaged over the two halves.

        The other capacitor and its copy fall while this one rises, so the
        couplings between the two sides (mostly cp to cn) count twice. With
        opposed=False every coupling counts once, as a static node sees it.
        """
        if not opposed:
            def node(name):
                return core_netlist.wiring_capacitance(name) + cls.node_devices(lead, name)
            copies = sum(node(name) for name in COPY_NODES) / 2
            return need(lead, f"mim_{top}_ff", "lead deck") * 1e-15 + node(top) + copies
        halves = []
        for copy, other_copy in zip(RAMP_COPIES[top], RAMP_COPIES[OTHER[top]]):
            group = {top, *copy}
            against = {OTHER[top], *other_copy}
            halves.append(cls.moving_wiring(core_netlist, group, against)
                          + sum(cls.node_devices(lead, name) for name in copy))
        return need(lead, f"mim_{top}_ff", "lead deck") * 1e-15 + cls.node_devices(lead, top) + sum(halves) / 2

    @classmethod
    def jump_capacitance(cls, lead, core_netlist, top):
        """Copy nodes that join a capacitor at the swap, as that capacitor sees them.

        Couplings to the capacitor they join carry no charge, and those to the
        other copy, which moves the opposite way, carry twice.
        """
        arriving = RAMP_COPIES[top][1]
        leaving = RAMP_COPIES[top][0]
        total = 0.0
        for first, second, value in core_netlist.wiring:
            if (first in arriving) == (second in arriving):
                continue
            other = second if first in arriving else first
            if other != top:
                total += value * (2 if other in leaving else 1)
        return total + sum(cls.node_devices(lead, name) for name in arriving)

    def core(self, point, devices=True, pickups=True):
        branch1, branch2 = self.branch1(point) * 1e-15, self.branch2(point) * 1e-15

        # The gates of the pairs and the drains of the outputs on each node
        # load it as well, at the bias of the working core.
        c1 = branch1 + self.wire_v1 + (self.devices_v1(point) * 1e-15 if devices else 0.0)
        c2 = branch2 + self.wire_v2 + (self.devices_v2(point) * 1e-15 if devices else 0.0)

        # Each lead is in series with its branch alone, so against the whole
        # node capacitance its time is R Cb (Cb / C).
        tauz1 = self.lead1(point) * branch1 * branch1 / c1
        tauz2 = self.lead2(point) * branch2 * branch2 / c2

        # iin follows vcmi through the follower, so what vcmi picks up from
        # iin returns to it and scales both pickups by 1 / (1 - p_iin).
        follow = 1.0 / (1.0 - self.pickup_iin(point))
        pickup1 = self.pickup_v1(point) * follow if pickups else 0.0
        pickup2 = self.pickup_v2(point) * follow if pickups else 0.0

        return biquad.Core(
            gm1=self.gm1(point) * 1e-6, gm2=self.gm2(point) * 1e-6, gm3=self.gm3(point) * 1e-6,
            c1=c1, c2=c2,
            tau1=self.tau1(point) * 1e-9, tau2=self.tau2(point) * 1e-9, tau3=self.tau3(point) * 1e-9,
            tauz1=tauz1, tauz2=tauz2, pickup1=pickup1, pickup2=pickup2)

    def replica_at(self, code, opposed=True, start=True, path=True, jump=True):
        """The replica at a trial code; the flags drop one term each for its size."""
        voltage, up, down = copy_at(self.tables, self.gain, code)
        # the replica OTAs are twins of OTA1, so OTA1's delay is the copies' lag
        lag = self.tau1(code) * 1e-9
        c_rise, c_fall = (self.c_rise, self.c_fall) if opposed else (self.c_rise_once, self.c_fall_once)
        return replica.Replica(
            voltage, up, down, c_rise, c_fall, HALF_TIME, self.vrst, self.vthr, lag,
            path_voltage=self.path[0] if path else None, path_resistance=self.path[1] if path else None,
            reset_rise=self.reset_rise if start else 0.0, reset_fall=self.reset_fall if start else 0.0,
            overlap=OVERLAP, node_rise=self.node_rise if jump else 0.0, node_fall=self.node_fall if jump else 0.0)

    def replica_terms(self, code):
        """Each term's share of the decision at a code (V)."""
        full = replica.excess(self.replica_at(code))
        return {name: full - replica.excess(self.replica_at(code, **{name: False}))
                for name in ("opposed", "start", "path", "jump")}

    def reading(self, code):
        """The replica's decision sum at a trial code, from the ramps deck (V)."""
        return ramp_reading(self.ramp_codes, self.ramp_values, code)

    def decision_terms(self, code):
        # the sum from the ramps deck, its slopes against each copy's gain
        # error from the model's own ramps
        if code not in self.linear:
            _, slope_plus, slope_minus = replica.linearised(self.replica_at(code))
            self.linear[code] = (self.reading(code), slope_plus, slope_minus)
        return self.linear[code]

    def calibrate(self, offset=0.0, plus=0.0, minus=0.0, raised=True):
        """Code in use after the search and the raise, or the code found without the raise."""
        def reads_high(code):
            nominal, slope_plus, slope_minus = self.decision_terms(code)
            return nominal + slope_plus * plus + slope_minus * minus > self.threshold + offset
        return (search.search if raised else search.found)(reads_high)


def sigma(values, source):
    values = np.asarray(values, dtype=float)
    if len(values) < 4:
        raise ModelError(f"{source}: fewer than four samples")
    return float(np.std(values, ddof=1))


def draws(model, spread):
    matched = [value for name, value in spread.items() if name.startswith("matched_swing")]
    fast = [value for name, value in spread.items() if name.startswith("fast_swing")]
    offsets = [value for name, value in spread.items() if name.startswith("comparator_offset")]
    sigma_matched = sigma(matched, "spread deck") / abs(np.mean(matched))
    sigma_fast = sigma(fast, "spread deck") / abs(np.mean(fast))
    sigma_offset = sigma(offsets, "spread deck") * 1e-3

    generator = np.random.default_rng(SEED)
    results = []
    for _ in range(DRAWS):
        d1, d3, dp, dm = generator.normal(0.0, sigma_matched, 4)
        d2 = generator.normal(0.0, sigma_fast)
        offset = generator.normal(0.0, sigma_offset)
        code = model.calibrate(offset, dp, dm)
        point = search.running_point(code)
        nominal = model.core(point)
        drawn = biquad.Core(**{**nominal.__dict__, "gm1": nominal.gm1 * (1 + d1),
                               "gm2": nominal.gm2 * (1 + d2), "gm3": nominal.gm3 * (1 + d3)})
        results.append((code, biquad.f0(drawn), biquad.q(drawn)))
    return np.array(results), sigma_matched, sigma_fast, sigma_offset


# ============================================================================
# Bench
# ============================================================================

def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        value = os.environ.get(name)
        if not value:
            raise ModelError(f"{name} is not set")
        values[name] = value
    return values


def main():
    env = environment()
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()
    core_netlist = read_subcircuit(netlist_text, "core", env["SIGNOFF_NETLIST"])
    base = dac_base(netlist_text, env["SIGNOFF_NETLIST"])
    levels = conditions()
    runner = Runner(Path(env["SIGNOFF_DIR"]) / "model", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])

    # block decks
    ota, _ = runner.run("ota", ota_deck(core_netlist))
    pair, pair_folder = runner.run("pair", body("benches/model/pair.sp"))
    need(pair, "pair_done", "pair deck")
    tables, gain = copy_tables(pair_folder, base, levels["vmid"])
    switch, switch_folder = runner.run("switch", body("benches/model/switch.sp"))
    need(switch, "switch_done", "switch deck")
    path = switch_path(switch_folder)
    ramps, _ = runner.run("ramps", body("benches/model/ramps.sp"))
    need(ramps, "ramps_done", "ramps deck")
    sampled, _ = runner.run("sampled", body("benches/model/sampled.sp"))
    threshold = need(sampled, "threshold_mv", "sampled deck") * 1e-3
    lead, _ = runner.run("lead", lead_deck(core_netlist))
    nodes, _ = runner.run("nodes", node_deck(core_netlist))
    spread, _ = runner.run("spread_gm", body("benches/model/spread_gm.sp"), mismatch=True)
    offsets, _ = runner.run("spread_comparator", body("benches/model/spread_comparator.sp"), mismatch=True)
    spread.update(offsets)

    # calibration and filter
    model = Model(ota, lead, nodes, tables, gain, core_netlist, base, levels, switch, path,
                  ramps, threshold)
    found = model.calibrate(raised=False)
    code = search.raised(found)
    point = search.running_point(code)
    core = model.core(point)
    f0 = biquad.f0(core)
    q_bp = biquad.q(core)
    f0_exact, q_exact = biquad.exact_pole(core)
    uncalibrated = biquad.f0(model.core(32))

    # size of each term at the model's code
    without_devices = biquad.f0(model.core(point, devices=False))
    without_pickups = biquad.f0(model.core(point, pickups=False))
    results, sigma_matched, sigma_fast, sigma_offset = draws(model, spread)
    error = results[:, 1] / F_TARGET - 1
    spread_3sigma = 3 * np.std(results[:, 1], ddof=1) / np.mean(results[:, 1]) * 100
    within = np.mean(np.abs(error) <= WINDOW) * 100

    # noise at the model's code, from .noise
    noise_text = body("benches/model/noise.sp").replace("@CODE@", str(code))
    noise, _ = runner.run("noise", noise_text)
    input_na = need(noise, "input_noise_na", "noise deck")
    dr_db = 20 * math.log10(SIGNAL_RMS / (input_na * 1e-9))

    print(f"from the model (block decks at {env['SIGNOFF_CORNER']}, extracted core's capacitances):")
    print(f"code = {code}")
    print(f"f0_mhz = {f0 / 1e6:.6g}")
    print(f"q_bp = {q_bp:.6g}")
    print(f"f0_uncal_mhz = {uncalibrated / 1e6:.6g}")
    print(f"f0_exact_mhz = {f0_exact / 1e6:.6g}")
    print(f"q_exact = {q_exact:.6g}")
    print(f"f0_first_order_pct = {(biquad.first_order_f0_factor(core) - 1) * 100:.6g}")
    print(f"f0_second_order_pct = {(biquad.second_order_f0_factor(core) - 1) * 100:.6g}")
    print(f"f0_devices_pct = {(f0 / without_devices - 1) * 100:.6g}")
    print(f"f0_pickup_pct = {(f0 / without_pickups - 1) * 100:.6g}")
    print(f"c1_devices_ff = {model.devices_v1(point):.6g}")
    print(f"c2_devices_ff = {model.devices_v2(point):.6g}")
    print(f"pickup_v1 = {core.pickup1:.6g}")
    print(f"pickup_v2 = {core.pickup2:.6g}")
    terms = model.replica_terms(found)
    print(f"code_found = {found}")
    print(f"decision_mv = {model.reading(found) * 1e3:.6g}")
    print(f"decision_ramps_mv = {replica.excess(model.replica_at(found)) * 1e3:.6g}")
    print(f"comparator_threshold_mv = {model.threshold * 1e3:.6g}")
    print(f"c_rise_ff = {model.c_rise * 1e15:.6g}")
    print(f"c_rise_opposed_ff = {(model.c_rise - model.c_rise_once) * 1e15:.6g}")
    print(f"c_fall_opposed_ff = {(model.c_fall - model.c_fall_once) * 1e15:.6g}")
    print(f"decision_opposed_mv = {terms['opposed'] * 1e3:.6g}")
    print(f"reset_rise_ohm = {model.reset_rise:.6g}")
    print(f"reset_fall_ohm = {model.reset_fall:.6g}")
    print(f"decision_start_mv = {terms['start'] * 1e3:.6g}")
    print(f"decision_path_mv = {terms['path'] * 1e3:.6g}")
    print(f"jump_rise_ff = {model.node_rise * 1e15:.6g}")
    print(f"jump_fall_ff = {model.node_fall * 1e15:.6g}")
    print(f"decision_jump_mv = {terms['jump'] * 1e3:.6g}")
    print(f"f0_spread_3sigma_pct = {spread_3sigma:.6g}")
    print(f"f0_within_4pct_pct = {within:.6g}")
    print(f"f0_draw_min_mhz = {results[:, 1].min() / 1e6:.6g}")
    print(f"f0_draw_max_mhz = {results[:, 1].max() / 1e6:.6g}")
    print(f"q_draw_max = {results[:, 2].max():.6g}")
    print(f"gm_sigma_pct = {sigma_matched * 100:.6g}")
    print(f"fast_gm_sigma_pct = {sigma_fast * 100:.6g}")
    print(f"comparator_sigma_mv = {sigma_offset * 1e3:.6g}")
    print(f"input_noise_na = {input_na:.6g}")
    print(f"dr_db = {dr_db:.6g}")

    # The transistors, once at this corner. A loop whose response gives no
    # fitted pair leaves the comparison without a figure, which fails its row,
    # while the model's own figures above still stand.
    loop, loop_folder = runner.run("loop", body("benches/loop.sp"))
    try:
        measured = measure_file(loop_folder / "ac_cal.dat")
    except MeasError as error:
        print(f"model: loop: {error}; no comparison at this corner", file=sys.stderr)
        return
    loop_f0 = measured["f0_mhz"]
    loop_code = need(loop, "code", "loop deck")

    print("from the transistors (loop deck, extracted core):")
    print(f"loop_code = {loop_code:.0f}")
    print(f"loop_f0_mhz = {loop_f0:.6g}")
    print("model against the transistors:")
    error_pct = (f0 / 1e6 / loop_f0 - 1) * 100
    print(f"f0_error_signed_pct = {error_pct:.6g}")
    print(f"f0_error_pct = {abs(error_pct):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, MeasError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
