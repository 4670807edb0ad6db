#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# replica.py    replica reading against the core's fitted f0
# ----------------------------------------------------------------------------
import re
import sys

from meas import MeasError, resolve, run
from meas.acfit import measure_file

READING = re.compile(r"^\s*replica_f0\s*=\s*(-?\d+(?:\.\d+)?(?:[eE][+-]?\d+)?)\s*$")


def read_reading(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasError(f"{path}: cannot read ({error})") from None
    values = [float(match.group(1)) for match in map(READING.match, lines) if match]
    if len(values) != 1:
        raise MeasError(f"{path}: expected one 'replica_f0 = value' line, found {len(values)}")
    if values[0] <= 0.0:
        raise MeasError(f"{path}: replica reading {values[0]:g} MHz is not positive")
    return values[0]


def measure(reading_path="replica_reading.txt", ac_path="ac_replica.dat"):
    reading = read_reading(resolve(reading_path))
    core = measure_file(resolve(ac_path))
    return {
        "core_f0_mhz":  core["f0_mhz"],
        "core_q_bp":    core["q_bp"],
        "tracking_pct": (core["f0_mhz"] / reading - 1.0) * 100.0,
    }


if __name__ == "__main__":
    sys.exit(run("replica", measure))
