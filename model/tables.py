# ----------------------------------------------------------------------------
# tables.py    block figures read back and interpolated over code
# ----------------------------------------------------------------------------
import math
import re

import numpy as np


class ModelError(Exception):
    pass


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# ============================================================================
# Figures printed by a block deck
# ============================================================================

def read_figures(text, source):
    """name = value lines of an ngspice log; any other line is ignored."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"{source}: '{line.strip()}' is not a number") from None
        if not math.isfinite(number):
            raise ModelError(f"{source}: '{line.strip()}' is not finite")
        figures[name] = number
    return figures


def need(figures, name, source):
    if name not in figures:
        raise ModelError(f"{source}: no figure {name}")
    return figures[name]


# ============================================================================
# Code tables
# ============================================================================
# The DAC's current goes as (base + point), with point the code plus the
# half-LSB leg, and the OTAs' gm as a power of it between the measured codes,
# so gm is interpolated straight in log-log.

class CodeTable:
    def __init__(self, codes, values, base, log=True):
        order = np.argsort(codes)
        self.codes = np.asarray(codes, dtype=float)[order]
        self.values = np.asarray(values, dtype=float)[order]
        self.base = base
        self.log = log
        if len(self.codes) < 2:
            raise ModelError("a code table needs two codes at least")
        if log and np.any(self.values <= 0.0):
            raise ModelError("a log code table needs positive values")

    def __call__(self, point):
        if self.log:
            x = np.log(self.base + self.codes)
            y = np.log(self.values)
            at = math.log(self.base + point)
            slope_low = (y[1] - y[0]) / (x[1] - x[0])
            slope_high = (y[-1] - y[-2]) / (x[-1] - x[-2])
            if at < x[0]:
                return float(math.exp(y[0] + slope_low * (at - x[0])))
            if at > x[-1]:
                return float(math.exp(y[-1] + slope_high * (at - x[-1])))
            return float(math.exp(np.interp(at, x, y)))
        return float(np.interp(point, self.codes, self.values))


def code_table(figures, pattern, base, source, log=True):
    """Table of figures named by pattern, whose one group is the code."""
    rule = re.compile(pattern)
    codes, values = [], []
    for name, value in figures.items():
        match = rule.fullmatch(name)
        if match:
            codes.append(int(match.group(1)))
            values.append(value)
    if len(codes) < 2:
        raise ModelError(f"{source}: fewer than two figures match {pattern}")
    return CodeTable(codes, values, base, log)
