# ----------------------------------------------------------------------------
# test_model.py    model equations, search and inputs
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, biquad, replica, search
from model.netlist import read_subcircuit, rename
from model.tables import CodeTable, ModelError, code_table, need, read_figures

CASES = Path(__file__).parent / "cases"
GM, C = 100e-6, 1.6e-12


def core(**changes):
    values = dict(gm1=GM, gm2=GM, gm3=GM, c1=C, c2=C)
    values.update(changes)
    return biquad.Core(**values)


# ============================================================================
# Biquad
# ============================================================================

def test_ideal_biquad():
    assert biquad.f0(core()) == pytest.approx(GM / (2 * math.pi * C), rel=1e-12)
    assert biquad.q(core()) == pytest.approx(1.0, rel=1e-12)
    assert biquad.q(core(gm2=GM / 2)) == pytest.approx(2.0, rel=1e-12)


def test_unequal_capacitors():
    # w0 = gm / sqrt(C1 C2) and Q = sqrt(C1 / C2) at k of 1
    assert biquad.f0(core(c1=2 * C)) == pytest.approx(GM / (2 * math.pi * C * math.sqrt(2)), rel=1e-12)
    assert biquad.q(core(c1=2 * C)) == pytest.approx(math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("delay", [0.5e-9, -0.5e-9])
def test_damping_delay_moves_f0_by_first_order(delay):
    w0 = GM / C
    shifted = biquad.first_order_f0_factor(core(tau2=delay))
    assert shifted == pytest.approx(1 + w0 * delay / 2, rel=1e-12)
    assert (biquad.f0(core(tau2=delay)) > biquad.f0(core())) == (delay > 0)


def test_lead_cancels_damping_delay():
    assert biquad.first_order_f0_factor(core(tau2=1e-9, tauz1=1e-9)) == pytest.approx(1.0, abs=1e-15)


def test_loop_delay_raises_q():
    w0 = GM / C
    delay = 1e-9
    assert biquad.q(core(tau1=delay / 2, tau3=delay / 2)) == pytest.approx(1 / (1 - w0 * delay), rel=1e-12)


def test_second_order_term():
    # a loop delay alone lowers f0 by (w0 T)^2 / 4
    w0 = GM / C
    loop = 3e-9
    factor = biquad.second_order_f0_factor(core(tau1=loop / 2, tau3=loop / 2))
    assert factor == pytest.approx(1 - w0 ** 2 * loop ** 2 / 4, rel=1e-12)


@pytest.mark.parametrize("delays, limit", [
    (dict(tau1=0.5e-9, tau3=0.5e-9), 1e-4), (dict(tau2=0.8e-9), 1e-4), (dict(tauz1=0.8e-9), 1e-4),
    (dict(tauz2=0.8e-9), 1e-4), (dict(tau1=1e-9, tau2=1.3e-9, tau3=1e-9, tauz1=0.7e-9, tauz2=1.1e-9), 3e-4),
])
@pytest.mark.parametrize("gm2", [GM, GM / 2])
def test_formulas_follow_exact_root_to_third_order(delays, limit, gm2):
    # w0 times one delay is 0.05 to 0.06 here, where a second-order term
    # missing or of the wrong sign leaves 2e-4 or more
    shaped = core(gm2=gm2, **delays)
    f0, _ = biquad.exact_pole(shaped)
    assert biquad.f0(shaped) / f0 - 1 == pytest.approx(0.0, abs=limit)


def test_pickups_in_ideal_biquad():
    # w0^2 = gm1 gm3 (1 - p1 - p2) / (C1 C2), k w0 C1 = gm2 (1 - p1) - gm3 p1 + gm1 p2 C1 / C2
    picked = core(pickup1=0.01, pickup2=0.03)
    w0 = GM / C * math.sqrt(0.96)
    assert biquad.f0(picked) == pytest.approx(w0 / (2 * math.pi), rel=1e-12)
    assert biquad.q(picked) == pytest.approx(w0 * C / (GM * 1.01), rel=1e-12)
    f0, quality = biquad.exact_pole(picked)
    assert f0 == pytest.approx(w0 / (2 * math.pi), rel=1e-9)
    assert quality == pytest.approx(w0 * C / (GM * 1.01), rel=1e-9)


def test_pickups_with_delays_follow_exact_root():
    picked = core(pickup1=0.008, pickup2=0.012, tau1=1e-9, tau2=1.3e-9, tau3=1e-9, tauz1=0.7e-9, tauz2=1.1e-9)
    f0, _ = biquad.exact_pole(picked)
    assert biquad.f0(picked) / f0 - 1 == pytest.approx(0.0, abs=3e-4)


def test_pickups_leaving_no_input_fail():
    with pytest.raises(ValueError):
        biquad.f0(core(pickup1=0.6, pickup2=0.4))


def test_exact_pole_without_delays():
    for gm2 in (GM, GM / 2, 2 * GM):
        f0, quality = biquad.exact_pole(core(gm2=gm2))
        assert f0 == pytest.approx(GM / (2 * math.pi * C), rel=1e-9)
        assert quality == pytest.approx(GM / gm2, rel=1e-9)


def test_exact_pole_follows_first_order_for_small_delay():
    small = core(tau2=0.05e-9)
    f0, _ = biquad.exact_pole(small)
    assert f0 / biquad.f0(core()) - 1 == pytest.approx(biquad.first_order_f0_factor(small) - 1, rel=0.02)


def test_undamped_biquad_fails():
    with pytest.raises(ValueError):
        biquad.q(core(tau1=10e-9, tau3=10e-9))


def test_sensitivities_of_ideal_biquad():
    result = biquad.sensitivities(core())
    assert result["gm1"] == pytest.approx(0.5, abs=1e-6)
    assert result["c2"] == pytest.approx(-0.5, abs=1e-6)
    assert result["gm2"] == pytest.approx(0.0, abs=1e-6)


# ============================================================================
# Search
# ============================================================================

@pytest.mark.parametrize("target", [0.2, 9.5, 26.0, 26.7, 31.99, 32.0, 47.3, 62.9])
def test_search_ends_at_floor(target):
    code = search.search(lambda trial: trial > target)
    assert code == search.raised(math.floor(target))
    if target < 19:
        assert search.running_point(code) - target == pytest.approx(math.floor(target) + 0.5 - target)
        assert abs(search.running_point(code) - target) <= 0.5


@pytest.mark.parametrize("found, final", [
    (0, 0), (18, 18), (19, 19), (23, 23), (24, 25), (27, 28), (29, 30), (30, 32),
    (41, 44), (42, 46), (57, 63), (62, 63), (63, 63),
])
def test_raise_after_search(found, final):
    assert search.raised(found) == final


def test_search_trial_order():
    trials = []
    search.search(lambda trial: trials.append(trial) or trial > 26.4)
    assert trials == [32, 16, 24, 28, 26, 27]


def test_search_rails():
    assert search.search(lambda trial: True) == 0
    assert search.search(lambda trial: False) == 63


@pytest.mark.parametrize("target", [9.5, 26.7, 41.3, 62.9])
def test_found_is_floor_and_search_raises_it(target):
    assert search.found(lambda trial: trial > target) == math.floor(target)
    assert search.search(lambda trial: trial > target) == search.raised(math.floor(target))


def test_search_trials_see_no_raise():
    trials = []
    search.search(lambda trial: trials.append(trial) or trial > 41.3)
    assert trials == [32, 48, 40, 44, 42, 41]


# ============================================================================
# Replica reading and comparator threshold
# ============================================================================

def cubic_decision(code):
    offset = code - 41.95
    return 1e-3 * (12 * offset + 0.05 * offset ** 2 - 0.0005 * offset ** 3)


def test_ramp_reading_follows_a_cubic():
    codes = np.arange(4, 64, 4, dtype=float)
    values = np.array([cubic_decision(code) for code in codes])
    for code in (4, 5, 19, 41, 42, 43, 59, 60):
        assert bench.ramp_reading(codes, values, code) == pytest.approx(cubic_decision(code), abs=1e-9)


def test_ramp_table_sums_both_capacitors():
    figures = {"rise_code16_mv": -30.0, "fall_code16_mv": -20.0, "rise_code8_mv": -80.0, "fall_code8_mv": -60.0,
               "rise_code32_mv": 12.0, "fall_code32_mv": 3.0, "rise_code24_mv": -9.0, "fall_code24_mv": 4.0,
               "rise": 1.2, "fall": 0.6}
    codes, values = bench.ramp_table(figures)
    assert list(codes) == [8, 16, 24, 32]
    assert list(values) == pytest.approx([-0.140, -0.050, -0.005, 0.015], abs=1e-12)


@pytest.mark.parametrize("drop", ["rise_code32_mv", "fall_code24_mv"])
def test_ramp_table_needs_both_capacitors_at_four_codes(drop):
    figures = {f"{side}_code{code}_mv": 1.0 for side in ("rise", "fall") for code in (8, 16, 24, 32)}
    del figures[drop]
    with pytest.raises(ModelError):
        bench.ramp_table(figures)


def reading_model(threshold):
    model = bench.Model.__new__(bench.Model)
    model.threshold = threshold
    model.linear = {code: (cubic_decision(code), 0.0, 0.0) for code in range(64)}
    return model


@pytest.mark.parametrize("threshold, offset, code", [(0.0, 0.0, 41), (2.9e-3, 0.0, 42), (2.9e-3, -2.9e-3, 41),
                                                     (-2.9e-3, 2.9e-3, 41), (0.0, 2.9e-3, 42)])
def test_comparator_threshold_moves_the_code(threshold, offset, code):
    # the decision at 42 is +0.6 mV, so a threshold of 2.9 mV keeps the bit
    assert cubic_decision(42) == pytest.approx(0.6e-3, abs=1e-6)
    assert reading_model(threshold).calibrate(offset) == search.raised(code)


# ============================================================================
# Replica
# ============================================================================

def flat_replica(current, capacitance=1.6e-12):
    voltage = np.linspace(0.3, 1.5, 13)
    return replica.Replica(voltage, np.full(13, current), np.full(13, -current),
                           capacitance, capacitance, 160e-9, 0.6, 1.2)


def test_constant_current_ramp():
    # 6 uA into 1.6 pF for 320 ns rises 1.2 V
    rise, fall = replica.end_levels(flat_replica(3e-6))
    assert rise == pytest.approx(0.6 + 3e-6 * 320e-9 / 1.6e-12, rel=1e-9)
    assert fall == pytest.approx(1.2 - 3e-6 * 320e-9 / 1.6e-12, rel=1e-9)


def test_swap_lag_shortens_second_half():
    # a 2 ns lag takes 4 ns of full current off the second half of each ramp
    lagged = flat_replica(3e-6)
    lagged.swap_lag = 2e-9
    rise, fall = replica.end_levels(lagged)
    assert rise == pytest.approx(0.6 + 3e-6 * 316e-9 / 1.6e-12, rel=1e-9)
    assert fall == pytest.approx(1.2 - 3e-6 * 316e-9 / 1.6e-12, rel=1e-9)


def test_decision_sign():
    exact = 0.6 * 1.6e-12 / 320e-9
    assert replica.reads_high(flat_replica(exact * 1.01))
    assert not replica.reads_high(flat_replica(exact * 0.99))
    assert not replica.reads_high(flat_replica(exact * 1.01), offset=0.05)


def test_copy_gains_in_both_halves():
    exact = 0.6 * 1.6e-12 / 320e-9
    nominal, plus, minus = replica.linearised(flat_replica(exact))
    assert nominal == pytest.approx(0.0, abs=1e-9)
    assert plus == pytest.approx(0.6, rel=1e-6)
    assert minus == pytest.approx(0.6, rel=1e-6)


def test_ramp_off_table_fails():
    with pytest.raises(ValueError):
        replica.end_levels(flat_replica(20e-6))


def test_start_levels_through_reset_switches():
    # 3 uA through 2 kohm settles 6 mV off each reference, with RC = 3.2 ns
    # against a 20 ns overlap
    start = flat_replica(3e-6)
    start.reset_rise = start.reset_fall = 2e3
    start.overlap = 20e-9
    settled = 6e-3 * (1 - math.exp(-20e-9 / 3.2e-9))
    rise, fall = replica.end_levels(start)
    ramp = 3e-6 * 320e-9 / 1.6e-12
    assert rise == pytest.approx(0.6 + settled + ramp, rel=1e-9)
    assert fall == pytest.approx(1.2 - settled - ramp, rel=1e-9)


def test_copy_read_past_its_switches():
    # a copy with 0.1 uS/uA of output conductance, 4 uA at 0.9 V, behind 10 kohm
    voltage = np.linspace(0.3, 1.5, 13)
    up = 4e-6 * (1 - 0.1 * (voltage - 0.9))
    path = flat_replica(3e-6)
    path.current_up = up
    path.path_voltage = voltage
    path.path_resistance = np.full(13, 1e4)
    assert replica.copy_level(path, 0.9, up, 1.0) == pytest.approx(0.94, rel=1e-9)
    assert replica.copy_current(path, 0.9, up, 1.0) == pytest.approx(4e-6 * (1 - 0.1 * 0.04), rel=1e-9)
    # a sinking copy sits below its capacitor
    assert replica.copy_level(path, 0.9, -up, 1.0) == pytest.approx(0.86, rel=1e-9)


def test_copy_nodes_jump_at_the_swap():
    # Cr at 0.9 V and Cr2 at 1.0 V at the swap: the copy that joins Cr falls
    # 0.1 V and gives 50 fF x 0.1 V to it, the one that joins Cr2 rises and
    # takes as much from Cr2
    jump = flat_replica(3e-6)
    jump.vthr = 1.3
    jump.node_rise = jump.node_fall = 50e-15
    rise, fall = replica.end_levels(jump)
    ramp = 3e-6 * 320e-9 / 1.6e-12
    step = 50e-15 * 0.1 / 1.6e-12
    assert rise == pytest.approx(0.6 + ramp + step, rel=1e-9)
    assert fall == pytest.approx(1.3 - ramp - step, rel=1e-9)


# ============================================================================
# Block figures
# ============================================================================

def test_power_law_table():
    codes = [0, 16, 32, 48, 63]
    table = CodeTable(codes, [(5 + code) ** 0.6 for code in codes], 5)
    for point in (7.5, 26.5, 40.0, 63.5):
        assert table(point) == pytest.approx((5 + point) ** 0.6, rel=1e-9)


def test_figures_read_and_matched():
    figures = read_figures("Circuit: x\ngm1_code16_us = 87.9\ngm1_code32_us = 127.4\n", "log")
    table = code_table(figures, r"gm1_code(\d+)_us", 5, "log")
    assert table(32) == pytest.approx(127.4)
    assert need(figures, "gm1_code16_us", "log") == pytest.approx(87.9)


@pytest.mark.parametrize("text", ["gm1_code16_us = 8x7\n", "gm1_code16_us = nan\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(ModelError):
        read_figures(text, "log")


def test_missing_figure_fails():
    figures = read_figures("gm1_code16_us = 87.9\n", "log")
    with pytest.raises(ModelError):
        need(figures, "tau1_code16_ns", "log")
    with pytest.raises(ModelError):
        code_table(figures, r"gm1_code(\d+)_us", 5, "log")


# ============================================================================
# Extracted netlist
# ============================================================================

def test_netlist_capacitances():
    core_netlist = read_subcircuit((CASES / "model_core.spice").read_text(), "core", "case")
    # in fF, since approx's absolute floor of 1e-12 would pass any value in F
    assert core_netlist.wiring_capacitance("v1") * 1e15 == pytest.approx(53 + 3.5)
    assert core_netlist.wiring_capacitance("c1top") * 1e15 == pytest.approx(3.5 + 120)
    assert core_netlist.mim_units("cr") == [(6.2, 6.2)] * 3
    lead = [device for device in core_netlist.touching(["c1top"]) if "pfet" in device.model]
    assert rename(lead[0], {"c1top", "v1", "vdd"}, "vss").split()[1:5] == ["c1top", "vss", "v1", "vdd"]


def node_core(text=None):
    return read_subcircuit(text or (CASES / "model_nodes.spice").read_text(), "core", "case")


def test_node_deck_splits_integrating_nodes():
    from model.bench import node_deck
    deck = node_deck(node_core()).splitlines()
    devices = {line.split()[0]: line.split()[1:5] for line in deck if line.startswith("Xm")}
    assert devices["Xm1"] == ["xota1_fa", "v1_gate", "xota1_s1", "vss"]
    assert devices["Xm3"] == ["v2_drain", "vcp", "xota1_fb", "vdd"]
    assert devices["Xm4"] == ["xota3_fb", "v2_gate", "xota3_s2", "vss"]
    assert devices["Xm5"] == ["v1_drain", "vcn", "xota3_jo", "vss"]
    assert devices["Xm6"] == ["c1top", "vzg", "v1", "vdd"]
    assert "cw1 v1 vcmi 2.5e-15" in deck


@pytest.mark.parametrize("change", [
    ("Xm4 xota3_fb v2 ", "Xm4 xota3_fb vss "),
    ("Xm5 v1 vcn", "Xm5 vss vcn"),
    ("vcmi", "vx"),
    ("Cw1 v1 vss 53f", "Xr1 v1 vss vss sky130_fd_pr__res_high_po w=1 l=1"),
    (".subckt core vdd vss", ".subckt core vdd vss swap_x"),
])
def test_node_deck_needs_its_parts(change):
    from model.bench import node_deck
    text = (CASES / "model_nodes.spice").read_text().replace(*change)
    with pytest.raises(ModelError):
        node_deck(node_core(text))


def test_node_figures_needed():
    from model.bench import Model
    nodes = read_figures("gates_v1_code16_ff = 39.0\ngates_v1_code32_ff = 39.1\n"
                         "drains_v1_code16_ff = 18.9\ndrains_v1_code32_ff = 19.4\n", "log")
    assert Model.devices(nodes, "v1", 5)(24) == pytest.approx(39.05 + 19.15)
    with pytest.raises(ModelError):
        Model.devices(nodes, "v2", 5)
    del nodes["drains_v1_code32_ff"]
    with pytest.raises(ModelError):
        Model.devices(nodes, "v1", 5)


def replica_core():
    return read_subcircuit(".subckt core cr cr2 cp cpj cn cnj vss\n"
                           "Cw1 cr vss 100f\nCw2 cr cr2 4f\nCw3 cp cn 10f\nCw4 cr cpj 2f\n"
                           "Cw5 cp vss 6f\nCw6 cn vss 6f\n.ends\n", "core", "case")


REPLICA_LEAD = {"mim_cr_ff": 1000.0, "mim_cr2_ff": 1000.0, **{f"devices_{name}_ff": 1.0
                for name in ("cr", "cr2", "cp", "cpj", "cn", "cnj")}}


def test_replica_capacitance_with_opposed_couplings():
    from model.bench import Model
    netlist = replica_core()
    # once: MIM, cr's devices and wiring (106 fF), half of the copies' wiring
    # and devices ((16 + 2 + 16) / 2 + 2)
    once = Model.replica_capacitance(REPLICA_LEAD, netlist, "cr", opposed=False) * 1e15
    assert once == pytest.approx(1000 + 1 + 106 + 17 + 2)
    # moving: cr-cr2 and cp-cn twice in both halves, cr-cpj inside the first
    # half's group and against it in the second
    halves = ((100 + 8 + 20 + 6 + 2) + (100 + 8 + 20 + 4 + 6 + 2)) / 2
    assert Model.replica_capacitance(REPLICA_LEAD, netlist, "cr") * 1e15 == pytest.approx(1000 + 1 + halves)


def test_jump_capacitance():
    from model.bench import Model
    # cn and cnj join Cr: cn-cp twice, cn-vss once, devices of cn and cnj
    assert Model.jump_capacitance(REPLICA_LEAD, replica_core(), "cr") * 1e15 == pytest.approx(20 + 6 + 2)


def test_replica_figures_needed():
    from model.bench import Model
    lead = dict(REPLICA_LEAD)
    del lead["devices_cnj_ff"]
    with pytest.raises(ModelError):
        Model.replica_capacitance(lead, replica_core(), "cr")
    with pytest.raises(ModelError):
        Model.jump_capacitance(lead, replica_core(), "cr")


@pytest.mark.parametrize("text", [
    "", " 3.0e-01 2.0e+03\n 3.25e-01\n", " 3.0e-01 2.0e+03\n 3.25e-01 -1.0e+02\n",
])
def test_switch_path_read(tmp_path, text):
    from model.bench import switch_path
    (tmp_path / "switch_path.dat").write_text(" 3.0e-01 2.0e+03\n 3.25e-01 2.1e+03\n")
    voltage, resistance = switch_path(tmp_path)
    assert list(voltage) == [0.3, 0.325] and list(resistance) == [2e3, 2.1e3]
    (tmp_path / "switch_path.dat").write_text(text)
    with pytest.raises(ModelError):
        switch_path(tmp_path)


def test_wiring_past_the_lead():
    from model.bench import Model
    core_netlist = read_subcircuit((CASES / "model_core.spice").read_text(), "core", "case")
    assert Model.wiring_past_lead(core_netlist, "v1") == pytest.approx(53e-15, abs=1e-18)


@pytest.mark.parametrize("text", [
    ".subckt core a b\nCw1 a b 3x\n.ends\n",
    ".subckt core a b\nCw1 a\n.ends\n",
    ".subckt other a b\n.ends\n",
    ".subckt core a b\nCw1 a b 1f\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(ModelError):
        read_subcircuit(text, "core", "case")


# ============================================================================
# Bench conditions
# ============================================================================

def test_conditions_read():
    from model.decks import conditions
    values = conditions()
    assert values["vcm"] == pytest.approx(1.0)
    assert values["vthr"] - values["vrst"] == pytest.approx(0.6)
    assert values["dv_cal"] == pytest.approx(31.6e-3)
    assert values["rs_vcm"] == pytest.approx(100.0)
    assert values["vmid"] == pytest.approx((values["vrst"] + values["vthr"]) / 2, abs=1e-12)
    assert [values[f"b{bit}"] for bit in range(5, -1, -1)] == [1, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("text", [
    ".param vcm = 1.0\n.param vrst = 0.6\n.param vthr = 1.2\n.param dv_cal = 31.9q\n",
    ".param vcm = 1.0\n.param vrst 0.6\n.param vthr = 1.2\n.param dv_cal = 31.9m\n",
    ".param vcm = 1.0 vrst = 0.6\n.param vthr = 1.2\n.param dv_cal = 31.9m\n",
    ".param vcm = 1.0\n.param vrst = 0.6\n.param vthr = 1.2\n.param dv_cal = {vdd/2}\n",
    ".param vcm = 1.0\n.param vrst = 0.6\n.param dv_cal = 31.9m\n.param vmid = {(vrst + vthr)/2}\n",
    ".param vcm = 1.0\n.param vrst = 0.6\n.param vthr = 1.2\n.param dv_cal = 31.9m\n",
])
def test_garbled_conditions_fail(tmp_path, text):
    from model.decks import conditions
    path = tmp_path / "conditions.inc"
    path.write_text(text)
    with pytest.raises(ModelError):
        conditions(path)


def test_missing_conditions_fail(tmp_path):
    from model.decks import conditions
    with pytest.raises(ModelError):
        conditions(tmp_path / "none.inc")


# ============================================================================
# Runs
# ============================================================================

def test_runner_needs_signoff_start_up(tmp_path, monkeypatch):
    from model.decks import Runner
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(ModelError):
        Runner(tmp_path / "run", header, netlist)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    Runner(tmp_path / "run", header, netlist)
    with pytest.raises(ModelError):
        Runner(tmp_path / "run", header, tmp_path / "none.spice")


@pytest.mark.parametrize("options", ["", " reltol=1e-4"])
def test_mismatch_header(options):
    from model.decks import SEED_MISMATCH, mismatch_header
    text = mismatch_header(f".param MC_MM_SWITCH=0\n.option seed=1{options}\n.temp 27\n")
    assert ".param MC_MM_SWITCH=1" in text
    assert f".option seed={SEED_MISMATCH}{options}" in text
    with pytest.raises(ModelError):
        mismatch_header(".option seed=1\n")
