# ----------------------------------------------------------------------------
# conftest.py    import path and ngspice-style wrdata writers
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CASES = ROOT / "tests" / "cases"


def wrdata_row(values):
    return "".join(f"{value: .8e} " for value in values)


@pytest.fixture
def write_ac(tmp_path):
    """Write complex vectors as ngspice wrdata does, a (frequency, re, im) triple each."""
    def write(frequency, vectors, name="ac.txt"):
        path = tmp_path / name
        lines = []
        for index, f in enumerate(frequency):
            row = []
            for vector in vectors:
                row += [f, vector[index].real, vector[index].imag]
            lines.append(wrdata_row(row))
        path.write_text("\n".join(lines) + "\n")
        return path
    return write


@pytest.fixture
def write_tran(tmp_path):
    """Write one real vector as ngspice wrdata does, a (time, value) pair."""
    def write(time, value, name="tran.txt"):
        path = tmp_path / name
        path.write_text("".join(wrdata_row([t, v]) + "\n" for t, v in zip(time, value)))
        return path
    return write


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def rng():
    return np.random.default_rng(20240)
