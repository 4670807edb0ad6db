# ----------------------------------------------------------------------------
# acfit.py    biquad f0 and Q from ngspice AC currents
# ----------------------------------------------------------------------------
import argparse
import math
import sys

import numpy as np

from meas import MeasError, read_wrdata, resolve, run

# ============================================================================
# Fit settings
# ============================================================================

OUTPUTS           = ("lp", "bp", "hp", "bs", "ap", "in")
FIT_DEGREE        = 6
MIN_BAND_POINTS   = 10
FIT_PASSES        = 8
SETTLED           = 1e-5

# Every other root of the fitted polynomial must lie this many times further
# out than the pair. A single delay of 0.6 rad at f0, far beyond any copy
# delay, already brings its roots in to about 3 f0, so a root closer than
# that belongs to the response itself (a third pole, a second resonance).
ROOT_SEPARATION   = 3.0

# The fit leaves under 0.03% rms on the transistor biquad, so 2% rejects data
# whose shape is wrong rather than mildly off.
MAX_FIT_RESIDUAL  = 0.02

# pole pair that lp, bp and hp share against the current into iin
PAIR_OUTPUTS      = ("lp", "bp", "hp")
PAIR_BAND         = (1e6, 50e6)
PAIR_ORDERS       = (2, 4, 6, 8, 10, 12)
FITTING_PASSES    = 40
PAIR_RESIDUAL     = 1e-4
PAIR_AGREEMENT    = 1e-3


# ============================================================================
# Input
# ============================================================================

def read_ac(path):
    frequency, values = read_wrdata(path, len(OUTPUTS), complex_values=True)
    if frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise MeasError(f"{path}: frequency column is not positive and rising")
    return frequency, {name: values[:, index] for index, name in enumerate(OUTPUTS)}


# ============================================================================
# Interpolation helpers
# ============================================================================

def log_crossing(frequency, level, index):
    """Frequency where level crosses zero between index and index + 1, linear in log f."""
    x0, x1 = math.log(frequency[index]), math.log(frequency[index + 1])
    y0, y1 = level[index], level[index + 1]
    return math.exp(x0 + (x1 - x0) * (0.0 - y0) / (y1 - y0))


def log_interp(frequency, values, at):
    return float(np.interp(math.log(at), np.log(frequency), values))


# ============================================================================
# Ratio method
# ============================================================================

def ratio_crossing(frequency, lp, hp):
    level = np.log(np.abs(hp)) - np.log(np.abs(lp))
    rising = np.nonzero((level[:-1] < 0.0) & (level[1:] >= 0.0))[0]
    if rising.size == 0:
        raise MeasError("no |hp| = |lp| crossing in the sweep")
    return log_crossing(frequency, level, rising[0])


def ratio_q(frequency, lp, bp, f0):
    return math.exp(log_interp(frequency, np.log(np.abs(lp)) - np.log(np.abs(bp)), f0))


# ============================================================================
# Second-order fit
# ============================================================================

def solve_polynomial(x, target, weight):
    """Real c0..cN with sum(c_k (jx)^k) nearest to target, and the rms residual."""
    s = 1j * x
    basis = np.array([s**power for power in range(FIT_DEGREE + 1)]).T
    weighted = basis * weight[:, None]
    matrix = np.vstack([weighted.real, weighted.imag])
    rhs = np.concatenate([(weight * target).real, (weight * target).imag])

    # Columns scaled to unit norm, since (jx)^6 spans 4^6 over the band
    scale = np.linalg.norm(matrix, axis=0)
    coefficients = np.linalg.lstsq(matrix / scale, rhs, rcond=None)[0] / scale
    residual = float(np.sqrt(np.mean(np.abs(basis @ coefficients / target - 1.0) ** 2)))
    return coefficients, residual


def dominant_pair(roots, centre):
    """The two roots nearest the origin, as (a0, a1) of s^2 + a1 s + a0, and the rest."""
    if roots.size < 2:
        raise MeasError("no usable fit: the fitted polynomial has fewer than two roots")
    roots = roots[np.argsort(np.abs(roots))]
    first, second = roots[0], roots[1]
    if abs(first.imag) <= 1e-9 * abs(first) and abs(second.imag) > 1e-9 * abs(second):
        real, pair = abs(first) * centre / 1e6, abs(second) * centre / 1e6
        raise MeasError(f"no usable fit: a real root at {real:.4g} MHz lies alone below "
                        f"a complex pair at {pair:.4g} MHz, so no pair leads the response")
    a0 = float((first * second).real)
    a1 = float(-(first + second).real)
    return a0, a1, max(abs(first), abs(second)), roots[2:]


