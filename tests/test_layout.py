# ----------------------------------------------------------------------------
# test_layout.py    netlist reading, drawn geometry and net capacitance
# ----------------------------------------------------------------------------
import sys
from collections import defaultdict

import gdstk
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))

import cells           # noqa: E402
import devices as dv   # noqa: E402
import floorplan       # noqa: E402
import netcap          # noqa: E402
import netlist         # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
SIZES = "ad=1 as=1 pd=1 ps=1"

PAIR = f"""\
* pair with degeneration and a mirror load
.subckt half vdd vss a b g
xm a g b vss {NFET} w=2 l=1 {SIZES}
.ends half
.subckt top vdd vss inp inn out
+ tail
xin1 d1 inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 {SIZES}
xin2 out inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 {SIZES}
xr1 s1 tail vss sky130_fd_pr__res_high_po w=1 l=1
xr2 s2 tail vss sky130_fd_pr__res_high_po w=1 l=1
xp1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 {SIZES}
xp2 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 {SIZES}
xt tail vss vss vss {NFET} w=2 l=1 {SIZES}
xh vdd vss x y vdd half
cw_out out vss 5f
.ends top
"""


def read(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return netlist.read_subckts([path])


def area(cell, layer):
    flat = cell.copy(cell.name + "_flat")
    flat.flatten()
    return sum(p.area() for p in flat.polygons if (p.layer, p.datatype) == layer)


def overlap(cell, first, second):
    flat = cell.copy(cell.name + "_and")
    flat.flatten()
    a = [p for p in flat.polygons if (p.layer, p.datatype) == first]
    b = [p for p in flat.polygons if (p.layer, p.datatype) == second]
    return sum(p.area() for p in gdstk.boolean(a, b, "and"))


# ============================================================================
# Netlist
# ============================================================================

def test_flatten_names_hierarchy_and_drops_wire_loads(tmp_path):
    subckts = read(tmp_path, PAIR)
    assert subckts["top"].ports == ["vdd", "vss", "inp", "inn", "out", "tail"]
    devices = {d.name: d for d in netlist.flatten(subckts, "top")}
    assert "xh/xm" in devices and "cw_out" not in devices
    assert devices["xh/xm"].nodes == ["x", "vdd", "y", "vss"]
    assert devices["xin1"].params["w"] == pytest.approx(4.0)
    schematic = tmp_path / "out.spice"
    netlist.write_schematic(schematic, subckts, "top", "a test")
    assert "cw_out" not in schematic.read_text()
    assert ".subckt half" in schematic.read_text()


@pytest.mark.parametrize("text, message", [
    (".subckt top a\nx1 a missing\n.ends top\n", "no .subckt missing"),
    (f".subckt c a b\nxm a b a a {NFET} w=1 l=1\n.ends c\n.subckt top a\nx1 a c\n.ends top\n",
     "1 nodes for 2 ports"),
    (".subckt top a\nv1 a 0 1\n.ends top\n", "no layout for this element"),
    (".subckt top a\nc1 a 0 1p\n.ends top\n", "no layout for this element"),
    (f".subckt top a\nxm a a a a {NFET} w=1 l=1 m=2\n.ends top\n", "multiplier"),
    (".subckt top a\nx1 a top\n", "has no .ends"),
    ("+ a b\n", "continuation"),
])
def test_garbled_netlists_fail(tmp_path, text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.flatten(read(tmp_path, text), "top")


def test_numbers_take_spice_suffixes():
    assert netlist.number("13.1") == pytest.approx(13.1)
    assert netlist.number("5f") == pytest.approx(5e-15, abs=1e-18)
    assert netlist.number("2meg") == pytest.approx(2e6)
    with pytest.raises(netlist.NetlistError):
        netlist.number("w")


# ============================================================================
# Devices
# ============================================================================

@pytest.mark.parametrize("width, length, count", [(8000, 1000, 2), (420, 150, 1), (2500, 500, 1)])
def test_gate_area_is_w_times_l(width, length, count):
    part = dv.mos(f"m{width}_{length}", "n", False, width, length)
    assert dv.fingers(width) == count
    gate = overlap(part.cell, dv.POLY, dv.DIFF)
    assert gate == pytest.approx(width * length / 1e6, rel=1e-6)
    xs = sorted(pin.x for pin in part.pins.values())
    assert min(b - a for a, b in zip(xs, xs[1:])) >= dv.STUB_PITCH


def test_lvt_marker_only_on_lvt():
    assert area(dv.mos("lvt", "n", True, 1000, 500).cell, dv.LVTN) > 0
    assert area(dv.mos("svt", "p", False, 1000, 500).cell, dv.LVTN) == 0


def test_resistor_body_is_w_by_l():
    part = dv.resistor("r", 2000, 1840)
    assert area(part.cell, dv.POLYRES) == pytest.approx(2.0 * 1.84, rel=1e-6)
    assert abs(part.pins["a"].x - part.pins["b"].x) > 1840


def test_mim_column_holds_count_units():
    part = dv.mim("c", 6200, 6200, 7)
    assert area(part.cell, dv.CAPM) == pytest.approx(7 * 6.2 * 6.2, rel=1e-6)
    assert list(part.pins) == ["top"] and part.pins["top"].metal == 3
    x0, x1, plate_top = dv.plate_edge(part)
    assert x1 - x0 == 6200 + 2 * dv.MIM_PLATE


def test_too_small_devices_fail():
    with pytest.raises(ValueError):
        dv.mos("tiny", "n", False, 300, 150)
    with pytest.raises(ValueError):
        dv.resistor("thin", 300, 1000)


def test_strapped_source_reaches_the_rail_and_loses_its_pin():
    part = dv.mos("strap", "n", False, 2000, 500, strap=True)
    assert sorted(part.pins) == ["d", "g"]
    assert part.bottom == dv.TAP_RAIL[0]
    dummy = dv.mos("dummy", "p", True, 1500, 350, dummy=True)
    assert dummy.pins == {} and dummy.wiring == {}


def test_wiring_estimate_of_a_known_rectangle():
    # 1 um by 100 um of met2: 17.5 aF/um2 on 100 um2 and 37.76 aF/um on 202 um
    assert dv.ledger_ff([(dv.MET2, 1000, 100000)]) == pytest.approx(1.75 + 7.628, rel=1e-3)
    assert dv.ledger_ff([(dv.NWELL, 1000, 100000)]) == 0.0


# ============================================================================
# Placement and routing
# ============================================================================

def test_pair_is_common_centroid_and_mirror_has_end_dummies(tmp_path):
    devices = netlist.flatten(read(tmp_path, PAIR), "top")
    items = floorplan.mos_items(devices, floorplan.Parts("t"))
    pair = next(item for item in items if item.kind == "pair")
    assert [member.name for member in pair.members] == [
        "xin1_dummy0", "xin1_a", "xin2_a", "xin2_b", "xin1_b", "xin1_dummy1"]
    assert all(member.part.width == pair.members[1].part.width for member in pair.members[1:-1])
    mirror = next(item for item in items if item.kind == "array")
    assert [member.nets.get("d") for member in mirror.members] == [None, "d1", "out", None]
    assert mirror.members[0].part.pins == {} and mirror.members[-1].part.pins == {}
    # the diode and its copy share one gate strip, so one gate pin is routed
    assert mirror.gate_strip
    routed = [key for member in mirror.members for key, _ in floorplan.routed_pins(member)]
    assert routed.count("g") == 1


def test_wide_array_is_cut_into_pieces_with_their_own_dummies(tmp_path):
    text = ".subckt top vdd vss g a b c d\n" + "".join(
        f"x{n} {n} g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 {SIZES}\n" for n in "abcd") + \
        "xd g g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 " + SIZES + "\n.ends top\n"
    devices = netlist.flatten(read(tmp_path, text), "top")
    whole = floorplan.mos_items(devices, floorplan.Parts("w"))
    pieces = floorplan.mos_items(devices, floorplan.Parts("p"), max_width=whole[0].width // 2)
    assert len(whole) == 1 and len(pieces) >= 2
    for piece in pieces:
        assert piece.members[0].nets == {} and piece.members[-1].nets == {}
    drains = [m.nets["d"] for piece in pieces for m in piece.members[1:-1]]
    assert sorted(drains) == sorted(m.nets["d"] for m in whole[0].members[1:-1])


@pytest.mark.parametrize("stated", [1, 3])
def test_finger_count_must_be_the_drawn_one(tmp_path, stated):
    # W = 8 um is drawn as two fingers of 4 um, and the pair halves of the
    # fixture are one finger each
    text = (f".subckt top vdd vss g a\nxa a g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf={stated} "
            f"{SIZES}\n.ends top\n")
    devices = netlist.flatten(read(tmp_path, text), "top")
    with pytest.raises(netlist.NetlistError, match="2 fingers drawn"):
        floorplan.mos_items(devices, floorplan.Parts("f"))


def test_replica_columns_mirror_the_core_columns(tmp_path):
    units = "".join(f"xc{net}{i} {net} vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2\n"
                    for net in ("c1", "c2", "r1", "r2") for i in range(4))
    subckts = read(tmp_path, f".subckt top vss c1 c2 r1 r2\n{units}.ends top\n")
    items = floorplan.mim_items(netlist.flatten(subckts, "top"), floorplan.Parts("m"), 2,
                                [("c1", "r1"), ("c2", "r2")])
    order = [item.members[0].nets["top"] for item in items]
    assert order == ["c1", "c1", "c2", "c2", "r2", "r2", "r1", "r1"]
    assert order[::-1] == [{"c1": "r1", "c2": "r2", "r1": "c1", "r2": "c2"}[net] for net in order]


def test_unequal_capacitor_pair_fails(tmp_path):
    units = "xa c1 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2\nxb r1 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2\n" \
        "xc r1 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2\n"
    subckts = read(tmp_path, f".subckt top vss c1 r1\n{units}.ends top\n")
    with pytest.raises(netlist.NetlistError, match="differ in units"):
        floorplan.mim_items(netlist.flatten(subckts, "top"), floorplan.Parts("m"), 7, [("c1", "r1")])


BRIDGE = f"""\
* an anchor, a leg on its line, a phase-lead device and its capacitor
.subckt big vdd vss in out line
{"".join(f"xm{i} out in s{i} vss {NFET} w=1 l=1 {SIZES}" + chr(10) for i in range(5))}
{"".join(f"xd{i} line line vss vss {NFET} w=1 l=1 {SIZES}" + chr(10) for i in range(5))}
.ends big
.subckt leg vdd vss o g
xl o g vss vss {NFET} w=1 l=1 {SIZES}
.ends leg
.subckt top vdd vss in out node cap o
xbig vdd vss in out line big
xleg vdd vss o line leg
xrz node vss cap vss {NFET} w=1 l=0.5 {SIZES}
xc cap vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
.ends top
"""


def test_bays_take_legs_bridge_and_passives(tmp_path):
    subckts = read(tmp_path, BRIDGE)
    groups = floorplan.groups_of(netlist.flatten(subckts, "top"), subckts, "top", ["node"])
    assert sorted(groups) == ["bridge", "passives", "xbig"]
    assert {d.name.split("/")[0] for d in groups["xbig"].devices} == {"xbig", "xleg"}
    assert [d.name for d in groups["bridge"].devices] == ["xrz"]
    assert [d.name for d in groups["passives"].devices] == ["xc"]


def test_ballast_adds_what_was_asked():
    part = dv.mim("b", 6200, 6200, 7)
    row = floorplan.Row("mim", [floorplan.Item("mim", "mim", 0, [floorplan.Placed(part, {"top": "r"}, "c")])])
    ledger = defaultdict(list)
    floorplan.draw_ballast(gdstk.Cell("ballast"), row, {"r": 20.0}, ledger)
    assert dv.ledger_ff(ledger["r"]) == pytest.approx(20.0, rel=0.05)
    ledger = defaultdict(list)
    floorplan.draw_ballast(gdstk.Cell("ballast_big"), row, {"r": 1e4}, ledger)
    assert dv.ledger_ff(ledger["r"]) < 1e3


def test_tracks_never_overlap_and_halo_nets_keep_neighbours_free():
    intervals = [(0, 1000, "a"), (400, 2000, "b"), (1600, 3000, "c"), (2600, 2700, "d")]
    tracks, count = floorplan.assign_halo_tracks(intervals, 500, set())
    assert count == 2
    for left, right, net in intervals:
        for other_left, other_right, other in intervals:
            if net < other and tracks[net] == tracks[other]:
                assert right + 500 <= other_left or other_right + 500 <= left
    tracks, count = floorplan.assign_halo_tracks(intervals, 500, {"b"})
    for left, right, net in intervals:
        if net != "b" and abs(tracks[net] - tracks["b"]) == 1:
            assert right + 500 <= 400 or 2000 + 500 <= left


def test_whole_cell_draws_every_device(tmp_path):
    subckts = read(tmp_path, PAIR)
    devices = netlist.flatten(subckts, "top")
    library, top, placements, ledger, ballast = floorplan.draw("top", devices, subckts, cells.plan())
    drawn = sum(len(row.placed) for p in placements.values() for row in p.bay.rows)
    assert drawn == len(devices) + 4 + 2
    labels = {label.text for label in top.labels}
    assert labels == set(subckts["top"].ports)
    assert ballast == {}


# ============================================================================
# Extracted capacitance per net
# ============================================================================

EXTRACTED = """\
* core, extracted by Magic
.subckt cell a b vss
X0 a vss sky130_fd_pr__cap_mim_m3_1 l=6.2 w=6.2
X1 a vss sky130_fd_pr__cap_mim_m3_1 l=6.2 w=6.2
X2 b a vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=1
Cw0 a b 2e-15
Cw1 a vss 10f
Cw2 b vss 3.5e-15
.ends cell
"""


def test_netcap_sums_each_net_both_ways(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(EXTRACTED)
    totals, pairs, units = netcap.read(path)
    assert totals["a"] == pytest.approx(12.0)
    assert totals["b"] == pytest.approx(5.5)
    assert totals["vss"] == pytest.approx(13.5)
    assert pairs["a"]["b"] == pytest.approx(2.0) and pairs["b"]["a"] == pytest.approx(2.0)
    assert units == {"a": 2}
    text = netcap.table(totals, pairs, units, ["a"], 4.0)
    assert "12.0" in text and "4.0" in text


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace("Cw1 a vss 10f", "Cw1 a vss"), "no value"),
    (EXTRACTED.replace("10f", "-10f"), "negative"),
    (EXTRACTED.replace("10f", "tenf"), "not a number"),
    ("* empty\n", "0 subcircuits"),
    (EXTRACTED + EXTRACTED.replace("cell", "other"), "2 subcircuits"),
    (".subckt cell a\nX0 a a a a sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends cell\n", "no wiring"),
])
def test_netcap_refuses_garbled_netlists(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match=message):
        netcap.read(path)


def test_netcap_asks_for_a_net_it_does_not_have(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(EXTRACTED)
    totals, pairs, units = netcap.read(path)
    with pytest.raises(netlist.NetlistError, match="carries no capacitance"):
        netcap.table(totals, pairs, units, ["nowhere"], 0.0)
