# ----------------------------------------------------------------------------
# netlist.py    SPICE subcircuit reader and flattener for layout
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"

MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8":     ("n", False),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", True),
    "sky130_fd_pr__pfet_01v8":     ("p", False),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", True),
}
RESISTOR_MODELS = {"sky130_fd_pr__res_high_po"}
MIM_MODELS      = {"sky130_fd_pr__cap_mim_m3_1"}
WIRE_LOAD       = "cw_"

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    master: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    dropped: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    model: str
    nodes: list
    params: dict

    @property
    def kind(self):
        if self.model in MOS_MODELS:
            return "mos"
        if self.model in RESISTOR_MODELS:
            return "res"
        if self.model in MIM_MODELS:
            return "mim"
        raise NetlistError(f"{self.name}: no layout for model {self.model}")


# ============================================================================
# Reading
# ============================================================================

def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subckts(paths):
    subckts = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise NetlistError(f"{path}: .subckt {words[1]} inside {current.name}")
                current = Subckt(words[1], [w for w in words[2:] if "=" not in w])
            elif head == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends with no .subckt")
                if current.name in subckts:
                    raise NetlistError(f"{path}: {current.name} defined twice")
                subckts[current.name] = current
                current = None
            elif current is None or head.startswith("."):
                continue
            elif head[0] == "x":
                nodes = [w for w in words[1:] if "=" not in w]
                params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
                current.instances.append(Instance(words[0], nodes[:-1], nodes[-1], params))
            else:
                current.dropped.append(words[0])
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return subckts


# ============================================================================
# Flattening
# ============================================================================

def flatten(subckts, top):
    """Devices of top with flat net names; ports keep their own names.

    Estimated wire loads (capacitors named cw_*) are left out.
    """
    if top not in subckts:
        raise NetlistError(f"no .subckt {top}")
    devices = []

    def walk(name, prefix, mapping, depth):
        if depth > 20:
            raise NetlistError(f"{name}: hierarchy deeper than 20")
        cell = subckts[name]
        for element in cell.dropped:
            if not element.lower().startswith(WIRE_LOAD):
                raise NetlistError(f"{prefix}{element}: no layout for this element")
        for inst in cell.instances:
            nets = [mapping.get(node, prefix + node) for node in inst.nodes]
            path = prefix + inst.name
            if inst.master.startswith(KIT_PREFIX):
                if "m" in inst.params or "mult" in inst.params:
                    raise NetlistError(f"{path}: multiplier on a kit device")
                devices.append(Device(path, inst.master, nets,
                                      {k: number(v) for k, v in inst.params.items()}))
                continue
            if inst.master not in subckts:
                raise NetlistError(f"{path}: no .subckt {inst.master}")
            child = subckts[inst.master]
            if len(child.ports) != len(nets):
                raise NetlistError(f"{path}: {len(nets)} nodes for {len(child.ports)} ports of {child.name}")
            walk(inst.master, path + "/", dict(zip(child.ports, nets)), depth + 1)

    walk(top, "", {port: port for port in subckts[top].ports}, 0)
    return devices


def read_cells(root):
    """Every .subckt of the project's cells/ folder."""
    return read_subckts(sorted((Path(root) / "cells").glob("*.spice")))


def write_schematic(path, subckts, top, source):
    """A SPICE file of top and the cells below it, without wire loads."""
    order, seen = [], set()

    def visit(name):
        if name in seen or name.startswith(KIT_PREFIX):
            return
        seen.add(name)
        for inst in subckts[name].instances:
            visit(inst.master)
        order.append(name)

    visit(top)
    rule = "* " + "-" * 76
    lines = [rule, f"* {Path(path).name}    {top} for LVS, from {source}", rule,
             "* Generated by layout/core.py, without the estimated wire loads.", ""]
    for name in order:
        cell = subckts[name]
        lines.append(f".subckt {name} " + " ".join(cell.ports))
        for inst in cell.instances:
            params = " ".join(f"{k}={v}" for k, v in inst.params.items())
            lines.append(f"{inst.name} " + " ".join(inst.nodes) + f" {inst.master} {params}".rstrip())
        lines += [f".ends {name}", ""]
    Path(path).write_text("\n".join(lines))
