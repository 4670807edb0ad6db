# ----------------------------------------------------------------------------
# test_qspread.py    f0 spread over the Q settings from known runs
# ----------------------------------------------------------------------------
import pytest

from meas import qspread
from test_acfit import biquad, sweep, vectors

# a Q of exactly 0.5 is a double real pole, which no pair reading takes
Q_OF_SETTING = {0: 0.55, 1: 0.71, 2: 1.0, 3: 2.0}
REFERENCE_F0 = {16: 8e6, 48: 12e6}


# ============================================================================
# Run folder
# ============================================================================

@pytest.fixture
def run_folder(tmp_path, monkeypatch, write_ac, write_tran):
    """Write the files of one bench run, f0 set by deviations in percent against q_set 2."""
    folder = tmp_path / "run"
    folder.mkdir()
    elsewhere = tmp_path / "root"
    elsewhere.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.chdir(elsewhere)

    def write(deviations):
        frequency = sweep()
        for code, reference in REFERENCE_F0.items():
            write_tran([0.0], [float(code)], name=f"run/code_{code}.dat")
            for setting, q in Q_OF_SETTING.items():
                f0 = reference * (1.0 + deviations.get((code, setting), 0.0) / 100.0)
                write_ac(frequency, vectors(biquad(frequency, f0, q)),
                         name=f"run/ac_{code}_q{setting}.dat")
        return folder
    return write


# ============================================================================
# Known spread
# ============================================================================

def test_every_run_and_the_spread(run_folder):
    run_folder({(16, 0): 0.3, (16, 1): -0.2, (16, 3): 0.1,
                (48, 0): -0.45, (48, 1): 0.4})
    figures, failures = qspread.measure()
    assert failures == []
    assert figures["f0_16_q0_mhz"] == pytest.approx(8.024, rel=1e-4)
    assert figures["f0_16_q2_mhz"] == pytest.approx(8.0, rel=1e-4)
    assert figures["f0_48_q1_mhz"] == pytest.approx(12.048, rel=1e-4)
    assert figures["f0_48_q3_mhz"] == pytest.approx(12.0, rel=1e-4)
    assert figures["f0_spread_pct"] == pytest.approx(-0.45, abs=0.005)


@pytest.mark.parametrize("first, last, expected", [
    (-0.45, 0.40, -0.45),
    (0.40, -0.45, -0.45),
    (0.45, -0.40, 0.45),
    (-0.40, 0.45, 0.45),
])
def test_largest_magnitude_in_either_order(run_folder, first, last, expected):
    run_folder({(16, 0): first, (48, 3): last})
    figures, failures = qspread.measure()
    assert failures == []
    assert figures["f0_spread_pct"] == pytest.approx(expected, abs=0.005)


def test_reference_setting_is_q_set_2(run_folder):
    # a shift of the setting of 1 alone moves every other setting against it
    run_folder({(48, 2): 1.0})
    figures, _ = qspread.measure()
    assert figures["f0_spread_pct"] == pytest.approx(100.0 * (1.0 / 1.01 - 1.0), abs=0.005)


# ============================================================================
# Unusable runs
# ============================================================================

def test_missing_run_fails(run_folder, capsys):
    folder = run_folder({})
    (folder / "ac_48_q1.dat").unlink()
    assert qspread.main() != 0
    captured = capsys.readouterr()
    assert "f0_spread_pct" not in captured.out
    assert "f0_48_q0_mhz" in captured.out
    assert "code 48, q_set 1" in captured.err
    assert "no such file" in captured.err


def test_garbled_run_fails(run_folder):
    folder = run_folder({})
    path = folder / "ac_16_q2.dat"
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace("e+", "x+", 1)
    path.write_text("\n".join(lines) + "\n")
    figures, failures = qspread.measure()
    assert "f0_spread_pct" not in figures
    assert any("not a number" in failure for failure in failures)


def test_missing_code_file_fails(run_folder):
    folder = run_folder({})
    (folder / "code_16.dat").unlink()
    figures, failures = qspread.measure()
    assert "f0_spread_pct" not in figures
    assert "f0_16_q0_mhz" not in figures
    assert any("no such file" in failure for failure in failures)


def test_wrong_code_at_the_pins_fails(run_folder, write_tran):
    run_folder({})
    write_tran([0.0], [47.0], name="run/code_48.dat")
    figures, failures = qspread.measure()
    assert "f0_spread_pct" not in figures
    assert any("code 47" in failure for failure in failures)


# ============================================================================
# Command line
# ============================================================================

def test_command_line(run_folder, capsys):
    run_folder({(16, 3): -0.25})
    assert qspread.main() == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == [f"f0_{code}_q{setting}_mhz" for code in (16, 48) for setting in range(4)] + [
        "f0_spread_pct"]
    assert float(lines[-1].split(" = ")[1]) == pytest.approx(-0.25, abs=0.005)
