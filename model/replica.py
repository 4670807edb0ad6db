# ----------------------------------------------------------------------------
# replica.py    replica ramps and the comparator's decision
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np


@dataclass
class Replica:
    """Replica integrator at one trial code.

    voltage: output levels of the copy tables (V, rising)
    current_up, current_down: current that a copy delivers at each level with
    the calibration input straight (+dV) and reversed (-dV), in A
    c_rise, c_fall: total capacitance of Cr and of Cr2 during the ramps (F)
    half_time: one half of the integration window (s)
    swap_lag: delay of a copy's current behind the swapped input (s)
    path_voltage, path_resistance: on-resistance of a copy's join and
    steering switches in series against level (V, ohm)
    reset_rise, reset_fall: reset switch and pin of Cr and of Cr2 (ohm)
    overlap: time that reset and join overlap before each ramp (s)
    node_rise, node_fall: capacitance of the copy nodes that join Cr and Cr2
    at the swap (F)
    """
    voltage: np.ndarray
    current_up: np.ndarray
    current_down: np.ndarray
    c_rise: float
    c_fall: float
    half_time: float
    vrst: float
    vthr: float
    swap_lag: float = 0.0
    path_voltage: np.ndarray = None
    path_resistance: np.ndarray = None
    reset_rise: float = 0.0
    reset_fall: float = 0.0
    overlap: float = 0.0
    node_rise: float = 0.0
    node_fall: float = 0.0


STEPS_PER_HALF = 100


# ============================================================================
# Copy current
# ============================================================================
# A copy reaches its capacitor through two switches, so its output sits
# above the capacitor by I R while it sources and below while it sinks, and
# its table is read at that level. The copy's own conductance is small
# enough for one correction step.

def table_current(replica, level, table, scale):
    if level < replica.voltage[0] or level > replica.voltage[-1]:
        raise ValueError(f"ramp at {level:.3f} V leaves the copy table")
    return scale * float(np.interp(level, replica.voltage, table))


def copy_level(replica, level, table, scale):
    """Output level of a copy that drives a capacitor at level."""
    if replica.path_resistance is None:
        return level
    current = table_current(replica, level, table, scale)
    return level + current * float(np.interp(level, replica.path_voltage, replica.path_resistance))


def copy_current(replica, level, table, scale):
    return table_current(replica, copy_level(replica, level, table, scale), table, scale)


# ============================================================================
# Ramps
# ============================================================================
# Cr starts at vrst and takes copy+ with the input straight, then copy- with
# the input and copies swapped; Cr2 starts at vthr and takes the other two.
# Each copy's current follows its output level through the table, which
# carries the pair's compression at dV and the copy's output conductance.

def start_level(replica, reference, table, scale, resistance, capacitance):
    """Level at reset release. In the clock where reset and join overlap the
    copy's current already flows through the reset switch, and the capacitor
    settles towards reference + I R with the time constant R C."""
    if resistance == 0.0:
        return reference
    current = table_current(replica, reference, table, scale)
    return reference + current * resistance * (1.0 - math.exp(-replica.overlap / (resistance * capacitance)))


def half_ramp(replica, level, table, scale, capacitance, duration):
    step = duration / STEPS_PER_HALF

    def slope(v):
        return copy_current(replica, v, table, scale) / capacitance

    for _ in range(STEPS_PER_HALF):
        k1 = slope(level)
        k2 = slope(level + step * k1 / 2)
        k3 = slope(level + step * k2 / 2)
        k4 = slope(level + step * k3)
        level += step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    return level


def end_levels(replica, plus_scale=1.0, minus_scale=1.0):
    """Cr and Cr2 at the end of the window; the scales are the two copies' gains."""
    up, down = replica.current_up, replica.current_down
    rise = start_level(replica, replica.vrst, up, plus_scale, replica.reset_rise, replica.c_rise)
    fall = start_level(replica, replica.vthr, down, minus_scale, replica.reset_fall, replica.c_fall)
    rise = half_ramp(replica, rise, up, plus_scale, replica.c_rise, replica.half_time)
    fall = half_ramp(replica, fall, down, minus_scale, replica.c_fall, replica.half_time)

    # At the swap each copy's nodes move from the level they held on the
    # other capacitor to their level on the new one, and that charge comes
    # out of the new capacitor's ramp.
    jump_minus = copy_level(replica, rise, up, minus_scale) - copy_level(replica, fall, down, minus_scale)
    jump_plus = copy_level(replica, fall, down, plus_scale) - copy_level(replica, rise, up, plus_scale)
    rise -= replica.node_rise * jump_minus / replica.c_rise
    fall -= replica.node_fall * jump_plus / replica.c_fall

    # A copy reaches its new capacitor still carrying the old sign, and
    # reverses with its own delay, so the second half loses twice the lag at
    # full current.
    second = replica.half_time - 2 * replica.swap_lag
    rise = half_ramp(replica, rise, up, minus_scale, replica.c_rise, second)
    fall = half_ramp(replica, fall, down, plus_scale, replica.c_fall, second)
    return rise, fall


def excess(replica, plus_scale=1.0, minus_scale=1.0):
    """(V(Cr) - vthr) + (vrst - V(Cr2)), the sum that the comparator judges."""
    rise, fall = end_levels(replica, plus_scale, minus_scale)
    return (rise - replica.vthr) + (replica.vrst - fall)


def reads_high(replica, offset=0.0, plus_scale=1.0, minus_scale=1.0):
    return excess(replica, plus_scale, minus_scale) > offset


# ============================================================================
# Linear terms for mismatch draws
# ============================================================================

def linearised(replica, step=0.01):
    """Excess and its slopes against each copy's relative gain error."""
    nominal = excess(replica)
    plus = (excess(replica, 1 + step, 1) - excess(replica, 1 - step, 1)) / (2 * step)
    minus = (excess(replica, 1, 1 + step) - excess(replica, 1, 1 - step)) / (2 * step)
    return nominal, plus, minus
