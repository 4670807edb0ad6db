# ----------------------------------------------------------------------------
# biquad.py    pole frequency and Q of the gm-C biquad
# ----------------------------------------------------------------------------
import cmath
import math
from dataclasses import dataclass


@dataclass
class Core:
    """Small-signal parameters of the biquad at one code.

    gm1, gm3: OTA1 and OTA3 (S); gm2: OTA2, the damping path (S)
    c1, c2: total capacitance on v1 and v2 (F)
    tau1, tau2, tau3: effective OTA delays (s)
    tauz1, tauz2: phase-lead times of the C1 and C2 branches (s)
    """
    gm1: float
    gm2: float
    gm3: float
    c1: float
    c2: float
    tau1: float = 0.0
    tau2: float = 0.0
    tau3: float = 0.0
    tauz1: float = 0.0
    tauz2: float = 0.0


# ============================================================================
# Ideal biquad
# ============================================================================

def ideal_w0(core):
    return math.sqrt(core.gm1 * core.gm3 / (core.c1 * core.c2))


def ideal_k(core):
    """Damping k with w0 C1 as the unit, so that Q = 1/k."""
    return core.gm2 / (ideal_w0(core) * core.c1)


# ============================================================================
# Excess phase
# ============================================================================
# First order in the delays:
#   f0  = f0i (1 + k w0 (tau2 - tauz1) / 2)
#   1/Q = [k - w0 (tau1 + tau3 - tauz1 - tauz2)] / sqrt(1 + k w0 (tauz1 - tau2))
# The second-order factor completes the same expansion of the exact root
# below, with T = tau1 + tau3:
#   1 + w0^2 [(tauz1 + tauz2) T/2 - T^2/4 - tauz1 tauz2/2
#             + k^2 (3 tauz1^2 - 10 tauz1 tau2 + 5 tau2^2)/8]
# A loop delay alone lowers f0 at second order.

def first_order_f0_factor(core):
    w0 = ideal_w0(core)
    return 1.0 + ideal_k(core) * w0 * (core.tau2 - core.tauz1) / 2.0


def second_order_f0_factor(core):
    w0 = ideal_w0(core)
    k = ideal_k(core)
    loop_delay = core.tau1 + core.tau3
    leads = core.tauz1 + core.tauz2
    damping = 3 * core.tauz1 ** 2 - 10 * core.tauz1 * core.tau2 + 5 * core.tau2 ** 2
    return 1.0 + w0 ** 2 * (leads * loop_delay / 2 - loop_delay ** 2 / 4 - core.tauz1 * core.tauz2 / 2
                            + k ** 2 * damping / 8)


def f0(core):
    w0 = ideal_w0(core)
    return w0 / (2.0 * math.pi) * first_order_f0_factor(core) * second_order_f0_factor(core)


def q(core):
    w0 = ideal_w0(core)
    k = ideal_k(core)
    lead = 1.0 + k * w0 * (core.tauz1 - core.tau2)
    damping = (k - w0 * (core.tau1 + core.tau3 - core.tauz1 - core.tauz2)) / math.sqrt(lead)
    if lead <= 0.0 or damping <= 0.0:
        raise ValueError("delays leave the biquad undamped")
    return 1.0 / damping


# ============================================================================
# Exact root of the delayed denominator
# ============================================================================
# Y1 Y2 + gm2 e^(-s tau2) Y2 + gm1 gm3 e^(-s (tau1 + tau3)) = 0 with each
# capacitor behind its lead, Y = s C / (1 + s tauz), solved by Newton's method
# from the ideal pole. The first-order formulas above are its expansion.

NEWTON_STEPS = 60


def denominator(core, s):
    y1 = s * core.c1 / (1 + s * core.tauz1)
    y2 = s * core.c2 / (1 + s * core.tauz2)
    return (y1 * y2 + core.gm2 * cmath.exp(-s * core.tau2) * y2
            + core.gm1 * core.gm3 * cmath.exp(-s * (core.tau1 + core.tau3)))


def exact_pole(core):
    """(f0, Q) of the root of the delayed denominator nearest the ideal pole."""
    w0 = ideal_w0(core)
    k = ideal_k(core)
    s = complex(-w0 * k / 2, w0 * math.sqrt(max(1 - k * k / 4, 1e-6)))
    for _ in range(NEWTON_STEPS):
        step = 1e-6 * abs(s)
        slope = (denominator(core, s + step) - denominator(core, s - step)) / (2 * step)
        change = denominator(core, s) / slope
        s -= change
        if abs(change) < 1e-12 * abs(s):
            break
    else:
        raise ValueError("the delayed denominator has no root near the ideal pole")
    if s.real >= 0:
        raise ValueError("the delayed denominator has a root in the right half plane")
    return abs(s) / (2 * math.pi), abs(s) / (-2 * s.real)


# ============================================================================
# Sensitivities
# ============================================================================
# Relative f0 change for a relative change of each parameter, taken by
# central difference of f0() so that the excess-phase terms are included.

SENSITIVE = ("gm1", "gm2", "gm3", "c1", "c2")


def sensitivities(core, step=1e-4):
    result = {}
    for name in SENSITIVE:
        value = getattr(core, name)
        up = Core(**{**core.__dict__, name: value * (1 + step)})
        down = Core(**{**core.__dict__, name: value * (1 - step)})
        result[name] = (f0(up) - f0(down)) / (2 * step * f0(core))
    return result
