# ----------------------------------------------------------------------------
# test_datasheet_tables.py    results table from a run's values
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_tables as tables  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_by_corner_and_sample(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           "f0,tt,9.9,MHz,configured\nf0,ss_hot#2,9.5,MHz,configured\n"
                           "f0,ss_hot#1,9.7,MHz,configured\n")
    values = tables.read_values(path)
    assert values[("f0", "tt")] == [9.9]
    assert sorted(values[("f0", "ss_hot")]) == [9.5, 9.7]
    assert tables.cell(values[("f0", "ss_hot")]) == "9.5 to 9.7 (2)"


@pytest.mark.parametrize("numbers, expected", [([9.7, 10.3], 0.1), ([10.3, 9.7], 0.1), ([9.5, 10.0], -0.1)])
def test_margin_to_nearest_limit(numbers, expected):
    assert tables.margin({"min": 9.6, "max": 10.4}, numbers) == pytest.approx(expected)


def test_one_sided_margin():
    assert tables.margin({"max": 1.0}, [0.62, 1.95]) == pytest.approx(-0.95)
    assert tables.margin({}, [3.0]) is None


@pytest.mark.parametrize("text", ["row,where,value\nf0,tt,9x\n", "row,where,value\nf0,nocorner,9.9\n",
                                  "a,b\n1,2\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(tables.TableError):
        tables.read_values(write(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_values(tmp_path / "none.csv")


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("llanotune:spec:f0  9.46 MHz at ss_cold\n\nci_time  209 minutes\n")
    text = tables.pending_table(path)
    assert "   * - llanotune:spec:f0\n     - 9.46 MHz at ss_cold" in text
    assert text.count("   * - ") == 3
    path.write_text("lonely_key\n")
    with pytest.raises(tables.TableError):
        tables.pending_table(path)
