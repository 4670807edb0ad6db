# ----------------------------------------------------------------------------
# test_curves.py    readers of the datasheet plot scripts
# ----------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import curves      # noqa: E402
import linearity   # noqa: E402
import plot_noise  # noqa: E402
from meas import MeasError  # noqa: E402

# 2 x 4kT/R of two 1 kohm resistors at 27 C
RESISTOR_NOISE = math.sqrt(2.0 * 4.0 * 1.380649e-23 * 300.15 / 1e3)


def cut_field(source, target, row, keep):
    """Copy a case with one row reduced to its first fields or characters."""
    lines = source.read_text().splitlines()
    lines[row] = keep(lines[row])
    target.write_text("\n".join(lines) + "\n")
    return target


# ============================================================================
# AC file
# ============================================================================

def test_ac_known_values():
    frequency, outputs = curves.read_ac(CASES / "curves_ac.txt")
    assert list(frequency) == [1e6, 1e7, 1e8]
    assert list(outputs) == ["lp", "bp", "hp", "bs", "ap"]

    assert curves.magnitude_db(outputs["lp"])[0] == pytest.approx(20.0 * math.log10(5.0))
    assert curves.phase_deg(outputs["lp"])[0] == pytest.approx(53.130, abs=1e-3)
    assert curves.magnitude_db(outputs["bp"])[0] == pytest.approx(0.0, abs=1e-9)
    assert curves.magnitude_db(outputs["hp"])[0] == pytest.approx(-20.0)
    assert curves.phase_deg(outputs["hp"])[0] == pytest.approx(90.0)
    assert curves.magnitude_db(outputs["bs"])[0] == pytest.approx(-60.0)
    assert curves.magnitude_db(outputs["ap"])[0] == pytest.approx(6.0206, abs=1e-4)


def test_allpass_phase_unwraps_downwards():
    _, outputs = curves.read_ac(CASES / "curves_ac.txt")
    assert curves.phase_deg(outputs["ap"]) == pytest.approx([-90.0, -180.0, -270.0], abs=1e-3)


def test_ac_missing_column(tmp_path):
    path = cut_field(CASES / "curves_ac.txt", tmp_path / "short.txt", 1,
                     lambda line: " ".join(line.split()[:-1]))
    with pytest.raises(MeasError, match="columns"):
        curves.read_ac(path)


def test_ac_garbled_line(tmp_path):
    path = cut_field(CASES / "curves_ac.txt", tmp_path / "cut.txt", 2, lambda line: line[:40])
    with pytest.raises(MeasError):
        curves.read_ac(path)


def test_ac_missing_file(tmp_path):
    with pytest.raises(MeasError, match="no such file"):
        curves.read_ac(tmp_path / "ac_cal.dat")


def test_zero_magnitude_refused():
    with pytest.raises(MeasError):
        curves.magnitude_db(np.array([1.0 + 0j, 0j]))


# ============================================================================
# Noise spectrum
# ============================================================================

def test_spectrum_of_two_resistors():
    frequency, density = curves.read_spectrum(CASES / "curves_noise_spectrum.txt")
    assert list(frequency) == [1e3, 1e4, 1e5]
    assert density == pytest.approx(RESISTOR_NOISE, rel=1e-4)


def test_integrated_flat_spectrum():
    frequency, density = curves.read_spectrum(CASES / "curves_noise_spectrum.txt")
    expected = 1e9 * RESISTOR_NOISE * math.sqrt(1e5 - 1e3)
    assert plot_noise.rms_na(frequency, density) == pytest.approx(expected, rel=1e-4)


def test_spectrum_swapped_columns(tmp_path):
    lines = (CASES / "curves_noise_spectrum.txt").read_text().splitlines()
    path = tmp_path / "swapped.txt"
    path.write_text("".join(" ".join(reversed(line.split())) + "\n" for line in lines))
    with pytest.raises(MeasError, match="frequency"):
        curves.read_spectrum(path)


def test_spectrum_garbled_line(tmp_path):
    path = cut_field(CASES / "curves_noise_spectrum.txt", tmp_path / "cut.txt", 1,
                     lambda line: line[:22])
    with pytest.raises(MeasError):
        curves.read_spectrum(path)


def test_spectrum_missing_file(tmp_path):
    with pytest.raises(MeasError, match="no such file"):
        curves.read_spectrum(tmp_path / "noise_spectrum.dat")


def test_sweep_cover():
    sweep = 1e3 * 10.0 ** (np.arange(87) / 20.0)
    assert curves.covers(sweep, 1e3, 20e6)
    assert not curves.covers(sweep[:-2], 1e3, 20e6)
    assert not curves.covers(sweep[1:], 1e3, 20e6)


# ============================================================================
# Printed figures and run logs
# ============================================================================

def test_noise_run_log():
    run = curves.read_log(CASES / "curves_noise_run.log")
    assert run.bench == "noise"
    assert run.status == 1
    assert run.out == ROOT / "build" / "curves" / "noise_tt"
    figures = run.figures
    assert figures["code"] == 26
    assert figures["input_noise_na"] == pytest.approx(98.64)
    assert figures["dr_db"] == pytest.approx(31.088)
    assert run.reason() == "rows missed: dynamic_range"


