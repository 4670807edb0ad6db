# ----------------------------------------------------------------------------
# test_thd.py    coherent FFT THD against known harmonics
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from meas import MeasError, thd

FUNDAMENTAL = 1e6
PEAK        = 5e-6


# ============================================================================
# Synthetic record
# ============================================================================

def record(rng, periods=6.0, harmonics=((2, 0.01), (3, 0.005)), points_per_period=1000):
    """Sine with harmonics at random, sorted times, both ends included."""
    stop = periods / FUNDAMENTAL
    time = np.sort(rng.uniform(0.0, stop, int(periods * points_per_period)))
    time = np.concatenate([[0.0], time, [stop]])
    w = 2.0 * math.pi * FUNDAMENTAL
    value = PEAK * np.sin(w * time)
    for order, fraction in harmonics:
        value += PEAK * fraction * np.sin(order * w * time + 0.7 * order)
    return time, value + 1e-6


# ============================================================================
# Accuracy
# ============================================================================

def test_second_and_third(write_tran, rng):
    figures = thd.measure_file(write_tran(*record(rng)), FUNDAMENTAL)
    assert figures["thd_pct"] == pytest.approx(100.0 * math.hypot(0.01, 0.005), rel=0.01)
    assert figures["fundamental_ua"] == pytest.approx(5.0, rel=0.001)


def test_pure_sine(rng):
    figures = thd.measure(*record(rng, harmonics=()), FUNDAMENTAL)
    assert figures["thd_pct"] < 0.01


def test_doubled_harmonic_doubles_thd(rng):
    single = thd.measure(*record(rng, harmonics=((2, 0.01),)), FUNDAMENTAL)
    double = thd.measure(*record(rng, harmonics=((2, 0.02),)), FUNDAMENTAL)
    assert double["thd_pct"] / single["thd_pct"] == pytest.approx(2.0, rel=0.01)


def test_harmonic_above_limit_ignored(rng):
    time, value = record(rng, harmonics=((12, 0.01),))
    assert thd.measure(time, value, FUNDAMENTAL, harmonics=10)["thd_pct"] < 0.01
    assert thd.measure(time, value, FUNDAMENTAL, harmonics=12)["thd_pct"] == pytest.approx(1.0, rel=0.01)


def test_ngspice_case(cases):
    figures = thd.measure_file(cases / "sine_harmonics_tran.txt", FUNDAMENTAL)
    assert figures["thd_pct"] == pytest.approx(1.118, rel=0.01)
    assert figures["fundamental_ua"] == pytest.approx(5.0, rel=0.001)


# ============================================================================
# Failures
# ============================================================================

def test_too_few_periods(rng):
    with pytest.raises(MeasError, match="periods"):
        thd.measure(*record(rng, periods=3.9), FUNDAMENTAL)
    with pytest.raises(MeasError, match="periods"):
        thd.measure(*record(rng), FUNDAMENTAL, periods=3)
    with pytest.raises(MeasError, match="periods"):
        thd.measure(*record(rng), FUNDAMENTAL, periods=7)


def test_silent_start_left_out(rng):
    time, value = record(rng, periods=8.0)
    value[time < 3.5 / FUNDAMENTAL] = 0.0
    figures = thd.measure(time, value, FUNDAMENTAL)
    assert figures["thd_pct"] == pytest.approx(100.0 * math.hypot(0.01, 0.005), rel=0.01)
    assert thd.measure(time, value, FUNDAMENTAL, periods=8)["thd_pct"] > 2.0 * figures["thd_pct"]


def test_garbled_input(write_tran, rng):
    path = write_tran(*record(rng))
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:20]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError):
        thd.measure_file(path, FUNDAMENTAL)


def test_wrong_column_count(tmp_path):
    path = tmp_path / "three.txt"
    path.write_text(" 0.00000000e+00  1.00000000e-06  2.00000000e-06 \n")
    with pytest.raises(MeasError, match="columns"):
        thd.measure_file(path, FUNDAMENTAL)


def test_time_backwards(write_tran, rng):
    time, value = record(rng)
    time[50], time[51] = time[51], time[50]
    with pytest.raises(MeasError, match="backwards"):
        thd.measure_file(write_tran(time, value), FUNDAMENTAL)


def test_command_line(write_tran, rng, capsys):
    path = write_tran(*record(rng))
    assert thd.main([str(path), "--fundamental", "1e6", "--harmonics", "10", "--periods", "6"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["thd_pct", "fundamental_ua"]


def test_command_line_failure(tmp_path, capsys):
    path = tmp_path / "empty.txt"
    path.write_text("")
    assert thd.main([str(path), "--fundamental", "1e6"]) != 0
    assert "error" in capsys.readouterr().err
