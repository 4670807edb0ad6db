# ----------------------------------------------------------------------------
# replica.py    replica ramps and the comparator's decision
# ----------------------------------------------------------------------------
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


STEPS_PER_HALF = 100


# ============================================================================
# Ramps
# ============================================================================
# Cr starts at vrst and takes copy+ with the input straight, then copy- with
# the input and copies swapped; Cr2 starts at vthr and takes the other two.
# Each copy's current follows its output level through the table, which
# carries the pair's compression at dV and the copy's output conductance.
# A copy reaches its new capacitor still carrying the old sign, and reverses
# with its own delay, so the second half loses twice the lag at full current.

def ramp(start, table, scales, capacitance, half_time, voltage, swap_lag=0.0):
    level = start
    for scale, duration in zip(scales, (half_time, half_time - 2 * swap_lag)):
        step = duration / STEPS_PER_HALF
        def slope(v):
            if v < voltage[0] or v > voltage[-1]:
                raise ValueError(f"ramp at {v:.3f} V leaves the copy table")
            return scale * np.interp(v, voltage, table) / capacitance
        for _ in range(STEPS_PER_HALF):
            k1 = slope(level)
            k2 = slope(level + step * k1 / 2)
            k3 = slope(level + step * k2 / 2)
            k4 = slope(level + step * k3)
            level += step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    return level


def end_levels(replica, plus_scale=1.0, minus_scale=1.0):
    """Cr and Cr2 at the end of the window; the scales are the two copies' gains."""
    rise = ramp(replica.vrst, replica.current_up, (plus_scale, minus_scale),
                replica.c_rise, replica.half_time, replica.voltage, replica.swap_lag)
    fall = ramp(replica.vthr, replica.current_down, (minus_scale, plus_scale),
                replica.c_fall, replica.half_time, replica.voltage, replica.swap_lag)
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
