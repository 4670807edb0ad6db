# ----------------------------------------------------------------------------
# floorplan.py    bay placement and channel routing of a flat netlist
# ----------------------------------------------------------------------------
import itertools
from collections import defaultdict
from dataclasses import dataclass, field

import gdstk

import devices as dv
from netlist import MOS_MODELS, NetlistError

SUPPLIES = ("vdd", "vss")

# ============================================================================
# Placement items
# ============================================================================


@dataclass
class Placed:
    part: dv.Part
    nets: dict
    name: str
    x: int = 0
    unrouted: tuple = ()


@dataclass
class Item:
    kind: str         # pair, array, single, res or mim
    polarity: str     # n, p, res or mim
    level: int        # 0 on the row's supply, 1 above it, 2 for switches
    members: list
    gate_strip: bool = False

    @property
    def width(self):
        return sum(member.part.width for member in self.members)


class Parts:
    """One gdstk cell for each distinct drawn device."""

    def __init__(self, prefix):
        self.prefix = prefix
        self.cache = {}

    def get(self, key, build):
        if key not in self.cache:
            name = f"{self.prefix}_{len(self.cache)}"
            self.cache[key] = build(name)
        return self.cache[key]

    def mos(self, model, width, length, strap=False, dummy=False):
        polarity, lvt = MOS_MODELS[model]
        key = ("mos", model, width, length, strap, dummy)
        return self.get(key, lambda name: dv.mos(name, polarity, lvt, width, length, strap=strap, dummy=dummy))

    def dummy(self, model, width, length):
        """A one-finger strapped dummy with the finger of a W by L device."""
        finger = width // dv.fingers(width)
        return self.mos(model, finger, length, dummy=True)

    def resistor(self, width, length):
        return self.get(("res", width, length), lambda name: dv.resistor(name, width, length))

    def mim(self, width, length, count):
        return self.get(("mim", width, length, count), lambda name: dv.mim(name, width, length, count))


def mos_size(device):
    return dv.um(device.params["w"]), dv.um(device.params["l"])


def check_fingers(device, drawn):
    """The schematic must state the finger count that is drawn.

    The kit's models are binned by finger width, so a device simulated as
    one wide finger is not the device drawn.
    """
    stated = int(float(device.params.get("nf", 1)))
    if stated != drawn:
        raise NetlistError(f"{device.name}: nf={stated} in the schematic, {drawn} fingers drawn")


def row_supply(polarity):
    return "vss" if polarity == "n" else "vdd"


def mos_nets(device):
    drain, gate, source, body = device.nodes
    polarity = MOS_MODELS[device.model][0]
    if body != row_supply(polarity):
        raise NetlistError(f"{device.name}: body on {body}; every {polarity}fet body must be {row_supply(polarity)}")
    return {"d": drain, "g": gate, "s": source}


def mos_part(parts, device, width=None):
    """The device's part, with its source strapped when it sits on the supply."""
    full, length = mos_size(device)
    polarity = MOS_MODELS[device.model][0]
    strap = device.nodes[2] == row_supply(polarity)
    return parts.mos(device.model, width or full, length, strap=strap)


def placed(parts, device, width=None, suffix=""):
    part = mos_part(parts, device, width)
    nets = {key: net for key, net in mos_nets(device).items() if key in part.pins}
    return Placed(part, nets, device.name + suffix)


# ============================================================================
# Matched groups
# ============================================================================

class Union:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def gate_clusters(mos_devices):
    """Gate lines joined through a switch channel count as one mirror line."""
    clusters = Union()
    for device in mos_devices:
        drain, _, source, _ = device.nodes
        if drain not in SUPPLIES and source not in SUPPLIES:
            clusters.join(drain, source)
    return clusters


def interleave(members):
    """Round robin over drains, so every output is spread along the array."""
    by_drain = defaultdict(list)
    for device in members:
        by_drain[device.nodes[0]].append(device)
    queues = [by_drain[key] for key in sorted(by_drain, key=lambda k: -len(by_drain[k]))]
    order = []
    while any(queues):
        for queue in queues:
            if queue:
                order.append(queue.pop(0))
    return order


def source_root(device, resistors_on):
    source = device.nodes[2]
    attached = resistors_on.get(source, [])
    if len(attached) == 1:
        resistor = attached[0]
        return resistor.nodes[1] if resistor.nodes[0] == source else resistor.nodes[0]
    return source