def test_failed_post_prints_no_figures():
    run = curves.read_log(CASES / "curves_loop_failed.log")
    assert run.figures == {}
    assert run.reason().startswith("the post of bench loop exited with 1")


def test_figures_of_a_swept_parameter():
    text = "thd tt tone_peak=2.5u: code=26, thd_pct=0.41, fundamental_ua=2.38\n"
    figures = curves.read_printed(text, "thd")
    assert figures == {"code": 26.0, "thd_pct": 0.41, "fundamental_ua": 2.38}
    assert curves.read_printed(text, "loop") == {}


@pytest.mark.parametrize("line", [
    "noise tt: code=26, dr_db=3l.08",
    "noise tt: code=26, dr_db",
    "noise tt: code=26, dr_db=nan",
])
def test_garbled_figures(line):
    with pytest.raises(MeasError):
        curves.read_printed(line + "\n", "noise")


def test_two_figure_lines_refused():
    text = "noise tt: code=26\nnoise tt: code=27\n"
    with pytest.raises(MeasError, match="2 lines"):
        curves.read_printed(text, "noise")


def test_incomplete_log(tmp_path):
    lines = (CASES / "curves_noise_run.log").read_text().splitlines()
    path = tmp_path / "noise_tt.log"
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasError, match="not a complete run log"):
        curves.read_log(path)
    with pytest.raises(MeasError, match="no such file"):
        curves.read_log(tmp_path / "missing.log")


def test_code_from_deck_log(tmp_path):
    folder = tmp_path / "spec" / "loop" / "tt_q_set_0.0"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("c0                  =  -1.5e-04\ncal_time_us = 3.28\ncode = 26\n")
    assert curves.deck_code(tmp_path, "loop") == 26
    (folder / "run.log").write_text("cal_time_us = 3.28\n")
    with pytest.raises(MeasError, match="0 'code =' lines"):
        curves.deck_code(tmp_path, "loop")


def test_run_folder_must_be_single(tmp_path):
    with pytest.raises(MeasError, match="0 run folders"):
        curves.run_folder(tmp_path, "loop")


def test_command_sets_each_parameter_apart(tmp_path):
    words = curves.command("loop", "tt", tmp_path / "out", {"q_set": 3, "rs_vcm": "100"})
    assert words[words.index("--at") + 1] == "q_set=3"
    assert words.count("--at") == 2
    assert "rs_vcm=100" in words
    assert not any("," in word for word in words)


def test_missing_simulator(tmp_path):
    words = curves.command("thd", "tt", tmp_path / "out")
    words[0] = str(tmp_path / "signoff")
    with pytest.raises(MeasError, match="signoff"):
        curves.simulate(words, tmp_path / "thd.log")


# ============================================================================
# Linearity record
# ============================================================================

def thd_run(peak, thd_pct, output_ua, status=0):
    text = (f"command: signoff sim signoff/llanotune.toml thd --corner ff_cold --samples 0 -j 1 "
            f"--at tone_peak={peak:g}u --out build/curves/thd\n"
            f"thd ff_cold tone_peak={peak:g}u: code=18, thd_pct={thd_pct}, "
            f"fundamental_ua={output_ua}\nexit status: {status}\n")
    return text


def run_of(tmp_path, text):
    path = tmp_path / "thd.log"
    path.write_text(text)
    return curves.read_log(path)


def test_limit_applies_at_five_microamps(tmp_path):
    met = linearity.row("tt", 5.0, run_of(tmp_path, thd_run(5.0, 0.98, 4.75)))
    missed = linearity.row("ff_cold", 5.0, run_of(tmp_path, thd_run(5.0, 1.95, 4.8, status=1)))
    record = linearity.row("ff_cold", 7.5, run_of(tmp_path, thd_run(7.5, 3.1, 7.2, status=1)))
    assert (met["status"], met["thd_pct"], met["code"]) == ("met", "0.98", 18)
    assert missed["status"] == "missed"
    assert record["status"] == "record"


def test_amplitude_not_applied(tmp_path):
    entry = linearity.row("tt", 1.0, run_of(tmp_path, thd_run(1.0, 0.6, 4.75)))
    assert entry["status"] == "failed"
    assert "4.75 uA" in entry["note"]


def test_failed_run_kept(tmp_path):
    text = ("command: signoff sim signoff/llanotune.toml thd --corner tt --samples 0 -j 1 "
            "--at tone_peak=1u --out build/curves/thd\n"
            "thd tt tone_peak=1u: ngspice error: timestep too small\nexit status: 1\n")
    rows = [linearity.row("tt", 1.0, run_of(tmp_path, text)),
            linearity.row("tt", 2.5, MeasError("build/curves/thd_tt_2p5u.log: no such file"))]
    assert [entry["status"] for entry in rows] == ["failed", "failed"]
    assert "timestep too small" in rows[0]["note"]

    path = tmp_path / "linearity.csv"
    linearity.write_csv(rows, path, "abc1234", "2026-01-01")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# ") and "tools/linearity.py" in lines[0] and "abc1234" in lines[0]
    assert lines[1] == "corner,peak_ua,thd_pct,code,output_ua,status,note"
    assert len(lines) == 4 and lines[3].startswith("tt,2.5,,,,failed,")
