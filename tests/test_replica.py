# ----------------------------------------------------------------------------
# test_replica.py    replica tracking from a known core and reading
# ----------------------------------------------------------------------------
import pytest

from meas import MeasError, replica
from test_acfit import biquad, sweep, vectors


@pytest.fixture
def run_folder(tmp_path, monkeypatch, write_ac):
    """Write one replica bench run: the reading file and the core's AC data."""
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.chdir(tmp_path)

    def write(reading_text, f0=10e6):
        (folder / "replica_reading.txt").write_text(reading_text)
        frequency = sweep()
        write_ac(frequency, vectors(biquad(frequency, f0, 1.0)), name="run/ac_replica.dat")
    return write


@pytest.mark.parametrize("reading, expected", [(9.8, 2.0408), (10.5, -4.7619)])
def test_tracking_sign_and_size(run_folder, reading, expected):
    run_folder(f"replica_f0 = {reading:.6e}\n")
    figures = replica.measure()
    assert figures["core_f0_mhz"] == pytest.approx(10.0, rel=0.001)
    assert figures["tracking_pct"] == pytest.approx(expected, abs=0.01)


def test_missing_reading_fails(run_folder, tmp_path):
    run_folder("replica_f0 = 1.0e+01\n")
    (tmp_path / "run" / "replica_reading.txt").unlink()
    with pytest.raises(MeasError, match="no such file"):
        replica.measure()


@pytest.mark.parametrize("text", ["replica_f0 = ten\n", "", "replica_f0 = 9.9\nreplica_f0 = 9.9\n",
                                  "replica_f0 = -9.9\n"])
def test_garbled_reading_fails(run_folder, text):
    run_folder(text)
    with pytest.raises(MeasError):
        replica.measure()
