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

OUTPUTS           = ("lp", "bp", "hp", "bs", "ap")
MIN_BAND_POINTS   = 5
FIT_PASSES        = 4
DELAY_GRID_POINTS = 121

# The numerator delay is searched within 0.6 rad of phase at the band centre
# (9.5 ns at 10 MHz), far beyond any copy delay, so a minimum at the edge
# means the data is not a biquad.
DELAY_PHASE_LIMIT = 0.6

# A biquad with copy delays fits to about 0.02% rms, so 2% rejects data whose
# shape is wrong (a flipped output, a second resonance) rather than mildly off.
MAX_FIT_RESIDUAL  = 0.02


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

def solve_quadratic(x, target, weight):
    """Real a0, a1, a2 with a0 + a1*(jx) + a2*(jx)^2 nearest to target, and the rms residual."""
    count = len(x)
    matrix = np.zeros((2 * count, 3))
    matrix[:count, 0] = weight
    matrix[:count, 2] = -weight * x**2
    matrix[count:, 1] = weight * x
    rhs = np.concatenate([weight * target.real, weight * target.imag])
    coefficients, *_ = np.linalg.lstsq(matrix, rhs, rcond=None)
    a0, a1, a2 = coefficients
    model = a0 + a1 * (1j * x) + a2 * (1j * x) ** 2
    residual = float(np.sqrt(np.mean(np.abs(model / target - 1.0) ** 2)))
    return coefficients, residual


def fit_band(frequency, lowpass, centre):
    """Fit 1/H = exp(s*delay) * (a0 + a1*s + a2*s^2) to the low-pass ratio H around centre.

    The lp copy passes both integrator delays and its own mirror poles, which
    a bare quadratic can only absorb into a1 (1 ns in each integrator then
    reads Q = 1.24 against a true 1.15). A numerator delay is fitted with the
    quadratic, by a line search on the residual, to take them out.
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

    def residual_at(phase):
        return solve_quadratic(x, inverse * np.exp(-1j * x * phase), weight)[1]

    # Delay as phase at centre, grid then golden section
    grid = np.linspace(-DELAY_PHASE_LIMIT, DELAY_PHASE_LIMIT, DELAY_GRID_POINTS)
    best = int(np.argmin([residual_at(phase) for phase in grid]))
    if best in (0, len(grid) - 1):
        raise MeasError("no usable fit: numerator delay at the edge of its range")
    low, high = grid[best - 1], grid[best + 1]
    golden = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(40):
        inner_low = high - golden * (high - low)
        inner_high = low + golden * (high - low)
        if residual_at(inner_low) < residual_at(inner_high):
            high = inner_high
        else:
            low = inner_low
    phase = 0.5 * (low + high)
    (a0, a1, a2), residual = solve_quadratic(x, inverse * np.exp(-1j * x * phase), weight)

    if a0 * a2 <= 0.0:
        raise MeasError(f"no usable fit: a0*a2 = {a0 * a2:.3g} is not positive")
    if a0 < 0.0:
        raise MeasError("no usable fit: low-pass ratio has the wrong sign")
    if a1 <= 0.0:
        raise MeasError(f"no usable fit: damping a1 = {a1:.3g} is not positive")
    if residual > MAX_FIT_RESIDUAL:
        raise MeasError(f"no usable fit: rms residual {100 * residual:.3g}% "
                        f"above {100 * MAX_FIT_RESIDUAL:.3g}%")

    f0 = centre * math.sqrt(a0 / a2)
    q = math.sqrt(a0 * a2) / a1
    delay = phase / (2.0 * math.pi * centre)
    return f0, q, delay, residual


def fit_biquad(frequency, lowpass, start):
    """Refit around the last f0 until the band stops moving."""
    f0 = start
    for _ in range(FIT_PASSES):
        previous = f0
        f0, q, delay, residual = fit_band(frequency, lowpass, previous)
        if not frequency[0] < f0 < frequency[-1]:
            raise MeasError(f"no usable fit: f0 = {f0 / 1e6:.4g} MHz outside the sweep")
        if abs(f0 / previous - 1.0) < 1e-4:
            break
    return f0, q, delay, residual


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

    # Adding 0.0 turns -0.0 into 0.0 for printing
    return -((-phase) % 360.0) + 0.0


# ============================================================================
# Measurement
# ============================================================================

def measure(frequency, outputs):
    lp, bp, hp, ap = (outputs[name] for name in ("lp", "bp", "hp", "ap"))

    # lp + bp + hp is the input current times the common input pole
    common = lp + bp + hp
    if np.any(np.abs(common) <= 1e-9 * np.max(np.abs(common))):
        raise MeasError("lp + bp + hp vanishes in the sweep")

    f0_ratio = ratio_crossing(frequency, lp, hp)
    f0, q, _, _ = fit_biquad(frequency, lp / common, f0_ratio)

    return {
        "f0_mhz":       f0 / 1e6,
        "q_bp":         float(q),
        "f0_ratio_mhz": f0_ratio / 1e6,
        "q_ratio":      ratio_q(frequency, lp, bp, f0_ratio),
        "q_3db":        float(q_3db(frequency, bp)),
        "ap_phase_deg": allpass_phase(frequency, ap / common, f0),
    }


def measure_file(path):
    frequency, outputs = read_ac(path)
    return measure(frequency, outputs)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="acfit",
        description="f0 and Q of the biquad from 'wrdata FILE i(vlp) i(vbp) i(vhp) i(vbs) i(vap)'")
    parser.add_argument("file")
    arguments = parser.parse_args(argv)
    return run("acfit", lambda: measure_file(resolve(arguments.file)))


if __name__ == "__main__":
    sys.exit(main())
