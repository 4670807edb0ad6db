# ----------------------------------------------------------------------------
# devices.py    sky130 device primitives drawn in gdstk
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import gdstk

# ============================================================================
# Layers
# ============================================================================
# GDS numbers from sky130A.lyp and sky130A.map of the PDK

NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
LICON   = (66, 44)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA1    = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
VIA3    = (70, 44)
MET4    = (71, 20)
RPM     = (86, 20)
CAPM    = (89, 44)
NSDM    = (93, 44)
PSDM    = (94, 20)
NPC     = (95, 20)
LVTN    = (125, 44)

METALS  = {0: LI, 1: MET1, 2: MET2, 3: MET3, 4: MET4}
CUTS    = {1: MCON, 2: VIA1, 3: VIA2, 4: VIA3}
LABELS  = {0: (67, 5), 1: (68, 5), 2: (69, 5), 3: (70, 5), 4: (71, 5)}

# ============================================================================
# Rules in nm
# ============================================================================

GRID           = 5
LICON_SIZE     = 170
LICON_PITCH    = 340
DIFF_LICON     = 60     # diffusion around a contact, and contact to gate
SD_LENGTH      = 290    # source or drain stripe between gates
POLY_ENDCAP    = 130
POLY_LICON     = 80
NPC_LICON      = 100
LI_LICON       = 80
LI_WIDTH       = 170
MCON_SIZE      = 170
MCON_PITCH     = 360
MET1_MCON      = 60
IMPLANT_DIFF   = 125
LVTN_GATE      = 180
NWELL_DIFF     = 180
FINGER_MAX     = 4000
MARGIN         = 400    # part edge to diffusion, keeps markers of neighbours apart

# stacked access point from met1 to met3
VIA1_SIZE      = 150
VIA2_SIZE      = 200
VIA3_SIZE      = 200
PAD1           = 320
PAD2           = 370
PAD3           = 330

# channel routing
STUB_WIDTH     = 330
STUB_PITCH     = 700
TRACK_WIDTH    = 300
TRACK_PITCH    = 500
TRACK_END      = 185

# poly resistor end, after the rpm geometry of the kit's generator
RES_END        = 2080
RES_SLOT       = 190
RES_SLOT_SPACE = 520
RES_RPM        = 200
RES_RPM_WIDTH  = 1270
RES_MARGIN     = 600    # part edge to rpm, for the 0.84 um rpm spacing

# MIM capacitor
MIM_PLATE      = 200    # met3 bottom plate around capm
MIM_VIA_INSET  = 300
MIM_VIA_PITCH  = 400
MIM_CLEAR      = 1400   # unrelated met3 to capm, Magic asks 1.34 um
MIM_SIDE       = 800    # part edge to capm, so neighbouring plates stay 1.4 um off
MIM_GAP        = 1200   # capm to capm in a column, over one plate


def snap(value):
    return int(round(value / GRID)) * GRID


def um(value):
    return snap(value * 1000.0)


# ============================================================================
# Drawing helpers
# ============================================================================

def rect(cell, layer, x0, y0, x1, y1, ledger=None):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                             layer=layer[0], datatype=layer[1]))
    if ledger is not None:
        ledger.append((layer, x1 - x0, y1 - y0))


def box(cell, layer, x, y, width, height, ledger=None):
    rect(cell, layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2, ledger)


def label(cell, text, metal, x, y):
    layer, texttype = LABELS[metal]
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer, texttype=texttype))


