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

# pole pair that lp, bp and hp share against the current into iin
PAIR_OUTPUTS      = ("lp", "bp", "hp")
PAIR_BAND         = (1e6, 50e6)
PAIR_ORDERS       = (2, 4, 6, 8, 10, 12)
FITTING_PASSES    = 40
PAIR_RESIDUAL     = 1e-4
PAIR_AGREEMENT    = 1e-3
REAL_WEIGHT       = 0.1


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


def pole_weights(poles, fitted):
    """Peak of each pole's fraction in each response: |r|/|p| real, 2|r|/|Re p| complex."""
    weights, column = [], 0
    for pole in poles:
        if pole.imag == 0.0:
            weights.append([abs(c[column]) / abs(pole) for c in fitted])
            column += 1
        else:
            weights.append([2.0 * abs(complex(c[column], c[column + 1])) / abs(pole.real)
                            for c in fitted])
            column += 2
    return np.array(weights)


def pole_pair_at(frequency, responses, order, near):
    """f0 and Q of the complex pole nearest `near`, the strongest real pole below it, and the misfit.

    A real pole counts when it lies in the band below the pair and its
    fraction peaks at more than REAL_WEIGHT of the pair's in some response.
    Weaker real poles, such as near-cancelling pole-zero doublets, are passed
    over.
    """
    reference = math.sqrt(frequency[0] * frequency[-1])
    poles, fitted, misfit = fit_poles(frequency, responses, order, reference)
    candidates = [index for index, pole in enumerate(poles) if pole.imag != 0.0]
    if not candidates:
        return None, None, None, misfit
    chosen = min(candidates, key=lambda index: abs(math.log(abs(poles[index]) * reference / near)))
    pole = poles[chosen]
    weights = pole_weights(poles, fitted)
    below = [abs(p) * reference for index, p in enumerate(poles)
             if p.imag == 0.0 and frequency[0] <= abs(p) * reference < abs(pole) * reference
             and np.any(weights[index] > REAL_WEIGHT * weights[chosen])]
    return abs(pole) * reference, abs(pole) / (-2.0 * pole.real), min(below, default=None), misfit


def pole_pair(frequency, outputs):
    """f0 and Q of the pole pair that lp, bp and hp share against the current into iin.

    The outputs are divided by the pin current, so the input node's own pole
    drops out, and one common denominator is fitted to the three by vector
    fitting. The order is the lowest that meets the residual and that the
    next order confirms, since spare poles split the pair. The pair is the
    complex pole nearest the |hp| = |lp| crossing, and no real pole of
    weight may lie below it.
    """
    band = (frequency >= PAIR_BAND[0]) & (frequency <= PAIR_BAND[1])
    needed = 2 * PAIR_ORDERS[-1]
    if int(band.sum()) < needed:
        raise MeasError(f"{int(band.sum())} points between {PAIR_BAND[0] / 1e6:g} and "
                        f"{PAIR_BAND[1] / 1e6:g} MHz, at least {needed} needed")
    current = nonzero("in", outputs["in"][band])
    responses = [nonzero(name, outputs[name][band]) / current for name in PAIR_OUTPUTS]
    near = ratio_crossing(frequency, outputs["lp"], outputs["hp"])

    fits = {}

    def fitted(order):
        if order not in fits:
            fits[order] = pole_pair_at(frequency[band], responses, order, near)
        return fits[order]

    unsettled = None
    for order, check in zip(PAIR_ORDERS, PAIR_ORDERS[1:]):
        f0, q, lowest_real, misfit = fitted(order)
        if f0 is None or misfit > PAIR_RESIDUAL:
            continue
        f0_check, q_check, _, _ = fitted(check)
        if f0_check is None or abs(f0_check / f0 - 1.0) > PAIR_AGREEMENT \
                or abs(q_check / q - 1.0) > 10 * PAIR_AGREEMENT:
            unsettled = (f"order {order} gives {f0 / 1e6:.5g} MHz and Q {q:.4g}, order {check} "
                         + ("no complex pole" if f0_check is None
                            else f"{f0_check / 1e6:.5g} MHz and Q {q_check:.4g}"))
            continue
        if not frequency[band][0] < f0 < frequency[band][-1]:
            raise MeasError(f"no usable pole pair: the pair at {f0 / 1e6:.4g} MHz lies "
                            f"outside {PAIR_BAND[0] / 1e6:g} to {PAIR_BAND[1] / 1e6:g} MHz")
        if lowest_real is not None:
            raise MeasError(f"no usable pole pair: a real pole at {lowest_real / 1e6:.4g} MHz lies "
                            f"below the pair at {f0 / 1e6:.4g} MHz, so no pair leads the response")
        return f0, q
    if unsettled:
        raise MeasError(f"no settled pole pair: {unsettled}")
    misfits = ", ".join(f"{100 * fitted(order)[3]:.2g}%" for order in PAIR_ORDERS[:-1])
    raise MeasError(f"no usable pole pair: no order up to {PAIR_ORDERS[-2]} gives a complex "
                    f"pole within {100 * PAIR_RESIDUAL:.2g}% rms (misfits {misfits})")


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


def output_sum(outputs):
    return nonzero("lp + bp + hp", outputs["lp"] + outputs["bp"] + outputs["hp"])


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
