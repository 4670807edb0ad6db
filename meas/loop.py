#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py    figures of the loop bench from its two AC runs
# ----------------------------------------------------------------------------
import sys

from meas import resolve, run
from meas.acfit import measure_file


def measure():
    figures = measure_file(resolve("ac_cal.dat"))
    uncalibrated = measure_file(resolve("ac_uncal.dat"))
    figures["f0_uncal_mhz"] = uncalibrated["f0_mhz"]
    figures["q_uncal"] = uncalibrated["q_bp"]
    return figures


if __name__ == "__main__":
    sys.exit(run("loop", measure))