def spread(start, stop, size, pitch):
    """Centres of as many cuts of size and pitch as fit in start..stop, centred."""
    count = max(0, (stop - start - size) // pitch + 1)
    if count == 0:
        return []
    used = (count - 1) * pitch + size
    first = snap(start + (stop - start - used) / 2 + size / 2)
    return [first + index * pitch for index in range(count)]


def via_stack(cell, x, y, low, high, ledger=None):
    """Cuts and pads from metal low up to metal high, centred on x, y."""
    pads = {1: PAD1, 2: PAD2, 3: PAD3, 4: PAD3}
    cuts = {2: VIA1_SIZE, 3: VIA2_SIZE, 4: VIA3_SIZE}
    for metal in range(low, high + 1):
        box(cell, METALS[metal], x, y, pads[metal], pads[metal], ledger)
    for metal in range(low + 1, high + 1):
        box(cell, CUTS[metal], x, y, cuts[metal], cuts[metal])


@dataclass
class Pin:
    x: int
    y: int
    metal: int


@dataclass
class Part:
    cell: gdstk.Cell
    width: int
    bottom: int
    top: int
    pins: dict = field(default_factory=dict)
    wiring: dict = field(default_factory=dict)
    gate_li: tuple = ()


# ============================================================================
# Wiring capacitance estimate
# ============================================================================
# area (aF/um2) and fringe (aF/um) to substrate, from the first extraction
# style of the kit's Magic technology file

CAP_AREA      = {POLY: 106.13, LI: 36.99, MET1: 25.78, MET2: 17.5, MET3: 12.37, MET4: 8.42}
CAP_PERIMETER = {POLY: 55.27, LI: 40.70, MET1: 40.57, MET2: 37.76, MET3: 40.99, MET4: 36.68}


# met2 under a met3 plate on vss: overlap and substrate area, fringe to both
UNDER_PLATE_AREA      = 86.19 + 17.5
UNDER_PLATE_PERIMETER = 44.43 + 37.76


def ledger_ff(ledger):
    """Area and fringe capacitance of (layer, width, height) rectangles, in fF."""
    total = 0.0
    for layer, width, height in ledger:
        if layer == "under plate":
            total += UNDER_PLATE_AREA * width * height / 1e6 + UNDER_PLATE_PERIMETER * 2 * (width + height) / 1e3
        elif layer in CAP_AREA:
            total += CAP_AREA[layer] * width * height / 1e6 + CAP_PERIMETER[layer] * 2 * (width + height) / 1e3
    return total / 1000.0


# ============================================================================
# MOS transistor
# ============================================================================

def fingers(width):
    count = max(1, math.ceil(width / FINGER_MAX))
    while (width // count) % GRID or width % count:
        count += 1
        if count > 64:
            raise ValueError(f"no finger count splits W = {width} nm on the grid")
    return count


def mos(name, polarity, lvt, width, length, count=None, strap=False, dummy=False):
    """Fingers side by side; source bus below, drain bus above, gate pad right.

    The diffusion starts at y = 0. Pins d, g and s are met1 access points.
    With strap the source bus runs down to the row's tap rail and pin s is
    dropped; a dummy has drain and gate strapped there too, and no pins.
    """
    count = count or fingers(width)
    finger = width // count
    if finger < 420 or length < 150:
        raise ValueError(f"{name}: finger {finger} nm by {length} nm is under the kit minimum")
    cell = gdstk.Cell(name)
    wiring = {"d": [], "g": [], "s": []}
    pitch = SD_LENGTH + length
    diff_length = count * pitch + SD_LENGTH
    x0 = MARGIN
    columns = [x0 + index * pitch + SD_LENGTH // 2 for index in range(count + 1)]
    gates = [x0 + SD_LENGTH + index * pitch for index in range(count)]

    # diffusion, implant, threshold marker
    rect(cell, DIFF, x0, 0, x0 + diff_length, finger)
    implant = NSDM if polarity == "n" else PSDM
    rect(cell, implant, x0 - IMPLANT_DIFF, -IMPLANT_DIFF, x0 + diff_length + IMPLANT_DIFF, finger + IMPLANT_DIFF)
    if lvt:
        rect(cell, LVTN, x0 - LVTN_GATE, -LVTN_GATE, x0 + diff_length + LVTN_GATE, finger + LVTN_GATE)

    # source and drain stripes
    licons = spread(DIFF_LICON, finger - DIFF_LICON, LICON_SIZE, LICON_PITCH)
    if not licons:
        raise ValueError(f"{name}: finger {finger} nm holds no contact")
    li_bottom = licons[0] - LICON_SIZE // 2 - LI_LICON
    li_top = licons[-1] + LICON_SIZE // 2 + LI_LICON
    if li_top - li_bottom < 400:
        grow = (400 - (li_top - li_bottom)) // 2
        li_bottom, li_top = li_bottom - grow, li_top + grow
    mcons = spread(li_bottom, li_top, MCON_SIZE, MCON_PITCH)
    m1_bottom = mcons[0] - MCON_SIZE // 2 - MET1_MCON
    m1_top = mcons[-1] + MCON_SIZE // 2 + MET1_MCON

    source_bus = (-500, -180)
    gate_y = finger + 335
    drain_bus = (finger + 570, finger + 890)
    for index, x in enumerate(columns):
        terminal = wiring["s"] if index % 2 == 0 else wiring["d"]
        for y in licons:
            box(cell, LICON, x, y, LICON_SIZE, LICON_SIZE)
        rect(cell, LI, x - 85, li_bottom, x + 85, li_top, terminal)
        for y in mcons:
            box(cell, MCON, x, y, MCON_SIZE, MCON_SIZE)
        if index % 2 == 0:
            rect(cell, MET1, x - 115, source_bus[0], x + 115, m1_top, terminal)
        else:
            rect(cell, MET1, x - 115, m1_bottom, x + 115, drain_bus[1], terminal)

    # buses and pins
    source_x = columns[0]
    source_last = columns[::2][-1]
    drain_columns = columns[1::2]
    drain_x = max(drain_columns[-1], source_x + STUB_PITCH)
    gate_x = max(drain_x + STUB_PITCH, columns[-1] + 500)
    rect(cell, MET1, source_x - PAD1 // 2, source_bus[0], source_last + PAD1 // 2, source_bus[1], wiring["s"])
    drain_right = gate_x + PAD1 // 2 if dummy else drain_x + PAD1 // 2
    rect(cell, MET1, drain_columns[0] - PAD1 // 2, drain_bus[0], drain_right, drain_bus[1], wiring["d"])
    if strap or dummy:
        rect(cell, MET1, source_x - PAD1 // 2, TAP_RAIL[0], source_last + PAD1 // 2, source_bus[0])
    if dummy:
        rect(cell, MET1, gate_x - PAD1 // 2, TAP_RAIL[0], gate_x + PAD1 // 2, drain_bus[1])

    # gates, gate bar and gate contact
    # The bar contacts sit 0.25 um off the diffusion, since a poly contact
    # must clear the p+ implant around p diffusion (licon.9 with psdm.5a).
    bar_left, bar_right = gates[0], gates[-1] + length
    if bar_right - bar_left < LICON_SIZE + 2 * POLY_LICON:
        middle = (bar_left + bar_right) // 2
        bar_left = middle - (LICON_SIZE + 2 * POLY_LICON) // 2
        bar_right = bar_left + LICON_SIZE + 2 * POLY_LICON
    for x in gates:
        rect(cell, POLY, x, -POLY_ENDCAP, x + length, 0, wiring["g"])
        rect(cell, POLY, x, 0, x + length, finger)
        rect(cell, POLY, x, finger, x + length, finger + 170, wiring["g"])
    rect(cell, POLY, bar_left, finger + 170, bar_right, finger + 500, wiring["g"])
    bar_licons = spread(bar_left + POLY_LICON, bar_right - POLY_LICON, LICON_SIZE, LICON_PITCH)
    for x in bar_licons:
        box(cell, LICON, x, gate_y, LICON_SIZE, LICON_SIZE)
    rect(cell, NPC, bar_licons[0] - 85 - NPC_LICON, finger + 150, bar_licons[-1] + 85 + NPC_LICON, finger + 520)
    rect(cell, LI, bar_licons[0] - 85 - LI_LICON, finger + 250, gate_x + 85 + LI_LICON, finger + 420, wiring["g"])
    box(cell, MCON, gate_x, gate_y, MCON_SIZE, MCON_SIZE)
    box(cell, MET1, gate_x, gate_y, PAD1, PAD1, wiring["g"])

    pins = {"d": Pin(drain_x, sum(drain_bus) // 2, 1),
            "g": Pin(gate_x, gate_y, 1),
            "s": Pin(source_x, sum(source_bus) // 2, 1)}
    if strap:
        del pins["s"]
    if dummy:
        pins, wiring = {}, {}
    bottom = TAP_RAIL[0] if strap or dummy else -500
    gate_li = (bar_licons[0] - 85 - LI_LICON, finger + 250, gate_x + 85 + LI_LICON, finger + 420)
    return Part(cell, gate_x + MARGIN, bottom, drain_bus[1], pins, wiring, gate_li)


# ============================================================================
# Substrate and well taps
# ============================================================================

TAP_BOTTOM = -1200
TAP_TOP    = -790
TAP_RAIL   = (-1160, -830)


def tap_strip(cell, polarity, x0, x1, y):
    """A contacted tap along x0..x1; polarity n is an n-well tap."""
    rect(cell, TAP, x0, y + TAP_BOTTOM, x1, y + TAP_TOP)
    implant = NSDM if polarity == "n" else PSDM
    rect(cell, implant, x0 - IMPLANT_DIFF, y + TAP_BOTTOM - IMPLANT_DIFF, x1 + IMPLANT_DIFF, y + TAP_TOP + IMPLANT_DIFF)
    middle = y + (TAP_BOTTOM + TAP_TOP) // 2
    for x in spread(x0 + 120, x1 - 120, LICON_SIZE, LICON_PITCH):
        box(cell, LICON, x, middle, LICON_SIZE, LICON_SIZE)
    rect(cell, LI, x0 + 40, y + TAP_RAIL[0], x1 - 40, y + TAP_RAIL[1])
    for x in spread(x0 + 100, x1 - 100, MCON_SIZE, MCON_PITCH):
        box(cell, MCON, x, middle, MCON_SIZE, MCON_SIZE)
    rect(cell, MET1, x0 + 40, y + TAP_RAIL[0], x1 - 40, y + TAP_RAIL[1])
    return middle


# ============================================================================
# Poly resistor
# ============================================================================

def resistor(name, width, length):
    """res_high_po bar along x; pins a and b on met1 over the two heads.

    The drawn 66/13 marker is exactly the schematic length, which is what
    Magic extracts (the body plus the 0.08 um contact surrounds).
    """
    if width < 370:
        raise ValueError(f"{name}: res_high_po under 0.37 um holds no contact row")
    cell = gdstk.Cell(name)
    total = 2 * RES_END + length
    rpm_side = max(RES_RPM, snap((RES_RPM_WIDTH - width) / 2 + GRID))
    x0 = RES_MARGIN + RES_RPM
    wiring = {"a": [], "b": []}
    rect(cell, POLY, x0, 0, x0 + RES_END, width, wiring["a"])
    rect(cell, POLY, x0 + RES_END, 0, x0 + RES_END + length, width)
    rect(cell, POLY, x0 + RES_END + length, 0, x0 + total, width, wiring["b"])
    rect(cell, POLYRES, x0 + RES_END, 0, x0 + RES_END + length, width)
    rect(cell, RPM, x0 - RES_RPM, -rpm_side, x0 + total + RES_RPM, width + rpm_side)
    rect(cell, PSDM, x0 - 110, -110, x0 + total + 110, width + 110)
    rect(cell, NPC, x0 - 95, -95, x0 + total + 95, width + 95)

    # Head contacts are 2 um slots along the bar, as the kit asks of
    # precision resistor contacts.
    slots = spread(80, width - 80, RES_SLOT, RES_SLOT + RES_SLOT_SPACE)
    pins = {}
    heads = {"a": (x0, x0 + RES_END + 80, x0 + 80),
             "b": (x0 + total - RES_END - 80, x0 + total, x0 + total - RES_END)}
    for key, (li_x0, li_x1, slot_x0) in heads.items():
        for y in slots:
            rect(cell, LICON, slot_x0, y - RES_SLOT // 2, slot_x0 + 2000, y + RES_SLOT - RES_SLOT // 2)
        rect(cell, LI, li_x0, 0, li_x1, width, wiring[key])
        for x in spread(li_x0 + 100, li_x1 - 100, MCON_SIZE, MCON_PITCH):
            for y in spread(100, width - 100, MCON_SIZE, MCON_PITCH):
                box(cell, MCON, x, y, MCON_SIZE, MCON_SIZE)
        rect(cell, MET1, li_x0 + 30, 30, li_x1 - 30, width - 30, wiring[key])
        pins[key] = Pin(snap((li_x0 + li_x1) / 2), snap(width / 2), 1)
    return Part(cell, x0 + total + RES_RPM + RES_MARGIN, -rpm_side, width + rpm_side, pins, wiring)


# ============================================================================
# MIM capacitor column
# ============================================================================

def mim(name, width, length, count=1):
    """count cap_mim_m3_1 units of one top net stacked on one met3 plate.

    The top plates share one met4 sheet that comes down to a met3 island
    clear of the capacitors, pin top. The plate is the bottom terminal and
    reaches its net through whatever met3 joins the top edge, which lies
    MIM_PLATE above part height less MIM_CLEAR.
    """
    cell = gdstk.Cell(name)
    wiring = {"top": []}
    x0 = MIM_SIDE
    pitch = length + MIM_GAP
    height = (count - 1) * pitch + length
    rect(cell, MET3, x0 - MIM_PLATE, -MIM_PLATE, x0 + width + MIM_PLATE, height + MIM_PLATE)
    xs = spread(x0 + MIM_VIA_INSET, x0 + width - MIM_VIA_INSET, VIA3_SIZE, MIM_VIA_PITCH)
    ys = []
    for unit in range(count):
        y0 = unit * pitch
        rect(cell, CAPM, x0, y0, x0 + width, y0 + length)
        ys += spread(y0 + MIM_VIA_INSET, y0 + length - MIM_VIA_INSET, VIA3_SIZE, MIM_VIA_PITCH)
    for x in xs:
        for y in ys:
            box(cell, VIA3, x, y, VIA3_SIZE, VIA3_SIZE)
    rect(cell, MET4, xs[0] - 165, ys[0] - 165, xs[-1] + 165, ys[-1] + 165)

    # top plate down on met4 to an island clear of the capacitor
    top_x = x0 + width - MIM_PLATE - STUB_PITCH // 2
    island_y = -MIM_CLEAR - PAD3 // 2
    rect(cell, MET4, top_x - 300, island_y - PAD3 // 2, top_x + 300, ys[0], wiring["top"])
    box(cell, VIA3, top_x, island_y, VIA3_SIZE, VIA3_SIZE)
    box(cell, MET3, top_x, island_y, PAD3 + 60, PAD3, wiring["top"])

    if top_x - (x0 - MIM_PLATE) < STUB_PITCH:
        raise ValueError(f"{name}: MIM unit too narrow for its pin")
    pins = {"top": Pin(top_x, island_y, 3)}
    return Part(cell, x0 + width + MIM_SIDE, island_y - PAD3 // 2, height + MIM_CLEAR, pins, wiring)


def plate_edge(part):
    """x span and top y of a MIM column's bottom plate."""
    return MIM_SIDE - MIM_PLATE, part.width - MIM_SIDE + MIM_PLATE, part.top - MIM_CLEAR + MIM_PLATE
