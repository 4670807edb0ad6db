# ----------------------------------------------------------------------------
# test_acfit.py    f0 and Q fit against analytical biquads
# ----------------------------------------------------------------------------
import cmath
import math

import numpy as np
import pytest

from meas import MeasError, acfit

INPUT_POLE = 30e6


# ============================================================================
# Synthetic biquad
# ============================================================================

def sweep(start=1e6, stop=100e6, per_decade=50):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * per_decade)) + 1)


def biquad(frequency, f0, q, delay=0.0, input_pole=INPUT_POLE):
    """Output currents for a unit input, with C = 1 and gm = w0.

    The delay is placed in OTA1 (v1 to v2) and OTA3 (v2 back to v1 and its
    lp copy). OTA2, the damping and bp copy, has none:
        s v1 = Iin - k w0 v1 - w0 exp(-s delay) v2
        s v2 = w0 exp(-s delay) v1
        lp = w0 exp(-s delay) v2,  bp = k w0 v1,  hp = Iin - bp - lp
    """
    s = 2j * np.pi * frequency
    w0 = 2.0 * np.pi * f0
    k = 1.0 / q
    loop = np.exp(-2.0 * s * delay)
    denominator = s**2 + k * w0 * s + w0**2 * loop
    common = 1.0 / (1.0 + s / (2.0 * np.pi * input_pole))
    lp = common * w0**2 * loop / denominator
    bp = common * k * w0 * s / denominator
    hp = common - bp - lp
    return {"lp": lp, "bp": bp, "hp": hp, "bs": common - bp, "ap": common - 2.0 * bp,
            "in": common}


def vectors(outputs):
    return [outputs[name] for name in acfit.OUTPUTS]


def dominant_root(f0, q, delay):
    """Newton on s^2 + k w0 s + w0^2 exp(-2 s delay) = 0 from near the delay-free root.

    The start is kept off the real axis, because at Q = 0.5 the delay-free
    root is a real double root and Newton would then stay real.
    """
    w0 = 2.0 * math.pi * f0
    k = 1.0 / q
    s = w0 * complex(-k / 2.0, max(math.sqrt(max(1.0 - k * k / 4.0, 0.0)), 0.3))
    for _ in range(50):
        value = s * s + k * w0 * s + w0**2 * cmath.exp(-2.0 * s * delay)
        slope = 2.0 * s + k * w0 - 2.0 * delay * w0**2 * cmath.exp(-2.0 * s * delay)
        s -= value / slope
    return abs(s) / (2.0 * math.pi), abs(s) / (-2.0 * s.real)


# ============================================================================
# Ideal biquad
# ============================================================================

@pytest.mark.parametrize("q", [1.0, 2.0, 0.5])
def test_ideal_biquad(write_ac, q):
    frequency = sweep()
    figures = acfit.measure_file(write_ac(frequency, vectors(biquad(frequency, 10e6, q))))
    assert figures["f0_mhz"] == pytest.approx(10.0, rel=0.005)
    assert figures["q_bp"] == pytest.approx(q, rel=0.005)
    assert figures["f0_ratio_mhz"] == pytest.approx(10.0, rel=0.005)
    assert figures["q_ratio"] == pytest.approx(q, rel=0.005)
    assert figures["ap_phase_deg"] == pytest.approx(-180.0, abs=0.5)


def test_twenty_mhz_reads_twenty(write_ac):
    frequency = sweep(2e6, 200e6)
    figures = acfit.measure_file(write_ac(frequency, vectors(biquad(frequency, 20e6, 1.0))))
    assert figures["f0_mhz"] == pytest.approx(20.0, rel=0.005)
    assert figures["f0_ratio_mhz"] == pytest.approx(20.0, rel=0.005)


def test_3db_q_without_input_pole():
    frequency = sweep(per_decade=200)
    outputs = biquad(frequency, 10e6, 2.0, input_pole=1e15)
    assert acfit.measure(frequency, outputs)["q_3db"] == pytest.approx(2.0, rel=0.005)


def test_ngspice_case(cases):
    figures = acfit.measure_file(cases / "biquad_ideal_ac.txt")
    assert figures["f0_mhz"] == pytest.approx(10.0, rel=0.005)
    assert figures["q_bp"] == pytest.approx(1.0, rel=0.005)
    assert figures["ap_phase_deg"] == pytest.approx(-180.0, abs=0.5)


