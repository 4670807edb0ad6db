# ----------------------------------------------------------------------------
# test_reduce_extracted.py    merging of extracted fingers
# ----------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "reduce_extracted.py"
CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xm")]


def sizes(tokens):
    return dict(item.split("=") for item in tokens[6:])


def test_fingers_merge_with_their_count(tmp_path):
    target = tmp_path / "reduced.spice"
    result = run(CASE, target)
    assert result.returncode == 0, result.stderr
    assert "5 fingers, 2 devices kept, 1 dummies dropped" in result.stdout

    text = target.read_text()
    merged, lone = devices(text)
    assert merged[1:6] == ["a", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert float(sizes(merged)["nf"]) == 3
    assert float(sizes(merged)["w"]) == pytest.approx(6.0)
    assert float(sizes(merged)["as"]) == pytest.approx(0.58 + 0.58 + 1200)
    assert float(sizes(lone)["nf"]) == 1

    # everything that is not a transistor is kept as it was
    assert "X5 a vss sky130_fd_pr__cap_mim_m3_1 l=6.2 w=6.2" in text
    assert "Cw0 a b 1.5e-15" in text


def test_garbled_size_fails(tmp_path):
    source = tmp_path / "garbled.spice"
    source.write_text(CASE.read_text().replace("w=2 l=0.35", "w=two l=0.35"))
    result = run(source, tmp_path / "reduced.spice")
    assert result.returncode != 0
    assert "unreadable value" in result.stderr


def test_netlist_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing here\n")
    result = run(source, tmp_path / "reduced.spice")
    assert result.returncode != 0
