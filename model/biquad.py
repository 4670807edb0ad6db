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
    pickup1, pickup2: vcmi/v1 and vcmi/v2, what the pairs' gates carry from
    each integrating node into the OTAs' reference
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
    pickup1: float = 0.0
    pickup2: float = 0.0


# ============================================================================
# Ideal biquad
# ============================================================================
# Every OTA takes vcmi as its reference, and vcmi follows the integrating
# nodes by their pickups p1 and p2:
#   s C1 v1 = Iin - gm2 (v1 - vcmi) - gm3 (v2 - vcmi)
#   s C2 v2 = gm1 (v1 - vcmi),   vcmi = p1 v1 + p2 v2
# so that
#   w0^2    = gm1 gm3 (1 - p1 - p2) / (C1 C2)
#   k w0 C1 = gm2 (1 - p1) - gm3 p1 + gm1 p2 C1 / C2

def loop_share(core):
    """Part of v1 and v2 that the OTAs see past their reference."""
    share = 1.0 - core.pickup1 - core.pickup2
    if share <= 0.0:
        raise ValueError("the reference's pickups leave the OTAs no input")
    return share


def ideal_w0(core):
    return math.sqrt(core.gm1 * core.gm3 * loop_share(core) / (core.c1 * core.c2))


def ideal_k(core):
    """Damping k with w0 C1 as the unit, so that Q = 1/k."""
    damping = (core.gm2 * (1 - core.pickup1) - core.gm3 * core.pickup1
               + core.gm1 * core.pickup2 * core.c1 / core.c2)
    return damping / (ideal_w0(core) * core.c1)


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
# A loop delay alone lowers f0 at second order. The pickups' share of the
# damping carries the delays of OTA1 and OTA3 rather than tau2, which the
# expansion leaves out (under 0.1% of f0 at the measured pickups).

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
# With G = gm e^(-s tau) for each OTA and each capacitor behind its lead,
# Y = s C / (1 + s tauz), the node equations above give
#   Y1 Y2 + Y1 G1 p2 + Y2 [G2 (1 - p1) - G3 p1] + G1 G3 (1 - p1 - p2) = 0
# solved by Newton's method from the ideal pole. The formulas above are its
# expansion.

NEWTON_STEPS = 60


def denominator(core, s):
    y1 = s * core.c1 / (1 + s * core.tauz1)
    y2 = s * core.c2 / (1 + s * core.tauz2)
    g1 = core.gm1 * cmath.exp(-s * core.tau1)
    g2 = core.gm2 * cmath.exp(-s * core.tau2)
    g3 = core.gm3 * cmath.exp(-s * core.tau3)
    return (y1 * y2 + y1 * g1 * core.pickup2 + y2 * (g2 * (1 - core.pickup1) - g3 * core.pickup1)
            + g1 * g3 * loop_share(core))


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