# ============================================================================
# Integrator delay
# ============================================================================

@pytest.mark.parametrize("q", [1.0, 2.0, 0.5])
def test_delay_raises_q(q):
    frequency = sweep()
    figures = acfit.measure(frequency, biquad(frequency, 10e6, q, delay=1e-9))
    f0_true, q_true = dominant_root(10e6, q, 1e-9)
    assert figures["q_bp"] == pytest.approx(q_true, rel=0.03)
    assert figures["f0_mhz"] == pytest.approx(f0_true / 1e6, rel=0.01)
    assert abs(figures["q_bp"] / figures["q_ratio"] - 1.0) > 0.05


def test_reference_root_at_unit_q():
    f0_true, q_true = dominant_root(10e6, 1.0, 1e-9)
    assert q_true == pytest.approx(1.148, abs=0.002)
    assert f0_true == pytest.approx(9.96e6, rel=0.001)


# ============================================================================
# Delay in every OTA and leads on both capacitors
# ============================================================================

def core(frequency, f0, q, delays, leads, input_pole=INPUT_POLE):
    """Output currents of the loop with delays (OTA1, OTA2, OTA3) and leads (Rz1 C1, Rz2 C2).

    Each capacitor is C in series with its Rz, and every copy of one OTA has
    that OTA's delay, so lp + bp + hp is still the input current times the
    input pole:
        v1 = (1 + s tz1)/s * (Iin - k w0 d2 v1 - w0 d3 v2)
        v2 = (1 + s tz2)/s * w0 d1 v1
        lp = w0 d3 v2,  bp = k w0 d2 v1,  hp = Iin - bp - lp
    """
    s = 2j * np.pi * frequency
    w0 = 2.0 * np.pi * f0
    k = 1.0 / q
    d1, d2, d3 = (np.exp(-s * delay) for delay in delays)
    z1, z2 = ((1.0 + s * lead) / s for lead in leads)
    common = 1.0 / (1.0 + s / (2.0 * np.pi * input_pole))
    v1 = z1 * common / (1.0 + z1 * k * w0 * d2 + z1 * z2 * w0**2 * d1 * d3)
    v2 = z2 * w0 * d1 * v1
    lp = w0 * d3 * v2
    bp = k * w0 * d2 * v1
    hp = common - bp - lp
    return {"lp": lp, "bp": bp, "hp": hp, "bs": common - bp, "ap": common - 2.0 * bp,
            "in": common}


def core_root(f0, q, delays, leads):
    """Newton on s^2 + k w0 s d2 (1 + s tz1) + w0^2 d1 d3 (1 + s tz1)(1 + s tz2) = 0."""
    w0 = 2.0 * math.pi * f0
    k = 1.0 / q
    (t1, t2, t3), (tz1, tz2) = delays, leads

    def characteristic(s):
        return (s * s + k * w0 * s * cmath.exp(-s * t2) * (1.0 + s * tz1)
                + w0**2 * cmath.exp(-s * (t1 + t3)) * (1.0 + s * tz1) * (1.0 + s * tz2))

    s = w0 * complex(-k / 2.0, max(math.sqrt(max(1.0 - k * k / 4.0, 0.0)), 0.3))
    for _ in range(50):
        step = 1e-6 * w0
        slope = (characteristic(s + step) - characteristic(s - step)) / (2.0 * step)
        s -= characteristic(s) / slope
    assert abs(characteristic(s)) < 1e-9 * w0**2
    assert s.imag > 0.0
    return abs(s) / (2.0 * math.pi), abs(s) / (-2.0 * s.real)


# OTA1 and OTA3 slow and matched, OTA2 fast, Rz2 larger than Rz1
SLOW_CORE = {"delays": (1.5e-9, 0.4e-9, 1.5e-9), "leads": (0.5e-9, 2.0e-9)}


