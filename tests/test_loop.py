# ----------------------------------------------------------------------------
# test_loop.py    loop bench figures from its two AC files
# ----------------------------------------------------------------------------
import math

import pytest

from meas import MeasError, loop
from test_acfit import biquad, sweep, vectors


def test_calibrated_and_uncalibrated_kept_apart(write_ac, tmp_path, monkeypatch):
    frequency = sweep()
    write_ac(frequency, vectors(biquad(frequency, 10e6, 1.0)), name="ac_cal.dat")
    write_ac(frequency, vectors(biquad(frequency, 12e6, 2.0)), name="ac_uncal.dat")
    monkeypatch.chdir(tmp_path)
    figures = loop.measure()
    assert math.isclose(figures["f0_mhz"], 10.0, rel_tol=5e-3)
    assert math.isclose(figures["q_bp"], 1.0, rel_tol=5e-3)
    assert math.isclose(figures["f0_uncal_mhz"], 12.0, rel_tol=5e-3)
    assert math.isclose(figures["q_uncal"], 2.0, rel_tol=5e-3)


def test_missing_uncalibrated_run_fails(write_ac, tmp_path, monkeypatch):
    frequency = sweep()
    write_ac(frequency, vectors(biquad(frequency, 10e6, 1.0)), name="ac_cal.dat")
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasError):
        loop.measure()
