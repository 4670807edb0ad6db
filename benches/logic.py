#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    Icarus search bench and reset test of cal_ctrl
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "cal_ctrl.sv"]
TIMEOUT_S = 300

BENCHES = {
    "search": (ROOT / "tests" / "logic" / "cal_ctrl_tb.sv",
               re.compile(r"^cal_ctrl_tb searches (\d+) failures (\d+)$", re.M),
               "cal_ctrl_tb complete"),
    "reset": (ROOT / "tests" / "logic" / "cal_ctrl_reset_tb.sv",
              re.compile(r"^cal_ctrl_reset_tb checks (\d+) unknown_outputs (\d+)$", re.M),
              "cal_ctrl_reset_tb complete"),
}


def stop(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        stop(f"{command[0]} ran past {TIMEOUT_S} s")
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        stop(f"{' '.join(map(str, command))} exited with {result.returncode}, see {folder / log}")
    return result.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            stop(f"{tool} is not on PATH")

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    # compile and run each bench
    counts = {}
    for name, (bench, pattern, marker) in BENCHES.items():
        image = folder / f"{name}.vvp"
        image.unlink(missing_ok=True)
        run(["iverilog", "-g2012", "-I", str(bench.parent), "-o", str(image), str(bench), *map(str, RTL)],
            folder, f"{name}.compile.log")
        output = run(["vvp", "-n", str(image)], folder, f"{name}.log")
        found = pattern.findall(output)
        if len(found) != 1 or marker not in output:
            stop(f"no result line from the {name} bench, see {folder / (name + '.log')}")
        total, bad = map(int, found[0])
        if total == 0:
            stop(f"the {name} bench checked nothing")
        counts[name] = bad

    # figures
    print(f"failures = {counts['search']}")
    print(f"unknown_outputs = {counts['reset']}")


if __name__ == "__main__":
    main()