def fit_band(frequency, lowpass, centre):
    """Fit 1/H = (a0 + a1*s + a2*s^2) * C(s) to the low-pass ratio H around centre.

    C(s) is a polynomial of degree 4 with C(0) = 1, fitted with the pair as
    one polynomial of degree 6, and the pair is the two roots nearest the
    origin. In 1/H the s^2 term carries the delays of OTA1 and OTA3 and both
    leads, the s term the delay of OTA2 against them and the lead of Rz2, and
    the constant term none, so no single delay can follow them. One common
    delay left f0 up to 3% off the roots at Q = 0.5.
    """
    band = (frequency >= centre / 2.0) & (frequency <= centre * 2.0)
    count = int(band.sum())
    if count < MIN_BAND_POINTS:
        raise MeasError(f"{count} points between {centre / 2e6:.4g} and "
                        f"{centre * 2.0 / 1e6:.4g} MHz, at least {MIN_BAND_POINTS} needed")

    # Normalized so that the matrix is well conditioned
    x = frequency[band] / centre
    inverse = 1.0 / lowpass[band]

    # Relative error, so every point counts alike
    weight = np.abs(lowpass[band])

    coefficients, residual = solve_polynomial(x, inverse, weight)
    if residual > MAX_FIT_RESIDUAL:
        raise MeasError(f"no usable fit: rms residual {100 * residual:.3g}% "
                        f"above {100 * MAX_FIT_RESIDUAL:.3g}%")
    if coefficients[0] <= 0.0:
        raise MeasError("no usable fit: low-pass ratio has the wrong sign")

    a0, a1, pair_radius, others = dominant_pair(np.roots(coefficients[::-1]), centre)
    if a0 <= 0.0:
        raise MeasError(f"no usable fit: a0 = {a0:.3g} is not positive")
    if a1 <= 0.0:
        raise MeasError(f"no usable fit: damping a1 = {a1:.3g} is not positive")
    if others.size and np.min(np.abs(others)) < ROOT_SEPARATION * pair_radius:
        nearest = others[np.argmin(np.abs(others))]
        raise MeasError(f"no usable fit: another root at {abs(nearest) * centre / 1e6:.4g} MHz, "
                        f"within {ROOT_SEPARATION:g} times the pair at "
                        f"{pair_radius * centre / 1e6:.4g} MHz")

    f0 = centre * math.sqrt(a0)
    q = math.sqrt(a0) / a1
    return f0, q, residual


def fit_biquad(frequency, lowpass, start):
    """Refit around the last f0 until the band stops moving."""
    f0 = start
    for _ in range(FIT_PASSES):
        previous = f0
        f0, q, residual = fit_band(frequency, lowpass, previous)
        if not frequency[0] < f0 < frequency[-1]:
            raise MeasError(f"no usable fit: f0 = {f0 / 1e6:.4g} MHz outside the sweep")
        if abs(f0 / previous - 1.0) < SETTLED:
            return f0, q, residual
    raise MeasError(f"no usable fit: f0 still moving after {FIT_PASSES} passes")


# ============================================================================
# Pole pair by vector fitting
# ============================================================================

def pole_basis(s, poles):
    """Real-coefficient partial fractions, two columns for each complex pole."""
    columns = []
    for pole in poles:
        if pole.imag == 0.0:
            columns.append(1.0 / (s - pole))
        else:
            columns.append(1.0 / (s - pole) + 1.0 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).T


def stacked(block):
    return np.vstack([block.real, block.imag])


def solve_scaled(matrix, rhs):
    scale = np.linalg.norm(matrix, axis=0)
    scale[scale == 0.0] = 1.0
    return np.linalg.lstsq(matrix / scale, rhs, rcond=None)[0] / scale


def relocate(poles, s, responses, weights):
    """One pass: the zeros of the common weighting function become the new poles."""
    basis = pole_basis(s, poles)
    count = basis.shape[1]
    outputs = len(responses)
    unity = np.ones((len(s), 1))
    blocks, rhs = [], []
    for index, (response, weight) in enumerate(zip(responses, weights)):
        row = np.zeros((len(s), outputs * (count + 1) + count), dtype=complex)
        start = index * (count + 1)
        row[:, start:start + count] = basis
        row[:, start + count:start + count + 1] = unity
        row[:, outputs * (count + 1):] = -response[:, None] * basis
        blocks.append(stacked(weight[:, None] * row))
        rhs.append(np.concatenate([(weight * response).real, (weight * response).imag]))
    solution = solve_scaled(np.vstack(blocks), np.concatenate(rhs))
    sigma = solution[outputs * (count + 1):]

    # state matrix of sigma, whose zeros are eig(A - b c)
    state = np.zeros((count, count))
    column = np.zeros(count)
    position = 0
    for pole in poles:
        if pole.imag == 0.0:
            state[position, position] = pole.real
            column[position] = 1.0
            position += 1
        else:
            state[position:position + 2, position:position + 2] = [
                [pole.real, pole.imag], [-pole.imag, pole.real]]
            column[position] = 2.0
            position += 2
    zeros = np.linalg.eigvals(state - np.outer(column, sigma))
    return pole_set(zeros)


