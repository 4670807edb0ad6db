#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# qspread.py    f0 at every Q setting against the setting of 1
# ----------------------------------------------------------------------------
import sys

from meas import MeasError, print_figures, read_wrdata, resolve
from meas.acfit import pole_pair, read_ac

# q_set 2 is the setting of 1, against which the others are held
CODES     = (16, 48)
SETTINGS  = (0, 1, 2, 3)
REFERENCE = 2


# ============================================================================
# Input
# ============================================================================

def read_code(path):
    """The code that the bench read at the pins, one wrdata row."""
    _, values = read_wrdata(path, 1, complex_values=False)
    if values.shape[0] != 1:
        raise MeasError(f"{path}: {values.shape[0]} rows, expected one")
    code = float(values[0, 0])
    if code != round(code):
        raise MeasError(f"{path}: code {code:g} is not a whole number")
    return int(code)


def run_f0(code, setting):
    frequency, outputs = read_ac(resolve(f"ac_{code}_q{setting}.dat"))
    return pole_pair(frequency, outputs)[0]


# ============================================================================
# Spread
# ============================================================================

def spread(f0):
    """Signed deviation of largest magnitude from the setting of 1 at each code, in percent."""
    deviations = [100.0 * (f0[code, setting] / f0[code, REFERENCE] - 1.0)
                  for code in CODES for setting in SETTINGS if setting != REFERENCE]
    return max(deviations, key=abs)


def measure():
    """Figures of every run that fits, and the reason for each run that does not."""
    figures, failures, f0 = {}, [], {}
    for code in CODES:
        try:
            seen = read_code(resolve(f"code_{code}.dat"))
            if seen != code:
                raise MeasError(f"the pins read code {seen} during the AC runs of code {code}")
        except MeasError as error:
            failures.append(str(error))
            continue
        for setting in SETTINGS:
            try:
                f0[code, setting] = run_f0(code, setting)
            except MeasError as error:
                failures.append(f"code {code}, q_set {setting}: {error}")
                continue
            figures[f"f0_{code}_q{setting}_mhz"] = f0[code, setting] / 1e6

    if not failures:
        figures["f0_spread_pct"] = spread(f0)
    return figures, failures


# ============================================================================
# Command line
# ============================================================================

def main():
    figures, failures = measure()
    print_figures(figures)
    for failure in failures:
        print(f"qspread: error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