@pytest.mark.parametrize("q", [0.5, 2.0])
def test_core_delays_land_on_exact_roots(write_ac, q):
    frequency = sweep()
    path = write_ac(frequency, vectors(core(frequency, 10e6, q, **SLOW_CORE)))
    figures = acfit.measure_file(path)
    f0_true, q_true = core_root(10e6, q, **SLOW_CORE)
    assert figures["f0_mhz"] == pytest.approx(f0_true / 1e6, rel=1e-3)
    assert figures["q_bp"] == pytest.approx(q_true, rel=2e-3)


@pytest.mark.parametrize("q", [0.5, 0.71, 1.0, 2.0])
def test_core_delays_every_setting(q):
    frequency = sweep(per_decade=40)
    figures = acfit.measure(frequency, core(frequency, 10e6, q, **SLOW_CORE))
    f0_true, q_true = core_root(10e6, q, **SLOW_CORE)
    assert figures["f0_mhz"] == pytest.approx(f0_true / 1e6, rel=1e-3)
    assert figures["q_bp"] == pytest.approx(q_true, rel=2e-3)


def test_reference_root_of_slow_core():
    f0_true, q_true = core_root(10e6, 0.5, **SLOW_CORE)
    assert f0_true == pytest.approx(9.977e6, rel=1e-3)
    assert q_true == pytest.approx(0.509, abs=0.002)


# ============================================================================
# Pole pair against the pin current
# ============================================================================

def test_input_node_pole_divided_out():
    # an input pole at 5 MHz reaches every output and the pin current alike
    frequency = sweep()
    outputs = biquad(frequency, 10e6, 1.0, input_pole=5e6)
    f0, q = acfit.pole_pair(frequency, outputs)
    assert f0 == pytest.approx(10e6, rel=1e-4)
    assert q == pytest.approx(1.0, rel=1e-4)


def test_copy_pole_in_lp_alone_leaves_pair():
    # a pole of the lp copy at 25 MHz is in lp only, and moves no shared pole
    frequency = sweep()
    outputs = biquad(frequency, 10e6, 1.0)
    outputs["lp"] = outputs["lp"] / (1.0 + 1j * frequency / 25e6)
    f0, q = acfit.pole_pair(frequency, outputs)
    assert f0 == pytest.approx(10e6, rel=1e-4)
    assert q == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_pole_pair_scales_with_f0(scale):
    frequency = sweep()
    f0, _ = acfit.pole_pair(frequency, biquad(frequency, 10e6 * scale, 1.0))
    assert f0 == pytest.approx(10e6 * scale, rel=1e-4)


def test_noisy_response_rejected():
    frequency = sweep()
    outputs = biquad(frequency, 10e6, 1.0)
    ripple = 1.0 + 0.03 * np.sin(frequency / 1e5)
    outputs["bp"] = outputs["bp"] * ripple
    with pytest.raises(MeasError, match="no usable pole pair|no settled pole pair"):
        acfit.pole_pair(frequency, outputs)


def test_vanishing_pin_current_rejected():
    frequency = sweep()
    outputs = biquad(frequency, 10e6, 1.0)
    outputs["in"] = np.zeros_like(outputs["in"])
    with pytest.raises(MeasError, match="in vanishes"):
        acfit.pole_pair(frequency, outputs)


def test_five_columns_fail(write_ac):
    frequency = sweep()
    outputs = biquad(frequency, 10e6, 1.0)
    path = write_ac(frequency, [outputs[name] for name in ("lp", "bp", "hp", "bs", "ap")])
    with pytest.raises(MeasError, match="columns"):
        acfit.measure_file(path)


# ============================================================================
# Responses that are not a biquad
# ============================================================================

def test_slow_damping_path_rejected():
    # 4 ns in OTA2 at Q = 0.5 leaves one real pole below a complex pair
    frequency = sweep()
    outputs = core(frequency, 10e6, 0.5, delays=(0.0, 4e-9, 0.0), leads=(0.0, 0.0))
    with pytest.raises(MeasError, match="lies below the pair"):
        acfit.pole_pair(frequency, outputs)


def filtered(outputs, transfer):
    """The outputs of a filter whose denominator also holds transfer.

    The extra poles are the filter's, so they reach lp and bp alike, and hp,
    bs and ap are formed from them as the core forms them.
    """
    common = outputs["lp"] + outputs["bp"] + outputs["hp"]
    lp, bp = outputs["lp"] * transfer, outputs["bp"] * transfer
    return {"lp": lp, "bp": bp, "hp": common - bp - lp, "bs": common - bp, "ap": common - 2.0 * bp,
            "in": outputs["in"]}