def pole_set(roots):
    """Stable poles, one of each conjugate pair with the positive imaginary part."""
    poles = []
    for root in roots:
        root = complex(-abs(root.real), root.imag)
        if abs(root.imag) <= 1e-9 * abs(root):
            poles.append(complex(root.real, 0.0))
        elif root.imag > 0.0:
            poles.append(root)
    return np.array(poles)


def residues(poles, s, responses):
    """Each response's fractions on fixed poles, and the rms relative misfit of all."""
    basis = np.hstack([pole_basis(s, poles), np.ones((len(s), 1))])
    fitted, misfit = [], []
    for response in responses:
        weight = 1.0 / np.abs(response)
        coefficients = solve_scaled(stacked(weight[:, None] * basis),
                                    np.concatenate([(weight * response).real,
                                                    (weight * response).imag]))
        model = basis @ coefficients
        fitted.append(coefficients)
        misfit.append(np.abs(model / response - 1.0) ** 2)
    return fitted, float(np.sqrt(np.mean(np.concatenate(misfit))))


def fit_poles(frequency, responses, order, reference):
    """Common poles of order `order` for every response, in units of reference."""
    s = 1j * frequency / reference
    band = np.log(frequency[[0, -1]] / reference)
    start = np.exp(np.linspace(band[0], band[1], order // 2))
    poles = np.array([complex(-imaginary / 100.0, imaginary) for imaginary in start])
    weights = [1.0 / np.abs(response) for response in responses]

    for _ in range(FITTING_PASSES):
        poles = relocate(poles, s, responses, weights)
    fitted, misfit = residues(poles, s, responses)
    return poles, fitted, misfit


def pole_pair_at(frequency, responses, order, near):
    """The complex pole nearest `near` in log frequency, as f0 and Q, and the misfit."""
    reference = math.sqrt(frequency[0] * frequency[-1])
    poles, _, misfit = fit_poles(frequency, responses, order, reference)
    complex_poles = [pole for pole in poles if pole.imag != 0.0]
    if not complex_poles:
        return None, None, misfit
    pole = min(complex_poles, key=lambda pole: abs(math.log(abs(pole) * reference / near)))
    return abs(pole) * reference, abs(pole) / (-2.0 * pole.real), misfit


def pole_pair(frequency, outputs):
    """f0 and Q of the pole pair that lp, bp and hp share against the current into iin.

    The outputs are divided by the pin current, so the input node's own pole
    drops out, and one common denominator is fitted to the three by vector
    fitting. The order is the lowest that meets the residual, since spare
    poles split the pair, and the next order must find the same pair. The
    pair is the complex pole nearest the |hp| = |lp| crossing.
    """
    band = (frequency >= PAIR_BAND[0]) & (frequency <= PAIR_BAND[1])
    needed = 2 * PAIR_ORDERS[-1]
    if int(band.sum()) < needed:
        raise MeasError(f"{int(band.sum())} points between {PAIR_BAND[0] / 1e6:g} and "
                        f"{PAIR_BAND[1] / 1e6:g} MHz, at least {needed} needed")
    current = nonzero("in", outputs["in"][band])
    responses = [nonzero(name, outputs[name][band]) / current for name in PAIR_OUTPUTS]
    near = ratio_crossing(frequency, outputs["lp"], outputs["hp"])

    misfits = []
    for order, check in zip(PAIR_ORDERS, PAIR_ORDERS[1:]):
        f0, q, misfit = pole_pair_at(frequency[band], responses, order, near)
        misfits.append(f"{100 * misfit:.2g}%")
        if f0 is None or misfit > PAIR_RESIDUAL:
            continue
        f0_check, q_check, _ = pole_pair_at(frequency[band], responses, check, near)
        if f0_check is None or abs(f0_check / f0 - 1.0) > PAIR_AGREEMENT \
                or abs(q_check / q - 1.0) > 10 * PAIR_AGREEMENT:
            raise MeasError(f"no settled pole pair: order {order} gives {f0 / 1e6:.5g} MHz "
                            f"and Q {q:.4g}, order {check} "
                            + ("no complex pole" if f0_check is None
                               else f"{f0_check / 1e6:.5g} MHz and Q {q_check:.4g}"))
        if not frequency[band][0] < f0 < frequency[band][-1]:
            raise MeasError(f"no usable pole pair: the pair at {f0 / 1e6:.4g} MHz lies "
                            f"outside {PAIR_BAND[0] / 1e6:g} to {PAIR_BAND[1] / 1e6:g} MHz")
        return f0, q
    raise MeasError(f"no usable pole pair: no order up to {PAIR_ORDERS[-2]} gives a complex "
                    f"pole within {100 * PAIR_RESIDUAL:.2g}% rms (misfits {', '.join(misfits)})")


# ============================================================================
# Information figures
# ============================================================================

def q_3db(frequency, bp):
    magnitude = np.log(np.abs(bp))
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(frequency) - 1:
        raise MeasError("band-pass peak at the end of the sweep")

    # Parabola through the peak and its neighbours, in log f
    x = np.log(frequency[peak - 1:peak + 2])
    y = magnitude[peak - 1:peak + 2]
    c2, c1, c0 = np.polyfit(x - x[1], y, 2)
    offset = -c1 / (2.0 * c2) if c2 < 0.0 else 0.0
    f_peak = frequency[peak] * math.exp(offset)
    level = magnitude - (c0 + c1 * offset + c2 * offset**2 - 0.5 * math.log(2.0))

    below = np.nonzero(level[:peak] < 0.0)[0]
    above = np.nonzero(level[peak:] < 0.0)[0]
    if below.size == 0 or above.size == 0:
        raise MeasError("band-pass -3 dB edges not both in the sweep")
    f_low = log_crossing(frequency, level, below[-1])
    f_high = log_crossing(frequency, level, peak + above[0] - 1)
    return f_peak / (f_high - f_low)


def allpass_phase(frequency, allpass, at):
    """Phase of the all-pass ratio at one frequency, in (-360, 0] degrees."""
    index = int(np.searchsorted(frequency, at)) - 1
    index = min(max(index, 0), len(frequency) - 2)
    phase0 = math.degrees(np.angle(allpass[index]))
    step = math.degrees(np.angle(allpass[index + 1] / allpass[index]))
    fraction = math.log(at / frequency[index]) / math.log(frequency[index + 1] / frequency[index])
    phase = phase0 + fraction * step

    # A phase a hair below zero wraps to exactly 360 in floating point, which
    # is folded back to 0; adding 0.0 turns -0.0 into 0.0 for printing
    wrapped = (-phase) % 360.0
    return -(wrapped if wrapped < 360.0 else 0.0) + 0.0


# ============================================================================
# Measurement
# ============================================================================

def nonzero(name, common):
    if np.any(np.abs(common) <= 1e-9 * np.max(np.abs(common))):
        raise MeasError(f"{name} vanishes in the sweep")
    return common


def input_current(outputs):
    """2 bs - ap: the input copies of the follower alone, times the common input pole.

    bs = Iin - bp and ap = Iin - 2 bp, so the band-pass terms cancel and
    only OTA2's leg mismatch is left, which moves the s term (Q) alone. The
    sum lp + bp + hp also holds OTA3's lp and hp copies, whose gain mismatch
    lands on the constant term and moves the fitted f0 by half of it.
    """
    return nonzero("2 bs - ap", 2.0 * outputs["bs"] - outputs["ap"])


def output_sum(outputs):
    return nonzero("lp + bp + hp", outputs["lp"] + outputs["bp"] + outputs["hp"])


def fit(frequency, outputs):
    """Fitted f0 and Q of bp/(2 bs - ap), starting from the |hp| = |lp| crossing.

    bp comes from OTA2's fast legs, whose poles sit far above f0, while the lp
    copy of the drawn core carries a pole of its own near 25 MHz at tt, which
    a fit of lp would take for a third root. Dividing by s turns the
    band-pass ratio into the low-pass form that fit_biquad takes, with the
    same denominator.
    """
    start = ratio_crossing(frequency, outputs["lp"], outputs["hp"])
    bandpass = outputs["bp"] / input_current(outputs)
    f0, q, _ = fit_biquad(frequency, bandpass / (1j * frequency / start), start)
    return f0, q


def measure(frequency, outputs):
    lp, bp, hp, ap = (outputs[name] for name in ("lp", "bp", "hp", "ap"))
    f0, q = pole_pair(frequency, outputs)
    f0_ratio = ratio_crossing(frequency, lp, hp)

    return {
        "f0_mhz":       f0 / 1e6,
        "q_bp":         float(q),
        "f0_ratio_mhz": f0_ratio / 1e6,
        "q_ratio":      ratio_q(frequency, lp, bp, f0_ratio),
        "q_3db":        float(q_3db(frequency, bp)),
        "ap_phase_deg": allpass_phase(frequency, ap / output_sum(outputs), f0),
    }


def measure_file(path):
    frequency, outputs = read_ac(path)
    return measure(frequency, outputs)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="acfit",
        description="f0 and Q of the biquad from "
                    "'wrdata FILE i(vlp) i(vbp) i(vhp) i(vbs) i(vap) i(vin)'")
    parser.add_argument("file")
    arguments = parser.parse_args(argv)
    return run("acfit", lambda: measure_file(resolve(arguments.file)))


if __name__ == "__main__":
    sys.exit(main())
