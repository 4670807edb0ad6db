# ----------------------------------------------------------------------------
# netlist.py    node capacitances and parts of the extracted core
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass, field

from layout.netlist import NetlistError, logical_lines
from model.tables import ModelError

MIM = "sky130_fd_pr__cap_mim_m3_1"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}
VALUE = re.compile(r"^([0-9.]+(?:[eE][+-]?\d+)?)([fpnu]?)$")


@dataclass
class Device:
    line: str
    nodes: list
    model: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    wiring: list = field(default_factory=list)

    def wiring_capacitance(self, node):
        """Every extracted capacitance that touches node, couplings counted in full."""
        return sum(value for first, second, value in self.wiring if node in (first, second))

    def mims(self, node):
        """Every MIM device whose top plate is node."""
        return [device for device in self.devices if device.model == MIM and device.nodes[0] == node]

    def mim_units(self, node):
        """(w, l) of every MIM device whose top plate is node."""
        units = []
        for device in self.mims(node):
            sizes = dict(re.findall(r"(\w+)=([0-9.]+)", device.line))
            units.append((float(sizes["w"]), float(sizes["l"])))
        return units

    def touching(self, nodes):
        return [device for device in self.devices if set(device.nodes) & set(nodes)]


def parse_value(text, source):
    match = VALUE.match(text)
    if not match:
        raise ModelError(f"{source}: capacitance '{text}' is not a number")
    return float(match.group(1)) * UNITS[match.group(2)]


def read_subcircuit(text, name, source):
    """The named .subckt of a netlist, continuation lines joined."""
    try:
        lines = logical_lines(text)
    except NetlistError as error:
        raise ModelError(f"{source}: {error}") from None

    found = None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == name:
            found = Subcircuit(name, fields[2:])
            continue
        if found is None:
            continue
        if keyword == ".ends":
            return found
        if keyword[0] == "c":
            if len(fields) < 4:
                raise ModelError(f"{source}: capacitor line '{line}' is cut short")
            found.wiring.append((fields[1], fields[2], parse_value(fields[3], source)))
        elif keyword[0] == "x":
            models = [index for index, token in enumerate(fields) if token.startswith("sky130_")]
            if models:
                at = models[0]
                found.devices.append(Device(line, fields[1:at], fields[at]))
            else:
                # a cell instance: every field up to the first parameter
                at = next((index for index, token in enumerate(fields) if "=" in token), len(fields))
                found.devices.append(Device(line, fields[1:at - 1], fields[at - 1]))
    if found is None:
        raise ModelError(f"{source}: no subcircuit {name}")
    raise ModelError(f"{source}: subcircuit {name} has no .ends")


def rename(device, keep, ground, mapping=None, suffix=""):
    """A device line with its nets in mapping renamed, those in keep kept, and
    every other net tied to ground."""
    mapping = mapping or {}
    fields = device.line.split()
    count = len(device.nodes)
    nodes = [mapping.get(net, net if net in keep else ground) for net in fields[1:1 + count]]
    return " ".join([fields[0] + suffix] + nodes + fields[1 + count:])


def wiring_lines(subcircuit, nodes, keep, ground, prefix):
    lines = []
    for index, (first, second, value) in enumerate(subcircuit.wiring):
        if first in nodes or second in nodes:
            a = first if first in keep else ground
            b = second if second in keep else ground
            if a != b:
                lines.append(f"{prefix}{index} {a} {b} {value:.6g}")
    return lines

