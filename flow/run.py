#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py    stock ORFS run of cal_ctrl and its final figures
# ----------------------------------------------------------------------------
import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
sys.path.insert(0, str(FLOW))

import report  # noqa: E402

TIMEOUT_S     = 1500
DEFAULT_CORES = 2
TOOLS         = ("make", "yosys", "openroad", "klayout")

# The flow's own lvs target is left out because its KLayout deck cannot read
# a resistor of the standard cells' CDL. The drc target is the platform's
# KLayout deck on the final GDS, and its markers count as violations.
TARGETS       = ("finish", "drc")


def stop(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


# ============================================================================
# Set-up
# ============================================================================

def check_setup():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            stop(f"{tool} is not on PATH")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        stop("FLOW_HOME does not point at the flow folder of OpenROAD-flow-scripts")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / "sky130A").is_dir():
        stop("PDK_ROOT does not hold sky130A")
    return Path(flow_home)


def cores():
    text = os.environ.get("NUM_CORES", str(DEFAULT_CORES))
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        stop(f"NUM_CORES is {text!r}, not a positive count")
    return count


# ============================================================================
# Flow
# ============================================================================

def run_flow(flow_home, work, count):
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={work}",
        f"NUM_CORES={count}",
        *TARGETS,
    ]
    log = work / "make.log"

    # The flow runs in its own process group, so a time-out ends every tool
    # that make started and nothing else.
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            code = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            stop(f"the flow ran past {TIMEOUT_S} s, see {log}")
    if code != 0:
        stop(f"the flow exited with {code}, see {log}")


# ============================================================================
# Main
# ============================================================================

def main():
    flow_home = check_setup()
    count = cores()

    # a fresh folder each run, so that no figure is read from an earlier one
    base = os.environ.get("SIGNOFF_DIR")
    work = Path(base) / "flow" if base else ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    if work.exists():
        stop(f"{work} could not be emptied")
    work.mkdir(parents=True)

    run_flow(flow_home, work, count)

    logs = work / "logs" / "sky130hd" / "cal_ctrl" / "base"
    reports = work / "reports" / "sky130hd" / "cal_ctrl" / "base"
    try:
        figures = report.figures(logs / "5_2_route.json", logs / "6_report.json",
                                 reports / "6_finish.rpt", reports / "6_drc.lyrdb")
    except report.FlowReportError as error:
        stop(str(error))

    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    main()