def test_real_pole_in_band_rejected():
    frequency = sweep()
    outputs = filtered(biquad(frequency, 10e6, 1.0), 1.0 / (1.0 + 1j * frequency / 5e6))
    with pytest.raises(MeasError, match="no usable pole pair|no settled pole pair"):
        acfit.pole_pair(frequency, outputs)


# ============================================================================
# Wrong signs
# ============================================================================

def test_flipped_allpass_not_180():
    frequency = sweep()
    outputs = biquad(frequency, 10e6, 1.0)
    flipped = -outputs["ap"]
    phase = acfit.allpass_phase(frequency, flipped / acfit.output_sum(outputs), 10e6)
    assert -360.0 < phase <= 0.0
    assert abs(phase + 180.0) > 90.0


# ============================================================================
# Unusable sweeps
# ============================================================================

def test_no_crossing():
    frequency = sweep(1e6, 5e6)
    with pytest.raises(MeasError, match="crossing"):
        acfit.measure(frequency, biquad(frequency, 10e6, 1.0))


def test_too_few_points_in_band():
    frequency = sweep(per_decade=3)
    with pytest.raises(MeasError, match="points"):
        acfit.measure(frequency, biquad(frequency, 10e6, 1.0))


# ============================================================================
# File errors
# ============================================================================

def test_missing_file(tmp_path):
    with pytest.raises(MeasError, match="no such file"):
        acfit.measure_file(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasError, match="no data"):
        acfit.measure_file(path)


def test_garbled_line(write_ac):
    frequency = sweep()
    path = write_ac(frequency, vectors(biquad(frequency, 10e6, 1.0)))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError, match="not a number"):
        acfit.measure_file(path)


def test_wrong_column_count(write_ac):
    frequency = sweep()
    path = write_ac(frequency, vectors(biquad(frequency, 10e6, 1.0))[:4])
    with pytest.raises(MeasError, match="columns"):
        acfit.measure_file(path)


def test_truncated_file(write_ac):
    frequency = sweep()
    path = write_ac(frequency, vectors(biquad(frequency, 10e6, 1.0)))
    text = path.read_text()
    path.write_text(text[: len(text) - 100])
    with pytest.raises(MeasError, match="columns"):
        acfit.measure_file(path)


# ============================================================================
# Command line
# ============================================================================

def test_command_line(write_ac, capsys):
    frequency = sweep()
    path = write_ac(frequency, vectors(biquad(frequency, 10e6, 1.0)))
    assert acfit.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "f0_mhz", "q_bp", "f0_ratio_mhz", "q_ratio", "q_3db", "ap_phase_deg"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(10.0, rel=0.005)


def test_command_line_failure(tmp_path, capsys):
    assert acfit.main([str(tmp_path / "absent.txt")]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err


# ============================================================================
# Output copy mismatch
# ============================================================================

def with_lowpass_copy(outputs, lowpass):
    """The outputs with another lp copy, hp formed from it as OTA3's taps form both."""
    changed = dict(outputs)
    changed["lp"] = lowpass
    changed["hp"] = outputs["hp"] + outputs["lp"] - lowpass
    return changed


@pytest.mark.parametrize("copy", [
    lambda frequency: 1.05,                               # 5% gain error against hp's copy
    lambda frequency: 1.0 / (1.0 + 1j * frequency / 25e6),  # a 25 MHz pole of its own
], ids=["gain", "pole"])
def test_lowpass_copy_leaves_f0(write_ac, copy):
    """An lp copy that differs from the filter's low-pass must move neither f0 nor Q."""
    frequency = np.logspace(6, 8, 161)
    outputs = biquad(frequency, 10e6, 1.0)
    outputs = with_lowpass_copy(outputs, outputs["lp"] * copy(frequency))
    figures = acfit.measure_file(write_ac(frequency, vectors(outputs)))
    assert figures["f0_mhz"] == pytest.approx(10.0, rel=0.001)
    assert figures["q_bp"] == pytest.approx(1.0, rel=0.002)
