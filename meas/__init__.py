# ----------------------------------------------------------------------------
# __init__.py    ngspice wrdata reader for the measurement scripts
# ----------------------------------------------------------------------------
import os
import re
import sys

import numpy as np


# wrdata prints every value in %e form, so a cut number shows as a bad field
NUMBER = re.compile(r"-?\d\.\d+e[+-]\d{2,3}")


class MeasError(Exception):
    pass


# ============================================================================
# wrdata reader
# ============================================================================

def read_wrdata(path, vectors, complex_values):
    """Return (scale, values) from an ngspice 45 wrdata file.

    Every vector takes its own copy of the scale column, then one column
    for a real vector or two (real, imaginary) for a complex one. values
    has one column per vector.
    """
    per_vector = 3 if complex_values else 2
    width = vectors * per_vector

    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasError(f"{path}: cannot read ({error.strerror})") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasError(
                f"{path}:{number}: {len(fields)} columns, expected {width} "
                f"for {vectors} {'complex' if complex_values else 'real'} "
                f"vector(s)")
        if not all(NUMBER.fullmatch(field) for field in fields):
            raise MeasError(f"{path}:{number}: not a number in '{line.strip()}'")
        rows.append([float(field) for field in fields])

    if not rows:
        raise MeasError(f"{path}: no data rows")

    table = np.array(rows)
    scale = table[:, 0]
    for column in range(per_vector, width, per_vector):
        if not np.allclose(table[:, column], scale, rtol=1e-9, atol=0.0):
            raise MeasError(f"{path}: scale column {column + 1} differs from column 1")

    if complex_values:
        values = table[:, 1::3] + 1j * table[:, 2::3]
    else:
        values = table[:, 1::2]
    return scale, values


# ============================================================================
# Command line
# ============================================================================

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(program, measure):
    try:
        print_figures(measure())
    except MeasError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    return 0


def resolve(path):
    """Find a relative path in the signoff run folder when it is not in the working folder."""
    run_folder = os.environ.get("SIGNOFF_DIR")
    if run_folder and not os.path.isabs(path) and not os.path.exists(path):
        candidate = os.path.join(run_folder, path)
        if os.path.exists(candidate):
            return candidate
    return path