def mos_items(devices, parts, max_width=None):
    """Placement items in netlist order: pairs, mirror arrays and singles.

    A pair (same size, own gates and drains off the supplies, one common
    source or one common node behind a degeneration resistor each) is split
    in halves and drawn ABBA.
    Devices longer than the minimum that share a model, a length, a supply
    source and a gate line form a mirror array, interleaved by drain, with a
    one-finger dummy at each end. An array wider than max_width is cut into
    pieces of whole members, every other piece reversed, each with its own
    dummies.
    """
    mos_devices = [d for d in devices if d.kind == "mos"]
    resistors_on = defaultdict(list)
    for device in devices:
        if device.kind == "res":
            for node in device.nodes[:2]:
                resistors_on[node].append(device)
    clusters = gate_clusters(mos_devices)

    def parent(device):
        return device.name.rsplit("/", 1)[0] if "/" in device.name else ""

    # input pairs
    paired = {}
    by_root = defaultdict(list)
    for device in mos_devices:
        root = source_root(device, resistors_on)
        if root in SUPPLIES or device.nodes[2] in SUPPLIES or device.nodes[0] in SUPPLIES:
            continue
        key = (parent(device), device.model, mos_size(device), root)
        by_root[key].append(device)
    for key, members in by_root.items():
        if len(members) == 2 and members[0].nodes[1] != members[1].nodes[1] and \
                members[0].nodes[0] != members[1].nodes[0]:
            paired[members[0].name] = members

    # mirror arrays
    groups = defaultdict(list)
    for device in mos_devices:
        width, length = mos_size(device)
        source = device.nodes[2]
        if source in SUPPLIES and length > 150 and device.name not in paired:
            key = (device.model, length, source, clusters.find(device.nodes[1]))
            groups[key].append(device)
    grouped = {}
    for key, members in groups.items():
        if len(members) >= 2:
            for device in members:
                grouped[device.name] = key

    items, done = [], set()
    for device in mos_devices:
        if device.name in done:
            continue
        polarity = MOS_MODELS[device.model][0]
        if device.name in paired:
            first, second = paired[device.name]
            width, length = mos_size(first)
            half = dv.snap(width / 2)
            if half * 2 != width:
                raise NetlistError(f"{first.name}: W = {width} nm does not halve on the grid")
            for member in (first, second):
                check_fingers(member, 2 * dv.fingers(half))
            dummy = parts.dummy(first.model, half, length)
            members = [Placed(dummy, {}, f"{first.name}_dummy0"), placed(parts, first, half, "_a"),
                       placed(parts, second, half, "_a"), placed(parts, second, half, "_b"),
                       placed(parts, first, half, "_b"), Placed(dummy, {}, f"{first.name}_dummy1")]
            items.append(Item("pair", polarity, 1, members))
            done.update({first.name, second.name})
        elif device.name in grouped:
            order = interleave(groups[grouped[device.name]])
            pieces = [order]
            if max_width:
                total = sum(mos_part(parts, member).width for member in order)
                count = min(len(order), max(1, -(-total // max_width)))
                size = -(-len(order) // count)
                pieces = [order[start:start + size] for start in range(0, len(order), size)]
                pieces = [piece if index % 2 == 0 else piece[::-1] for index, piece in enumerate(pieces)]
            for piece in pieces:
                width, length = mos_size(piece[0])
                head = parts.dummy(piece[0].model, width, length)
                width, length = mos_size(piece[-1])
                tail = parts.dummy(piece[-1].model, width, length)
                members = [Placed(head, {}, piece[0].name + "_dummy0")]
                members += [placed(parts, member) for member in piece]
                members.append(Placed(tail, {}, piece[-1].name + "_dummy1"))
                items.append(Item("array", polarity, 0, members, strip_gates(members[1:-1])))
            for member in order:
                check_fingers(member, dv.fingers(mos_size(member)[0]))
            done.update(member.name for member in order)
        else:
            check_fingers(device, dv.fingers(mos_size(device)[0]))
            level = 0 if device.nodes[2] == row_supply(polarity) else 1
            if mos_size(device)[1] <= SWITCH_LENGTH:
                level = 2
            items.append(Item("single", polarity, level, [placed(parts, device)]))
            done.add(device.name)
    return items


def strip_gates(members):
    """Join the gates of an array on one li strip, if they share one net.

    The strip runs at each member's gate li height and steps in the margin
    between members; only the middle member keeps its gate pin.
    """
    gates = {member.nets.get("g") for member in members}
    if len(members) < 2 or len(gates) != 1 or None in gates:
        return False
    keep = len(members) // 2
    for index, member in enumerate(members):
        if index != keep:
            member.unrouted = ("g",)
    return True


def resistor_items(devices, parts):
    items = []
    for device in devices:
        if device.kind != "res":
            continue
        if device.nodes[2] != "vss":
            raise NetlistError(f"{device.name}: resistor body on {device.nodes[2]}, not the substrate vss")
        part = parts.resistor(dv.um(device.params["w"]), dv.um(device.params["l"]))
        items.append(Item("res", "res", 0, [Placed(part, {"a": device.nodes[0], "b": device.nodes[1]}, device.name)]))
    return items


def mim_items(devices, parts, column_units, pairs=()):
    """MIM units in columns of one top net.

    Each pair is a (core net, replica net) couple. The core nets' columns
    stand side by side, net after net, and the replica half is the mirror
    image of the core half, so every replica column stands where its core
    twin stands in the mirror. Other nets come first, the largest last.
    """
    groups = defaultdict(list)
    for unit in devices:
        if unit.kind == "mim":
            if unit.nodes[1] != "vss":
                raise NetlistError(f"{unit.name}: MIM bottom plate on {unit.nodes[1]}, not vss")
            groups[(unit.nodes[0], dv.um(unit.params["w"]), dv.um(unit.params["l"]))].append(unit)
    columns = {}
    for key, units in groups.items():
        columns[key] = [units[start:start + column_units] for start in range(0, len(units), column_units)]
    key_of = {key[0]: key for key in columns}

    core = [key_of[a] for a, b in pairs if a in key_of and b in key_of]
    replica = [key_of[b] for a, b in pairs if a in key_of and b in key_of]
    for a, b in pairs:
        if a in key_of and b in key_of and [len(u) for u in columns[key_of[a]]] != [len(u) for u in columns[key_of[b]]]:
            raise NetlistError(f"MIM nets {a} and {b} differ in units")
    others = sorted((key for key in columns if key not in core and key not in replica),
                    key=lambda k: (k[1] * k[2], k))
    core_half = [(key, column) for key in core for column in columns[key]]
    twin = dict(zip(core, replica))
    used = defaultdict(int)
    replica_half = []
    for key, _ in core_half:
        mate = twin[key]
        replica_half.append((mate, columns[mate][used[mate]]))
        used[mate] += 1
    order = [(key, column) for key in others[:1] for column in columns[key]]
    order += core_half + replica_half[::-1]
    order += [(key, column) for key in others[1:] for column in columns[key]]
    items = []
    for (top, width, length), units in order:
        part = parts.mim(width, length, len(units))
        name = "+".join(unit.name for unit in units)
        items.append(Item("mim", "mim", 0, [Placed(part, {"top": top}, name)]))
    return items


def mirror_lines(devices, ports):
    """Gate nets of supply-source devices that a device drains, not ports."""
    gates, drains = set(), set()
    for device in devices:
        if device.kind != "mos":
            continue
        drain, gate, source, _ = device.nodes
        drains.add(drain)
        if source == row_supply(MOS_MODELS[device.model][0]):
            gates.add(gate)
    return {net for net in gates & drains if net not in ports and net not in SUPPLIES}


def gate_only(devices, ports):
    """Ports that reach nothing but MOS gates."""
    other = set()
    gates = set()
    for device in devices:
        if device.kind == "mos":
            drain, gate, source, _ = device.nodes
            gates.add(gate)
            other.update((drain, source))
        else:
            other.update(device.nodes[:2])
    return {net for net in ports if net in gates and net not in other}


# ============================================================================
# Bays
# ============================================================================

ANCHOR_DEVICES = 10


@dataclass
class Group:
    name: str
    devices: list
    master: str = ""
    ports: dict = field(default_factory=dict)


def instance_of(device):
    return device.name.split("/")[0]


def groups_of(devices, subckts, top, nodes=()):
    """Devices by bay.

    Every instance of ten MOS devices or more anchors a bay. A smaller
    instance whose gates hang on a net that only one anchor uses (an output
    leg on its mirror lines) joins that anchor, and so does a capacitor or
    resistor on a net of that anchor alone. Small instances on one of the
    integrating nodes, with those that share their own nets, form the
    bridge bay. Passive devices at the top level, and small instances that
    reach them through nets no anchor uses, form the passive bay. The rest
    of the small instances form one bay, named small.
    """
    by_instance = defaultdict(list)
    for device in devices:
        by_instance[instance_of(device)].append(device)
    ports = set(subckts[top].ports)
    anchors = [name for name, members in by_instance.items()
               if sum(d.kind == "mos" for d in members) >= ANCHOR_DEVICES]
    anchor_users = defaultdict(set)
    for name in anchors:
        for device in by_instance[name]:
            for net in device.nodes:
                anchor_users[net].add(name)

    groups = {name: list(by_instance[name]) for name in anchors}
    passives = [d for name, members in by_instance.items() for d in members
                if "/" not in d.name and d.kind != "mos"]
    small = [name for name in by_instance if name not in anchors and
             not all("/" not in d.name and d.kind != "mos" for d in by_instance[name])]

    loose = []
    for name in small:
        members = by_instance[name]
        owners = {owner for d in members if d.kind == "mos" for owner in anchor_users[d.nodes[1]]
                  if len(anchor_users[d.nodes[1]]) == 1 and d.nodes[1] not in ports and d.nodes[1] not in SUPPLIES}
        if len(owners) == 1:
            groups[owners.pop()] += members
        else:
            loose.append(name)

    # a capacitor or resistor on a net of one anchor alone belongs to it
    users = defaultdict(set)
    for key, members in groups.items():
        for device in members:
            for net in device.nodes:
                users[net].add(key)
    for name in loose:
        for device in by_instance[name]:
            for net in device.nodes:
                users[net].add(name)
    for device in list(passives):
        owners = {owner for net in device.nodes if net not in SUPPLIES for owner in users[net]}
        if len(owners) == 1 and owners <= set(anchors):
            groups[owners.pop()].append(device)
            passives.remove(device)
    def private(net):
        return net not in ports and net not in SUPPLIES and not anchor_users[net]

    bridge = [name for name in loose if any(net in nodes for d in by_instance[name] for net in d.nodes)]
    bridge_nets = {net for name in bridge for d in by_instance[name] for net in d.nodes if private(net)}
    for name in loose:
        nets = {net for d in by_instance[name] for net in d.nodes}
        if name not in bridge and any(net in bridge_nets and private(net) for net in nets):
            bridge.append(name)
    loose = [name for name in loose if name not in bridge]

    passive_nets = {net for d in passives for net in d.nodes[:1]}
    for _ in range(len(loose) + 1):
        joined = False
        for name in list(loose):
            nets = {net for d in by_instance[name] for net in d.nodes}
            if any(net in passive_nets and net not in ports and net not in SUPPLIES and not anchor_users[net]
                   for net in nets):
                passives += by_instance[name]
                passive_nets |= {net for net in nets if net not in ports and net not in SUPPLIES
                                 and not anchor_users[net]}
                loose.remove(name)
                joined = True
        if not joined:
            break

    result = {}
    for name in anchors:
        result[name] = Group(name, groups[name])
    if bridge:
        result["bridge"] = Group("bridge", [d for name in bridge for d in by_instance[name]])
    if loose:
        result["small"] = Group("small", [d for name in loose for d in by_instance[name]])
    if passives:
        result["passives"] = Group("passives", passives)

    # port map of lone instances, for bays drawn once per master
    instances = {inst.name: inst for inst in subckts[top].instances}
    for group in result.values():
        names = {instance_of(d) for d in group.devices}
        if len(names) == 1 and group.name in instances:
            inst = instances[group.name]
            child = subckts.get(inst.master)
            if child is not None and len(set(inst.nodes)) == len(inst.nodes) and \
                    all(net not in SUPPLIES or port == net for port, net in zip(child.ports, inst.nodes)):
                group.master = inst.master
                group.ports = dict(zip(child.ports, inst.nodes))
    return result


def template_devices(group):
    """The group's devices with nets named by the master's ports."""
    port_of = {net: port for port, net in group.ports.items()}
    renamed = []
    prefix = group.name + "/"
    for device in group.devices:
        nodes = [port_of.get(net, net[len(prefix):] if net.startswith(prefix) else net) for net in device.nodes]
        renamed.append(type(device)(device.name[len(prefix):], device.model, nodes, device.params))
    return renamed


# ============================================================================
# Rows
# ============================================================================

ROW_START     = 2000    # left margin of a bay, where the supply spines run
RIGHT_MARGIN  = 1000
SPINE_VDD     = 500
SPINE_VSS     = 1500
SPINE_WIDTH   = 600
TAP_START     = 200
MIM_START     = SPINE_VSS + SPINE_WIDTH // 2 + dv.MIM_CLEAR - dv.MIM_SIDE
EXIT_GRID     = 1400


@dataclass
class Row:
    kind: str
    items: list = field(default_factory=list)
    y: int = 0

    @property
    def placed(self):
        return [member for item in self.items for member in item.members]

    @property
    def width(self):
        return sum(item.width for item in self.items)


def row_extent(row):
    top = max(member.part.top for member in row.placed)
    bottom = min(member.part.bottom for member in row.placed)
    if row.kind in ("n", "p", "res"):
        bottom = min(bottom, dv.TAP_BOTTOM - dv.NWELL_DIFF)
    return top, bottom


def fill_rows(kind, items, width):
    rows, row = [], Row(kind)
    for item in items:
        if row.items and row.width + item.width > width:
            rows.append(row)
            row = Row(kind)
        row.items.append(item)
    if row.items:
        rows.append(row)
    return rows


CLASS_ORDER = [("mim", 0), ("p", 2), ("n", 2), ("p", 0), ("p", 1), ("n", 1), ("n", 0)]
SWITCH_LENGTH = 150     # minimum-length singles are switches and fill rows of their own


def form_rows(items, width, mim_last=False):
    """Rows by class: MIM, switches, supply PMOS, other PMOS, other NMOS,
    supply NMOS.

    A few MIM units beside MOS devices go last instead, so that the array
    bay alone keeps its capacitors at the far edge. Resistor rows go in as
    order_rows decides.
    """
    by_class = defaultdict(list)
    for item in items:
        by_class[(item.polarity, item.level if item.polarity in "np" else 0)].append(item)
    rows = []
    order = CLASS_ORDER[1:] + CLASS_ORDER[:1] if mim_last else CLASS_ORDER
    for key in order:
        rows += fill_rows(key[0], by_class.get(key, []), width)
    rows += fill_rows("res", by_class.get(("res", 0), []), width)
    return rows


ORDER_PASSES = 20


def order_rows(rows, weight, leaving=(), fixed_mim=True):
    """Row order that shortens the weighted height of every net.

    A net that leaves the bay also reaches the bottom edge. MIM rows keep
    their place if fixed_mim; every other row may go anywhere, since each
    has its own well and tap and the channels keep wells apart.
    """
    heights = [row_extent(row)[0] - row_extent(row)[1] + 3000 for row in rows]
    nets = []
    for row in rows:
        found = set()
        for member in row.placed:
            found.update(member.nets.values())
        nets.append({net for net in found if weight(net) > 0})

    fixed = [index for index, row in enumerate(rows) if row.kind == "mim"] if fixed_mim else []

    def legal(order):
        return all(order[index] == index for index in fixed)

    def cost(order):
        position, centre = 0, {}
        for index in order:
            centre[index] = position + heights[index] / 2
            position += heights[index]
        spans = {}
        for index in order:
            for net in nets[index]:
                low, high = spans.get(net, (centre[index], centre[index]))
                spans[net] = (min(low, centre[index]), max(high, centre[index]))
        for net in spans:
            if net in leaving:
                spans[net] = (spans[net][0], position)
        return sum(weight(net) * (high - low) for net, (low, high) in spans.items())

    order = list(range(len(rows)))
    best = cost(order)
    for _ in range(ORDER_PASSES):
        improved = False
        for source in range(len(order)):
            for target in range(len(order)):
                if source == target:
                    continue
                moved = list(order)
                moved.insert(target, moved.pop(source))
                swapped = list(order)
                swapped[source], swapped[target] = swapped[target], swapped[source]
                for trial in (moved, swapped):
                    if legal(trial):
                        value = cost(trial)
                        if value < best - 1e-6:
                            best, order, improved = value, trial, True
        if not improved:
            break
    return [rows[index] for index in order]


# ============================================================================
# Placement along rows
# ============================================================================

SWEEPS = 8


def routed_pins(member):
    """(key, pin) of the member's pins that are routed."""
    return [(key, member.part.pins[key]) for key in member.nets if key not in member.unrouted]


def pack(row, order, desired):
    """Left edges nearest to the desired ones, in order, without overlap."""
    blocks = []
    for item in order:
        block = {"items": [item], "width": item.width, "sum": desired[id(item)], "count": 1}
        block["left"] = block["sum"] / block["count"]
        while blocks and blocks[-1]["left"] + blocks[-1]["width"] > block["left"]:
            previous = blocks.pop()
            merged = {"items": previous["items"] + block["items"], "width": previous["width"] + block["width"]}
            merged["sum"] = previous["sum"] + block["sum"] - block["count"] * previous["width"]
            merged["count"] = previous["count"] + block["count"]
            merged["left"] = merged["sum"] / merged["count"]
            block = merged
        blocks.append(block)
    for block in blocks:
        x = dv.snap(block["left"])
        for item in block["items"]:
            place_item(item, x)
            x += item.width
    row.items = list(order)


def place_item(item, x):
    for member in item.members:
        member.x = x
        x += member.part.width


def item_left(item):
    return item.members[0].x


PULL_STRENGTH = 1


def place_rows(rows, weight, pulls, width):
    """Barycentre sweeps: each item moves toward the pins it connects to.

    pulls gives, for nets that leave the bay, the x where the rest of the
    net stands; it counts as PULL_STRENGTH more pins. Items stay within
    the row width, so that pulls from afar do not spread a bay.
    """
    for row in rows:
        x = ROW_START
        for item in row.items:
            place_item(item, x)
            x += item.width
    for sweep in range(SWEEPS):
        order = range(len(rows)) if sweep % 2 == 0 else range(len(rows) - 1, -1, -1)
        for index in order:
            row = rows[index]
            sums = defaultdict(lambda: [0.0, 0])
            for other in rows:
                for member in other.placed:
                    for key, pin in routed_pins(member):
                        entry = sums[member.nets[key]]
                        entry[0] += member.x + pin.x
                        entry[1] += 1
            for net, x in pulls.items():
                entry = sums[net]
                entry[0] += PULL_STRENGTH * x
                entry[1] += PULL_STRENGTH
            limit = max(width, row.width)
            desired = {}
            for item in row.items:
                own = defaultdict(lambda: [0.0, 0])
                for member in item.members:
                    for key, pin in routed_pins(member):
                        entry = own[member.nets[key]]
                        entry[0] += member.x + pin.x
                        entry[1] += 1
                total = count = 0.0
                for member in item.members:
                    for key, pin in routed_pins(member):
                        net = member.nets[key]
                        w = weight(net)
                        rest = sums[net][1] - own[net][1]
                        if w <= 0 or rest <= 0:
                            continue
                        mean = (sums[net][0] - own[net][0]) / rest
                        total += w * (mean - (member.x - item_left(item) + pin.x))
                        count += w
                wanted = total / count if count else item_left(item)
                desired[id(item)] = min(max(wanted, ROW_START), ROW_START + limit - item.width)
            if row.kind == "mim":
                # the capacitor array stays one block in its own order
                offset, shifts = 0, []
                for item in row.items:
                    shifts.append(desired[id(item)] - offset)
                    offset += item.width
                x = dv.snap(sum(shifts) / len(shifts))
                for item in row.items:
                    place_item(item, x)
                    x += item.width
                continue
            order_items = sorted(row.items, key=lambda item: desired[id(item)] + item.width / 2)
            pack(row, order_items, desired)
    left = min(item_left(row.items[0]) - (MIM_START - ROW_START if row.kind == "mim" else 0) for row in rows)
    for row in rows:
        for item in row.items:
            place_item(item, item_left(item) - left + ROW_START)


def arrange(items, weight, width, pulls=None, mim_last=False, leaving=()):
    rows = order_rows(form_rows(items, width, mim_last), weight, leaving, fixed_mim=not mim_last)
    place_rows(rows, weight, pulls or {}, width)
    return rows


# ============================================================================
# Routing inside a bay
# ============================================================================

GAP          = 500      # row edge to the nearest track
MIN_CHANNEL  = 1400     # keeps n-wells of neighbouring rows 1.27 um apart
CLEAR        = 700      # centre to centre of met3 or met4 lines of two nets
TRUNK_WIDTH  = 330
LAND         = 730      # met3 landing pad height, for the 0.24 um2 area rule


@dataclass
class PinRef:
    x: int
    y: int
    metal: int
    net: str
    row: int
    channel: int = -1


@dataclass
class Bay:
    name: str
    rows: list
    cell: gdstk.Cell = None
    width: int = 0
    height: int = 0
    exits: dict = field(default_factory=dict)
    ledger: dict = field(default_factory=lambda: defaultdict(list))
    pin_ledger: dict = field(default_factory=lambda: defaultdict(list))
    pulls: dict = field(default_factory=dict)


def row_pins(rows):
    pins = []
    for index, row in enumerate(rows):
        row_pins = []
        for member in row.placed:
            for key, pin in routed_pins(member):
                row_pins.append(PinRef(member.x + pin.x, pin.y, pin.metal, member.nets[key], index))
        xs = sorted(p.x for p in row_pins)
        for left, right in zip(xs, xs[1:]):
            if right - left < dv.STUB_PITCH:
                raise NetlistError(f"{row.kind} row: pins {left} and {right} nm closer than the stub pitch")
        pins += row_pins
    return pins


def assign_channels(rows, pins, leaving):
    """Each pin takes the channel above (index row) or below (row + 1).

    A pin may go up only where no pin of another net in the row above comes
    down within CLEAR, so stubs from both sides of a channel never meet.
    The first pass counts every pin above as coming down; the second lets
    more pins rise where the row above turned out to go up, which never
    puts a stub in anyone's way. A net takes the set of channels that costs
    least in stubs, tracks and trunk, and a net that leaves the bay reaches
    its bottom edge.
    """
    extents = [row_extent(row) for row in rows]
    above = defaultdict(list)
    for pin in pins:
        above[pin.row + 1].append(pin)

    def can_rise(pin, relaxed):
        if rows[pin.row].kind == "mim":
            return False
        return all(abs(other.x - pin.x) >= CLEAR for other in above[pin.row]
                   if other.net != pin.net and (not relaxed or other.channel == pin.row))

    def stub_length(pin, channel):
        top, bottom = extents[pin.row]
        return (top - pin.y) if channel == pin.row else (pin.y - bottom)

    heights = [top - bottom + 2 * GAP for top, bottom in extents]
    by_net = defaultdict(list)
    for pin in pins:
        by_net[pin.net].append(pin)

    def settle(net, members, options, choice):
        def cost_of(choice):
            cost = sum(stub_length(pin, choice[id(pin)]) for pin in members)
            xs = defaultdict(list)
            for pin in members:
                xs[choice[id(pin)]].append(pin.x)
            cost += sum(max(v) - min(v) + 2 * dv.TRACK_END for v in xs.values())
            if net not in SUPPLIES and (len(xs) > 1 or net in leaving):
                last = len(rows) if net in leaving else max(xs)
                cost += sum(heights[min(xs):last])
            return cost

        best = cost_of(choice)
        for _ in range(2 * len(rows) + 2):
            improved = False
            for channel in sorted(set(choice.values())):
                trial = dict(choice)
                for pin in members:
                    if trial[id(pin)] == channel:
                        others = [c for c in options[id(pin)] if c != channel]
                        if not others:
                            break
                        trial[id(pin)] = others[0]
                else:
                    cost = cost_of(trial)
                    if cost < best:
                        best, choice, improved = cost, trial, True
            if not improved:
                break
        return choice

    below = defaultdict(list)
    for pin in pins:
        below[pin.row - 1].append(pin)

    def can_fall(pin):
        return all(abs(other.x - pin.x) >= CLEAR for other in below[pin.row]
                   if other.net != pin.net and other.channel == other.row)

    for net, members in by_net.items():
        options = {id(pin): [c for c in (pin.row, pin.row + 1) if c == pin.row + 1 or can_rise(pin, False)]
                   for pin in members}
        choice = {id(pin): min(options[id(pin)], key=lambda c: stub_length(pin, c)) for pin in members}
        choice = settle(net, members, options, choice)
        for pin in members:
            pin.channel = choice[id(pin)]
    for _ in range(2):
        for net, members in by_net.items():
            options = {}
            for pin in members:
                options[id(pin)] = [c for c, fits in ((pin.row, pin.channel == pin.row or can_rise(pin, True)),
                                                      (pin.row + 1, pin.channel == pin.row + 1 or can_fall(pin)))
                                    if fits]
            choice = settle(net, members, options, {id(pin): pin.channel for pin in members})
            for pin in members:
                pin.channel = choice[id(pin)]


def conflicts(x, net, channel, y_track, stubs, relative):
    """Whether a landing pad at x on net's track meets another net's stub.

    Stubs from above reach down to their track, stubs from below up to
    theirs; a pad keeps the met3 spacing from both, in height as in x.
    """
    reach = LAND // 2 + dv.PAD3 // 2 + 300
    for sx, other, from_above in stubs[channel]:
        if abs(x - sx) >= CLEAR:
            continue
        if other == net:
            # a pad beside a stub of its own net would need a patch that
            # can reach other nets' pads, so it sits on the stub or clear
            if x != sx:
                return True
            continue
        y_stub = relative[channel][other]
        if (from_above and y_stub < y_track + reach) or (not from_above and y_stub > y_track - reach):
            return True
    return False


def choose_trunks(rows, pins, leaving, lanes, relative, lane_only=(), toward=None, fits=None,
                  taken=None, exits=None):
    """Met4 trunk x of every net that spans channels.

    A net that leaves the bay counts the bottom channel as one of its own.
    A trunk lands on met3 pads in the channels where its net has a track,
    clear of every other net's stub at that height and of other trunks that
    overlap it; it tries places within its tracks first, and fits says
    whether a track may grow to x. A net in lane_only takes the lane right
    of the devices, where no stub stands. Returns the trunks and the nets
    that found no place.
    """
    low_x, devices_right = lanes
    toward = toward or {}
    exits = exits if exits is not None else {}
    stubs = defaultdict(list)
    by_net = defaultdict(list)
    for pin in pins:
        stubs[pin.channel].append((pin.x, pin.net, pin.channel == pin.row + 1))
        by_net[pin.net].append(pin)
    mim_rows = [index for index, row in enumerate(rows) if row.kind == "mim"]
    trunks, failed = {}, []
    bottom = len(rows)
    channels_of = {net: {pin.channel for pin in members} | ({bottom} if net in leaving else set())
                   for net, members in by_net.items()}
    wanted = [net for net in by_net if net not in SUPPLIES and len(channels_of[net]) > 1]
    wanted.sort(key=lambda net: (-len(by_net[net]), net))
    for net in wanted:
        used = sorted(channels_of[net])
        high, low = 2 * used[0], 2 * used[-1]
        xs = sorted(pin.x for pin in by_net[net])
        step = dv.GRID * 20
        if net in lane_only:
            candidates = range(-(-(devices_right + CLEAR) // step) * step, devices_right + 100 * CLEAR, step)
        else:
            # x inside the net's tracks first, since a longer track can move
            # the packing under the trunks already chosen
            start = xs[len(xs) // 2] if net not in toward else min(xs, key=lambda x: abs(x - toward[net]))
            reach = {}
            for pin in by_net[net]:
                low_end, high_end = reach.get(pin.channel, (pin.x, pin.x))
                reach[pin.channel] = (min(low_end, pin.x), max(high_end, pin.x))

            def growth(x):
                return sum(max(0, x - b) + max(0, a - x) for a, b in reach.values())
            near = set(range((xs[0] // step) * step, xs[-1] + step, step))
            near.update(xs)
            near = sorted(near, key=lambda x: (growth(x), abs(x - start)))
            base = (start // step) * step
            candidates = itertools.chain(near, (x for offset in range(0, SEARCH, step)
                                                for x in ((base + offset, base - offset) if offset else (base,))))
        for x in candidates:
            if x < low_x:
                continue
            if any(conflicts(x, net, channel, relative[channel][net], stubs, relative) for channel in used):
                continue
            if any(abs(x - ex) < CLEAR for ex in exits.values()) and low == 2 * bottom:
                continue
            if any(abs(x - tx) < CLEAR and not (tlow < high or thigh > low) for tx, thigh, tlow in trunks.values()):
                continue
            crossed = [index for index in mim_rows if high <= 2 * index + 1 <= low]
            if any(member.x - CLEAR < x < member.x + member.part.width + CLEAR
                   for index in crossed for member in rows[index].placed):
                continue
            if fits and not fits(net, x, used):
                continue
            if taken:
                taken(net, x, used)
            trunks[net] = (x, high, low)
            break
        else:
            failed.append(net)
    return trunks, failed


def choose_exits(rows, pins, leaving, lanes, relative, trunks, lane_only, fits, taken, toward):
    """Exit x of every leaving net, on the exit grid, from the bottom channel.

    Exits stand on a grid of EXIT_GRID, since the bays of the two tiers fill
    one global channel, and as near as the grid allows to the net's trunk
    or pins. Returns the exits and the nets that found no place.
    """
    low_x, devices_right = lanes
    bottom = len(rows)
    stubs = defaultdict(list)
    by_net = defaultdict(list)
    for pin in pins:
        stubs[pin.channel].append((pin.x, pin.net, pin.channel == pin.row + 1))
        by_net[pin.net].append(pin)
    exits, failed = {}, []
    for net in sorted(leaving, key=lambda n: (-len(by_net.get(n, [])), n)):
        if net not in by_net:
            continue
        if net in trunks:
            start = trunks[net][0]
        else:
            xs = [pin.x for pin in by_net[net]]
            start = min(xs, key=lambda x: abs(x - toward[net])) if net in toward else sorted(xs)[len(xs) // 2]
        if net in lane_only:
            candidates = range(-(-(devices_right + CLEAR) // EXIT_GRID) * EXIT_GRID,
                               devices_right + 100 * CLEAR, EXIT_GRID)
        else:
            base = int(round(start / EXIT_GRID)) * EXIT_GRID
            candidates = (x for offset in range(0, SEARCH, EXIT_GRID)
                          for x in ((base + offset, base - offset) if offset else (base,)))
        for x in candidates:
            if x < max(low_x, ROW_START) or conflicts(x, net, bottom, relative[bottom][net], stubs, relative):
                continue
            if any(abs(x - other) < CLEAR for other in exits.values()):
                continue
            if any(abs(x - tx) < CLEAR and (tnet != net or x != tx)
                   for tnet, (tx, high, low) in trunks.items() if low == 2 * bottom):
                continue
            if not fits(net, x, [bottom]):
                continue
            taken(net, x, [bottom])
            exits[net] = x
            break
        else:
            failed.append(net)
    return exits, failed


def channel_tracks(pins, trunks, weight, channel_count, solo=(), virtual=()):
    """Track spans and packing of every channel.

    Nets with more stubs from above are packed from the top of the channel,
    the others from its bottom, in order of weight. Also returns, by channel
    and net, the nets that share its track.
    """
    spans = [defaultdict(list) for _ in range(channel_count)]
    down = [defaultdict(int) for _ in range(channel_count)]
    for pin in pins:
        spans[pin.channel][pin.net].append(pin.x)
        down[pin.channel][pin.net] += 1 if pin.channel == pin.row + 1 else -1
    for channel, net, x in virtual:
        spans[channel][net].append(x)
        down[channel][net] -= 1
    for net, (x, high, low) in trunks.items():
        for channel in range(channel_count):
            if net in spans[channel]:
                spans[channel][net].append(x)
    for channel in range(channel_count):
        for net in spans[channel]:
            if net == "vss":
                spans[channel][net].append(SPINE_VSS)
            elif net == "vdd":
                spans[channel][net].append(SPINE_VDD)
    layout = []
    relative = []
    neighbours = [dict() for _ in range(channel_count)]
    for channel in range(channel_count):
        nets = spans[channel]
        order = sorted(nets, key=lambda net: (-weight(net), -len(nets[net]), net))
        upper = [(min(nets[n]) - dv.TRACK_END, max(nets[n]) + dv.TRACK_END, n) for n in order if down[channel][n] >= 0]
        lower = [(min(nets[n]) - dv.TRACK_END, max(nets[n]) + dv.TRACK_END, n) for n in order if down[channel][n] < 0]
        halo = {n for n in nets if weight(n) >= HALO_WEIGHT}
        top_tracks, top_count = assign_halo_tracks(upper, dv.TRACK_PITCH, halo, solo)
        bottom_tracks, bottom_count = assign_halo_tracks(lower, dv.TRACK_PITCH, halo, solo)
        edge = {n for n, t in top_tracks.items() if t == top_count - 1} | \
            {n for n, t in bottom_tracks.items() if t == bottom_count - 1}
        if top_count and bottom_count and edge & halo:
            top_count += 1
        layout.append((top_tracks, top_count, bottom_tracks, bottom_count))
        sharing = defaultdict(list)
        for net, index in top_tracks.items():
            sharing[("top", index)].append(net)
        for net, index in bottom_tracks.items():
            sharing[("bottom", index)].append(net)
        for net, index in top_tracks.items():
            neighbours[channel][net] = [n for n in sharing[("top", index)] if n != net]
        for net, index in bottom_tracks.items():
            neighbours[channel][net] = [n for n in sharing[("bottom", index)] if n != net]
        height = 2 * GAP + (top_count + bottom_count) * dv.TRACK_PITCH
        place = {net: -GAP - dv.TRACK_PITCH // 2 - t * dv.TRACK_PITCH for net, t in top_tracks.items()}
        place.update({net: -height + GAP + dv.TRACK_PITCH // 2 + t * dv.TRACK_PITCH
                      for net, t in bottom_tracks.items()})
        relative.append(place)
    return spans, layout, relative, neighbours


HALO_WEIGHT = 11
SEARCH      = 30000     # how far from its pins a trunk is looked for


def plan_trunks(rows, pins, leaving, weight, devices_right, toward=None):
    """Trunks and exits chosen on tracks packed once, so they always agree.

    Every leaving net has a track in the bottom channel, where its exit
    starts. A trunk or exit may lengthen a track only where no other net on
    that track comes within the pitch. A net that finds no place gets
    tracks of its own and tries again, and then the free lane right of the
    devices, where it always fits. Returns trunks, exits, spans and layout.
    """
    channel_count = len(rows) + 1
    bottom = len(rows)
    lanes = (SPINE_VSS + SPINE_WIDTH // 2 + 300 + dv.PAD3 // 2 + dv.GRID * 7, devices_right)
    toward = toward or {}
    by_net = defaultdict(list)
    for pin in pins:
        by_net[pin.net].append(pin)
    virtual = []
    for net in sorted(leaving):
        members = by_net.get(net)
        if members and not any(pin.channel == bottom for pin in members):
            xs = [pin.x for pin in members]
            x = min(xs, key=lambda v: abs(v - toward[net])) if net in toward else sorted(xs)[len(xs) // 2]
            virtual.append((bottom, net, x))
    solo, lane = set(), set()
    for _ in range(2 * len(pins) + 2):
        spans, layout, relative, neighbours = channel_tracks(pins, {}, weight, channel_count, solo, virtual)
        reach = [{net: [min(xs) - dv.TRACK_END, max(xs) + dv.TRACK_END] for net, xs in channel.items()}
                 for channel in spans]

        def fits(net, x, channels):
            for channel in channels:
                low, high = reach[channel][net]
                low, high = min(low, x - dv.TRACK_END), max(high, x + dv.TRACK_END)
                for other in neighbours[channel][net]:
                    a, b = reach[channel][other]
                    if not (high + dv.TRACK_PITCH <= a or b + dv.TRACK_PITCH <= low):
                        return False
            return True

        def taken(net, x, channels):
            for channel in channels:
                span = reach[channel][net]
                span[0], span[1] = min(span[0], x - dv.TRACK_END), max(span[1], x + dv.TRACK_END)

        trunks, failed = choose_trunks(rows, pins, leaving, lanes, relative, lane, toward, fits, taken)
        exits, missing = ({}, []) if failed else \
            choose_exits(rows, pins, leaving, lanes, relative, trunks, lane, fits, taken, toward)
        if not failed and not missing:
            for net, (x, high, low) in trunks.items():
                for channel in range(channel_count):
                    if net in spans[channel]:
                        spans[channel][net].append(x)
            for net, x in exits.items():
                spans[bottom][net].append(x)
            return trunks, exits, spans, layout
        for net in failed + missing:
            (lane if net in solo else solo).add(net)
    raise NetlistError(f"trunks of {sorted(failed + missing)} find no place")


def stub(cell, x, y_from, y_to, ledger=None):
    low, high = sorted((y_from, y_to))
    dv.rect(cell, dv.MET3, x - dv.STUB_WIDTH // 2, low, x + dv.STUB_WIDTH - dv.STUB_WIDTH // 2, high, ledger)


def landing(cell, x, y, ledger=None):
    """met2 track to met4 trunk: via2, a met3 pad, via3."""
    dv.box(cell, dv.VIA2, x, y, dv.VIA2_SIZE, dv.VIA2_SIZE)
    dv.box(cell, dv.MET3, x, y, dv.PAD3, LAND, ledger)
    dv.box(cell, dv.VIA3, x, y, dv.VIA3_SIZE, dv.VIA3_SIZE)


def join_at_track(cell, points, y, ledger=None):
    """Vias from one net's stubs and trunk landings down to its track.

    Points closer than CLEAR share one via2 and a met3 patch, since two
    vias or two met3 ends of one net that near break the spacing rules. A
    trunk lands through via3 on a patch LAND high.
    """
    points = sorted(points)
    clusters = [[points[0]]]
    for point in points[1:]:
        if point[0] - clusters[-1][-1][0] < CLEAR:
            clusters[-1].append(point)
        else:
            clusters.append([point])
    for cluster in clusters:
        xs = [x for x, _ in cluster]
        trunks = [x for x, landing_here in cluster if landing_here]
        via_x = trunks[0] if trunks else xs[0]
        dv.box(cell, dv.VIA2, via_x, y, dv.VIA2_SIZE, dv.VIA2_SIZE)
        if trunks or len(cluster) > 1:
            height = LAND if trunks else dv.PAD3
            dv.rect(cell, dv.MET3, min(xs) - dv.PAD3 // 2, y - height // 2, max(xs) + dv.PAD3 - dv.PAD3 // 2,
                    y + height - height // 2, ledger)
        for x in trunks:
            dv.box(cell, dv.VIA3, x, y, dv.VIA3_SIZE, dv.VIA3_SIZE)


def trunk(cell, x, y_from, y_to, ledger=None):
    low, high = sorted((y_from, y_to))
    dv.rect(cell, dv.MET4, x - TRUNK_WIDTH // 2, low, x + TRUNK_WIDTH - TRUNK_WIDTH // 2, high, ledger)


def route_bay(bay, leaving, weight, ballast=None):
    """Draw the rows of a bay with their channels, trunks and spines.

    Channel k lies above row k. Stubs run on met3 from each pin to its
    net's met2 track, trunks on met4 join a net's channels, and exits on
    met4 carry it from the bottom channel out at the bottom edge. Sources on the supply are strapped to their row's
    tap rail, and the rails meet the supply spines in the left margin.
    ballast gives fF to add to a MIM net under its columns' plates.
    """
    rows = bay.rows
    pins = row_pins(rows)
    assign_channels(rows, pins, leaving)
    devices_right = max(member.x + member.part.width for row in rows for member in row.placed)
    trunks, exits, spans, layout = plan_trunks(rows, pins, leaving, weight, devices_right, bay.pulls)
    right = max([devices_right] + [max(xs) + dv.TRACK_END for channel in spans for xs in channel.values()] +
                [x + TRUNK_WIDTH for x, _, _ in trunks.values()] + [x + TRUNK_WIDTH for x in exits.values()])
    bay.width = -(-(right + RIGHT_MARGIN) // EXIT_GRID) * EXIT_GRID
    channel_count = len(rows) + 1

    # heights
    y = 0
    channel_y = []
    for index in range(channel_count):
        _, top_count, _, bottom_count = layout[index]
        tracks = top_count + bottom_count
        height = 2 * GAP + tracks * dv.TRACK_PITCH if tracks else 0
        if 0 < index < len(rows):
            height = max(height, MIN_CHANNEL)
        elif index == len(rows):
            height = max(height, GAP)
        channel_y.append((y, y - height))
        y -= height
        if index < len(rows):
            top, bottom = row_extent(rows[index])
            rows[index].y = y - top
            y = rows[index].y + bottom
    bay.height = -y

    track_y = []
    for index in range(channel_count):
        top_tracks, _, bottom_tracks, _ = layout[index]
        high, low = channel_y[index]
        place = {net: high - GAP - dv.TRACK_PITCH // 2 - t * dv.TRACK_PITCH for net, t in top_tracks.items()}
        place.update({net: low + GAP + dv.TRACK_PITCH // 2 + t * dv.TRACK_PITCH for net, t in bottom_tracks.items()})
        track_y.append(place)

    # drawing
    cell = bay.cell = gdstk.Cell(bay.name)
    for row in rows:
        for member in row.placed:
            cell.add(gdstk.Reference(member.part.cell, (member.x / 1000, row.y / 1000)))
            for key, shapes in member.part.wiring.items():
                if key in member.nets:
                    bay.pin_ledger[member.nets[key]] += shapes
        if row.kind in ("n", "p", "res"):
            draw_taps(cell, row)
        for item in row.items:
            if item.gate_strip:
                draw_gate_strip(cell, row, item, bay.ledger)
    landed = defaultdict(list)
    for pin in pins:
        y_pin = rows[pin.row].y + pin.y
        y_track = track_y[pin.channel][pin.net]
        if pin.metal < 3:
            dv.via_stack(cell, pin.x, y_pin, pin.metal, 3, bay.ledger[pin.net])
        direction = 1 if y_track > y_pin else -1
        stub(cell, pin.x, y_pin - direction * dv.PAD3 // 2, y_track + direction * dv.PAD3 // 2, bay.ledger[pin.net])
        landed[(pin.channel, pin.net)].append((pin.x, False))
    for net, (x, high, low) in trunks.items():
        for channel in range(channel_count):
            if net in track_y[channel]:
                landed[(channel, net)].append((x, True))
    for net, x in exits.items():
        landed[(len(rows), net)].append((x, True))
    for (channel, net), points in landed.items():
        join_at_track(cell, points, track_y[channel][net], bay.ledger[net])
    for channel in range(channel_count):
        for net, xs in spans[channel].items():
            y_track = track_y[channel][net]
            dv.rect(cell, dv.MET2, min(xs) - dv.TRACK_END, y_track - dv.TRACK_WIDTH // 2,
                    max(xs) + dv.TRACK_END, y_track + dv.TRACK_WIDTH // 2, bay.ledger[net])
            if net in SUPPLIES:
                dv.box(cell, dv.VIA2, SPINE_VSS if net == "vss" else SPINE_VDD, y_track, dv.VIA2_SIZE, dv.VIA2_SIZE)
    for net, (x, high, low) in trunks.items():
        ys = [track_y[channel][net] for channel in range(channel_count) if net in track_y[channel]]
        trunk(cell, x, max(ys) + LAND // 2, min(ys) - LAND // 2, bay.ledger[net])
    for net, x in exits.items():
        trunk(cell, x, track_y[len(rows)][net] + LAND // 2, -bay.height, bay.ledger[net])
        bay.exits[net] = x

    # supply spines, with every rail and the MIM plates joined to them
    for x, net in ((SPINE_VDD, "vdd"), (SPINE_VSS, "vss")):
        dv.rect(cell, dv.MET3, x - SPINE_WIDTH // 2, 0, x + SPINE_WIDTH // 2, -bay.height)
    for row in rows:
        rail_y = row.y + (dv.TAP_RAIL[0] + dv.TAP_RAIL[1]) // 2
        if row.kind in ("n", "res"):
            dv.via_stack(cell, SPINE_VSS, rail_y, 1, 3)
        elif row.kind == "p":
            dv.via_stack(cell, SPINE_VDD, rail_y, 1, 3)
        elif row.kind == "mim":
            draw_plate_bar(cell, row)
            draw_ballast(cell, row, ballast or {}, bay.ledger)


STEP_INSET = 75     # strip step, in the margin left of a member's diffusion


def draw_gate_strip(cell, row, item, ledger):
    """li along an array's gate connections, between its end dummies."""
    real = item.members[1:-1]
    net = real[0].nets["g"]
    for left, right in zip(real, real[1:]):
        x0, low, x1, high = left.part.gate_li
        y_left = (low, high)
        y_right = (right.part.gate_li[1], right.part.gate_li[3])
        step = right.x + STEP_INSET
        shapes = [(left.x + x1, row.y + y_left[0], step + dv.LI_WIDTH, row.y + y_left[1]),
                  (step, row.y + min(y_left[0], y_right[0]), step + dv.LI_WIDTH, row.y + max(y_left[1], y_right[1])),
                  (step, row.y + y_right[0], right.x + right.part.gate_li[0], row.y + y_right[1])]
        for a, b, c, d in shapes:
            dv.rect(cell, dv.LI, a, b, c, d, ledger[net])


def draw_taps(cell, row):
    x0 = TAP_START
    x1 = max(member.x + member.part.width for member in row.placed)
    polarity = "n" if row.kind == "p" else "p"
    dv.tap_strip(cell, polarity, x0, x1, row.y)
    if row.kind == "p":
        row_top = max(member.part.top for member in row.placed)
        dv.rect(cell, dv.NWELL, x0 - dv.NWELL_DIFF, row.y + dv.TAP_BOTTOM - dv.NWELL_DIFF,
                x1 + dv.NWELL_DIFF, row.y + row_top)


BAR_HEIGHT = 600


def draw_plate_bar(cell, row):
    """A met3 bar over the plates' top edges, from the vss spine on."""
    edges = [(member, dv.plate_edge(member.part)) for member in row.placed]
    bar_low = max(top for _, (_, _, top) in edges) - 200
    right = max(member.x + x1 for member, (_, x1, _) in edges)
    dv.rect(cell, dv.MET3, SPINE_VSS - SPINE_WIDTH // 2, row.y + bar_low, right, row.y + bar_low + BAR_HEIGHT)
    for member, (x0, x1, top) in edges:
        if top - 200 < bar_low:
            middle = member.x + (x0 + x1) // 2
            dv.rect(cell, dv.MET3, middle - 500, row.y + top - 200, middle + 500, row.y + bar_low + 1)


BALLAST_INSET = 400


def draw_ballast(cell, row, ballast, ledger):
    """met2 under the bottom plates of a net's columns, fF in ballast.

    Each column takes an equal share, drawn up from a via2 under its
    top-plate island; the plate above is vss, so the area is nearly all
    capacitance to vss.
    """
    for net, wanted in ballast.items():
        columns = [member for member in row.placed if member.nets.get("top") == net]
        if not columns or wanted <= 0:
            continue
        share = wanted / len(columns)
        for member in columns:
            x0, x1, plate_top = dv.plate_edge(member.part)
            x0, x1 = member.x + x0 + BALLAST_INSET, member.x + x1 - BALLAST_INSET
            pin = member.part.pins["top"]
            y0 = row.y + pin.y - dv.PAD2 // 2
            width = (x1 - x0) / 1000
            per_um = (dv.UNDER_PLATE_AREA * width + 2 * dv.UNDER_PLATE_PERIMETER) / 1000
            height = min(share / per_um * 1000, row.y + plate_top - BALLAST_INSET - y0)
            y1 = y0 + dv.snap(height)
            dv.rect(cell, dv.MET2, x0, y0, x1, y1)
            ledger[net].append(("under plate", x1 - x0, y1 - y0))
            dv.box(cell, dv.VIA2, member.x + pin.x, row.y + pin.y, dv.VIA2_SIZE, dv.VIA2_SIZE)


# ============================================================================
# Whole cell
# ============================================================================

BAY_GAP        = 2800
GLOBAL_GAP     = 1500
GLOBAL_PITCH   = 500
BUS_WIDTH      = 1000
BUS_GAP        = 3000
BUS_PITCH      = 2000
STRAP_VDD      = -3000
STRAP_VSS      = -1500


@dataclass
class Placement:
    bay: Bay
    x: int
    y: int
    lower: bool
    mirror: bool

    def chip_x(self, local_x):
        return self.x + (self.bay.width - local_x if self.mirror else local_x)

    def reference(self):
        w = self.bay.width
        if not self.lower and not self.mirror:
            return gdstk.Reference(self.bay.cell, (self.x / 1000, self.y / 1000))
        if not self.lower and self.mirror:
            return gdstk.Reference(self.bay.cell, ((self.x + w) / 1000, self.y / 1000), rotation=3.141592653589793,
                                   x_reflection=True)
        if self.lower and not self.mirror:
            return gdstk.Reference(self.bay.cell, (self.x / 1000, self.y / 1000), x_reflection=True)
        return gdstk.Reference(self.bay.cell, ((self.x + w) / 1000, self.y / 1000), rotation=3.141592653589793)


def target_width(items, aspect):
    """Row width for a bay of width over height aspect.

    Arrays can be cut to their widest member and dummies, so only that
    bounds the width from below.
    """
    area = sum(item.width * (max(m.part.top for m in item.members) - min(m.part.bottom for m in item.members) + 3000)
               for item in items)
    widest = max(max(m.part.width for m in item.members) + item.members[0].part.width + item.members[-1].part.width
                 if item.kind == "array" else item.width for item in items)
    return max(widest, int((area * aspect) ** 0.5))


def bay_items(devices, parts, column_units, pairs, max_width):
    items = mos_items(devices, parts, max_width)
    items += resistor_items(devices, parts)
    items += mim_items(devices, parts, column_units, pairs)
    return items


def build_bay(name, devices, parts, leaving, weight, plan, aspect, pulls=None, ballast=None):
    trial = bay_items(devices, parts, plan["column_units"], plan["pairs"], None)
    mos_only = [item for item in trial if item.polarity != "mim"] or trial
    width = target_width(mos_only, aspect)
    mims = [item for item in trial if item.polarity == "mim"]
    array = any(member.nets["top"] in {net for pair in plan["pairs"] for net in pair}
                for item in mims for member in item.members)
    if array:
        width = max(width, sum(item.width for item in mims))
    items = bay_items(devices, parts, plan["column_units"], plan["pairs"], width)
    bay = Bay(name, arrange(items, weight, width, pulls, mim_last=bool(mims) and not array, leaving=leaving))
    bay.pulls = dict(pulls or {})
    route_bay(bay, leaving, weight, ballast)
    return bay


def place_tiers(bays, plan):
    order_top = [key for key in plan["top"] if key in bays]
    order_bottom = [key for key in plan["bottom"] if key in bays]
    for key in bays:
        if key not in order_top and key not in order_bottom:
            width_top = sum(bays[k].width for k in order_top)
            width_bottom = sum(bays[k].width for k in order_bottom)
            (order_top if width_top <= width_bottom else order_bottom).append(key)
    placements = {}
    x = 0
    for key in order_top:
        placements[key] = Placement(bays[key], x, 0, False, key in plan["mirror"])
        x += bays[key].width + BAY_GAP
    x = EXIT_GRID // 2
    for key in order_bottom:
        placements[key] = Placement(bays[key], x, 0, True, key in plan["mirror"])
        x += bays[key].width + BAY_GAP

    # the upper bay's right edge over the lower bay's middle
    upper_key, lower_key = plan.get("align", (None, None))
    if upper_key in placements and lower_key in placements:
        upper, lower = placements[upper_key], placements[lower_key]
        shift = (upper.x + upper.bay.width + BAY_GAP // 2) - (lower.x + lower.bay.width // 2)
        shift = int(round(shift / EXIT_GRID)) * EXIT_GRID
        for placement in placements.values():
            if placement.lower:
                placement.x += shift
        left = min(p.x for p in placements.values())
        if left < 0:
            for placement in placements.values():
                placement.x += -(-(-left) // EXIT_GRID) * EXIT_GRID
    return placements


def exit_points(placements, local, leaving):
    """Chip x of every bay exit, by chip net."""
    points = defaultdict(list)
    for key, placement in placements.items():
        for local_net, local_x in placement.bay.exits.items():
            net = local[key].get(local_net)
            if net is not None and net in leaving[key]:
                points[net].append((placement.chip_x(local_x), placement.lower, key))
    return points


def pulls_for(key, placement, points, local):
    """Local x toward which each leaving net of a bay is drawn."""
    pulls = {}
    for local_net, net in local[key].items():
        others = [x for x, _, owner in points.get(net, []) if owner != key]
        if others:
            chip = sum(others) / len(others)
            local_x = chip - placement.x
            pulls[local_net] = placement.bay.width - local_x if placement.mirror else local_x
    return pulls


GATHER_WEIGHT = 10


def draw(name, devices, subckts, plan):
    """Cell name from flat devices, as plan lays the bays out.

    plan holds: top and bottom (bay names of the two tiers, left to right),
    mirror (bays drawn mirrored in x), weight (net to routing weight),
    pairs (core and replica capacitor nets), balance (node, core and
    replica nets whose wiring the replica's ballast evens out),
    ballast_factor (ballast over the estimated difference),
    column_units, aspect (width over height by bay or master, "" for the
    rest) and halo (nets that keep a free track either side in the global
    channel).
    The bays of the upper tier have their exits at the bottom edge, those of
    the lower tier are flipped so that theirs face up; one global channel
    between the tiers joins them, and every port is labelled on it. Bays
    are drawn twice, the second time drawn toward their nets' other exits.
    A master drawn once for several lone instances gathers its signal
    ports at its left edge, so two of them, one mirrored, meet there.
    """
    ports = subckts[name].ports
    groups = groups_of(devices, subckts, name, [node for node, _, _ in plan.get("balance", ())])
    parts = Parts(name)
    weight = plan["weight"]

    nets_of = {key: {net for d in g.devices for net in d.nodes} for key, g in groups.items()}
    leaving = {}
    for key, nets in nets_of.items():
        others = set().union(*(n for other, n in nets_of.items() if other != key))
        leaving[key] = {net for net in nets if (net in others or net in ports) and net not in SUPPLIES}

    # one drawing for lone instances of one master, in the first one's place
    masters = defaultdict(list)
    for key, group in groups.items():
        if group.master:
            masters[group.master].append(key)
    local = {}
    for key, group in groups.items():
        if group.master and len(masters[group.master]) < 2:
            group.master = ""
        if group.master:
            local[key] = dict(group.ports)
        else:
            local[key] = {net: net for net in nets_of[key]}

    def aspect(key):
        return plan["aspect"].get(key, plan["aspect"][""])

    def build(key, pulls=None, ballast=None):
        group = groups[key]
        if group.master:
            keys = masters[group.master]
            exits = {port for k in keys for port, net in groups[k].ports.items() if net in leaving[k]}

            def template_weight(port):
                return max(weight(groups[k].ports.get(port, port)) for k in keys)
            gathered = {port: 0 for port in exits if template_weight(port) >= GATHER_WEIGHT}
            return build_bay(f"{name}_{group.master}", template_devices(groups[keys[0]]), parts, exits,
                             template_weight, plan, aspect(group.master), gathered)
        return build_bay(f"{name}_{key}", group.devices, parts, leaving[key], weight, plan, aspect(key), pulls,
                         ballast)

    def build_all(pulls):
        bays = {}
        for key, group in groups.items():
            source = masters[group.master][0] if group.master else key
            if group.master and source in bays:
                bays[key] = bays[source]
            else:
                bays[key] = build(source, pulls.get(source))
        return bays

    bays = build_all({})
    placements = place_tiers(bays, plan)
    points = exit_points(placements, local, leaving)
    pulls = {key: pulls_for(key, placement, points, local) for key, placement in placements.items()}
    bays = build_all(pulls)
    placements = place_tiers(bays, plan)
    top, ledger = route_global(name, placements, local, leaving, ports, plan)

    # replica ballast, from the drawn estimate of both sides
    ballast = {}
    for node, core, replica in plan.get("balance", ()):
        missing = sum(dv.ledger_ff(ledger.get(net, [])) for net in (node, core)) - dv.ledger_ff(ledger.get(replica, []))
        if missing > 0:
            ballast[replica] = missing * plan.get("ballast_factor", 1.0)
    if ballast:
        owner = next(key for key, group in groups.items()
                     if any(net in nets_of[key] and not group.master for net in ballast))
        bays[owner] = build(owner, pulls.get(owner), ballast)
        placements = place_tiers(bays, plan)
        top, ledger = route_global(name, placements, local, leaving, ports, plan)

    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    return library, top, placements, ledger, ballast


def route_global(name, placements, local, leaving, ports, plan):
    """The top cell: bays in their tiers, the global channel and supplies."""
    weight = plan["weight"]
    points = exit_points(placements, local, leaving)
    spans = {net: [x for x, _, _ in found] for net, found in points.items()}
    width = max(p.x + p.bay.width for p in placements.values())
    for port in ports:
        if port not in SUPPLIES:
            spans.setdefault(port, [width // 2])
    # nets with more exits from below take the tracks from the bottom up
    order = sorted(spans, key=lambda net: (-weight(net), min(spans[net]), net))
    below = {net for net in order if 2 * sum(lower for _, lower, _ in points.get(net, [])) > len(points.get(net, []))}
    halo = set(plan.get("halo", ()))
    upper_tracks, upper_count = assign_halo_tracks(
        [(min(spans[n]) - dv.TRACK_END, max(spans[n]) + dv.TRACK_END, n) for n in order if n not in below],
        GLOBAL_PITCH, halo)
    lower_tracks, lower_count = assign_halo_tracks(
        [(min(spans[n]) - dv.TRACK_END, max(spans[n]) + dv.TRACK_END, n) for n in order if n in below],
        GLOBAL_PITCH, halo)
    count = upper_count + lower_count + 1
    first = -GLOBAL_GAP - GLOBAL_PITCH // 2
    track_y = {net: first - index * GLOBAL_PITCH for net, index in upper_tracks.items()}
    track_y.update({net: first - (count - 1 - index) * GLOBAL_PITCH for net, index in lower_tracks.items()})
    channel_bottom = first - (count - 1) * GLOBAL_PITCH - GLOBAL_PITCH // 2 - GLOBAL_GAP

    top = gdstk.Cell(name)
    ledger = defaultdict(list)
    for key, placement in placements.items():
        placement.y = channel_bottom - placement.bay.height if placement.lower else placement.bay.height
        top.add(placement.reference())
        for local_net, shapes in list(placement.bay.ledger.items()) + list(placement.bay.pin_ledger.items()):
            ledger[local[key].get(local_net, f"{key}/{local_net}")] += shapes
    for net, found in points.items():
        for x, lower, _ in found:
            edge = channel_bottom if lower else 0
            landing(top, x, track_y[net], ledger[net])
            trunk(top, x, edge, track_y[net] + (1 if lower else -1) * LAND // 2, ledger[net])
    for net, xs in spans.items():
        dv.rect(top, dv.MET2, min(xs) - dv.TRACK_END, track_y[net] - dv.TRACK_WIDTH // 2,
                max(xs) + dv.TRACK_END, track_y[net] + dv.TRACK_WIDTH // 2, ledger[net])
        if net in ports:
            dv.label(top, net, 2, min(xs), track_y[net])
    draw_supplies(top, placements, ports)
    return top, ledger


def assign_halo_tracks(intervals, pitch, halo, solo=()):
    """First fit of (left, right, net) in the given order; net -> track.

    A net in halo keeps both neighbours free over its span, and a net in
    solo has its track to itself.
    """
    taken = defaultdict(list)
    alone = set()
    tracks = {}

    def free(index, left, right):
        return index not in alone and all(right + pitch <= a or b + pitch <= left for a, b in taken[index])

    for left, right, net in intervals:
        index = 0
        while True:
            wanted = [index - 1, index, index + 1] if net in halo else [index]
            neighbours_clear = all(free(i, left, right) for i in wanted if i >= 0)
            if free(index, left, right) and neighbours_clear and (net not in solo or not taken[index]):
                break
            index += 1
        tracks[net] = index
        if net in solo:
            alone.add(index)
        taken[index].append((left, right))
        if net in halo:
            for i in (index - 1, index + 1):
                if i >= 0:
                    taken[i].append((left, right))
    return tracks, (max(tracks.values()) + 1) if tracks else 0


def draw_supplies(top, placements, ports):
    """Spines of every bay run out to a vdd and a vss bus beyond its tier.

    The two buses of each tier meet on two met3 straps left of the bays.
    """
    upper = [p for p in placements.values() if not p.lower]
    lower = [p for p in placements.values() if p.lower]
    right = max(p.x + p.bay.width for p in placements.values())
    buses = {}
    if upper:
        outer = max(p.y for p in upper) + BUS_GAP
        buses["upper"] = {"vdd": outer + BUS_WIDTH // 2, "vss": outer + BUS_PITCH + BUS_WIDTH // 2}
    if lower:
        outer = min(p.y for p in lower) - BUS_GAP
        buses["lower"] = {"vdd": outer - BUS_WIDTH // 2, "vss": outer - BUS_PITCH - BUS_WIDTH // 2}
    for tier, group in (("upper", upper), ("lower", lower)):
        if not group:
            continue
        for net, y in buses[tier].items():
            dv.rect(top, dv.MET2, STRAP_VDD - BUS_WIDTH, y - BUS_WIDTH // 2, right, y + BUS_WIDTH // 2)
            strap_x = STRAP_VDD if net == "vdd" else STRAP_VSS
            via_array(top, strap_x, y)
            for placement in group:
                local = SPINE_VDD if net == "vdd" else SPINE_VSS
                x = placement.chip_x(local)
                edge = placement.y
                beyond = BUS_WIDTH // 2 if y > edge else -BUS_WIDTH // 2
                dv.rect(top, dv.MET3, x - SPINE_WIDTH // 2, edge, x + SPINE_WIDTH // 2, y + beyond)
                via_array(top, x, y)
    for net, x in (("vdd", STRAP_VDD), ("vss", STRAP_VSS)):
        ys = [buses[tier][net] for tier in buses]
        dv.rect(top, dv.MET3, x - SPINE_WIDTH // 2, min(ys) - BUS_WIDTH // 2, x + SPINE_WIDTH // 2,
                max(ys) + BUS_WIDTH // 2)
        if net in ports:
            dv.label(top, net, 2, x, ys[0])


def via_array(cell, x, y):
    """via2 cuts where a spine crosses a bus."""
    for dy in (-200, 200):
        dv.box(cell, dv.VIA2, x, y + dy, dv.VIA2_SIZE, dv.VIA2_SIZE)
