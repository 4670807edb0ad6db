# ----------------------------------------------------------------------------
# thd.py    harmonic distortion of an ngspice transient by FFT
# ----------------------------------------------------------------------------
import argparse
import math
import sys

import numpy as np

from meas import MeasError, read_wrdata, resolve, run

MIN_PERIODS         = 4
SAMPLES_PER_PERIOD  = 256
DEFAULT_HARMONICS   = 10

# Only the last periods are taken by default, because a bench record usually
# starts with calibration and the tone switched on part way through.
DEFAULT_PERIODS     = MIN_PERIODS


# ============================================================================
# Input
# ============================================================================

def read_transient(path):
    time, values = read_wrdata(path, 1, complex_values=False)
    if np.any(np.diff(time) < 0.0):
        raise MeasError(f"{path}: time column goes backwards")
    return time, values[:, 0]


# ============================================================================
# Coherent FFT
# ============================================================================

def harmonic_amplitudes(time, value, fundamental, harmonics,
                        periods=DEFAULT_PERIODS, samples_per_period=SAMPLES_PER_PERIOD):
    """Peak amplitudes of harmonics 1 to harmonics over the last whole periods."""
    if fundamental <= 0.0:
        raise MeasError("fundamental must be positive")
    if harmonics < 2 or harmonics >= samples_per_period // 2:
        raise MeasError(f"harmonics must be from 2 to {samples_per_period // 2 - 1}")

    # Last whole periods of the record
    period = 1.0 / fundamental
    span = time[-1] - time[0]
    available = int(math.floor(span / period * (1.0 + 1e-9)))
    if periods < MIN_PERIODS:
        raise MeasError(f"at least {MIN_PERIODS} periods must be taken")
    if periods > available:
        raise MeasError(f"{span / period:.3g} periods in the record, {periods} needed")

    # Uniform resample, end point excluded so the record wraps exactly
    count = periods * samples_per_period
    start = time[-1] - periods * period
    grid = start + np.arange(count) * (period / samples_per_period)
    uniform = np.interp(grid, time, value)
    uniform -= uniform.mean()

    spectrum = np.fft.rfft(uniform)
    bins = periods * np.arange(1, harmonics + 1)
    return 2.0 * np.abs(spectrum[bins]) / count


def thd(amplitudes):
    if amplitudes[0] <= 0.0:
        raise MeasError("no fundamental in the record")
    return math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0]


# ============================================================================
# Measurement
# ============================================================================

def measure(time, value, fundamental, harmonics=DEFAULT_HARMONICS, periods=DEFAULT_PERIODS):
    amplitudes = harmonic_amplitudes(time, value, fundamental, harmonics, periods)
    return {
        "thd_pct":        100.0 * thd(amplitudes),
        "fundamental_ua": 1e6 * float(amplitudes[0]),
    }


def measure_file(path, fundamental, harmonics=DEFAULT_HARMONICS, periods=DEFAULT_PERIODS):
    time, value = read_transient(path)
    return measure(time, value, fundamental, harmonics, periods)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="thd", description="THD of 'wrdata FILE i(vlp)' after a transient")
    parser.add_argument("file")
    parser.add_argument("--fundamental", type=float, required=True, help="Hz")
    parser.add_argument("--harmonics", type=int, default=DEFAULT_HARMONICS,
                        help="highest harmonic counted (default %(default)s)")
    parser.add_argument("--periods", type=int, default=DEFAULT_PERIODS,
                        help="last whole periods taken (default %(default)s)")
    arguments = parser.parse_args(argv)
    return run("thd", lambda: measure_file(resolve(arguments.file), arguments.fundamental,
                                           arguments.harmonics, arguments.periods))


if __name__ == "__main__":
    sys.exit(main())
