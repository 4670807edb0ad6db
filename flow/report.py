# ----------------------------------------------------------------------------
# report.py    figures from the final reports of the ORFS run
# ----------------------------------------------------------------------------
import json
import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

SETUP_CORNER = "slow"
HOLD_CORNER  = "fast"

# The finish report prints slacks to 10 ps, the metrics to 0.1 ps or finer.
REPORT_RESOLUTION_NS = 0.006

# Counts summed into the violation figure. Setup and hold endpoint counts are
# left out because the two slack figures judge them at their own corner.
ROUTE_COUNTS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)
FINISH_COUNTS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
)
SLACK_METRICS = {
    "setup": "finish__timing__setup__ws",
    "hold":  "finish__timing__hold__ws",
}
CHECK_SECTIONS = {
    "setup": "finish report_checks -path_delay max",
    "hold":  "finish report_checks -path_delay min",
}

SLACK_LINE  = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER_LINE = re.compile(r"^Corner:\s*(\S+)\s*$")
RULE        = "=" * 20


class FlowReportError(Exception):
    pass


# ============================================================================
# Metrics
# ============================================================================

def read_metrics(path, keys):
    """Numbers under keys of an ORFS metrics file, each present and finite."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise FlowReportError(f"{path}: missing") from None
    except (OSError, ValueError) as error:
        raise FlowReportError(f"{path}: unreadable ({error})") from None
    if not isinstance(data, dict):
        raise FlowReportError(f"{path}: not a metrics object")

    values = {}
    for key in keys:
        if key not in data:
            raise FlowReportError(f"{path}: no metric {key}")
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowReportError(f"{path}: metric {key} is {value!r}, not a number")
        values[key] = float(value)
    return values


def read_counts(path, keys):
    counts = {}
    for key, value in read_metrics(path, keys).items():
        if value < 0 or value != int(value):
            raise FlowReportError(f"{path}: metric {key} is {value!r}, not a count")
        counts[key] = int(value)
    return counts


# ============================================================================
# Finish report
# ============================================================================

def section(text, title):
    """Body of one titled section of a report_metrics file."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == title]
    if len(starts) != 1:
        raise FlowReportError(f"{len(starts)} sections titled '{title}'")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.startswith(RULE):
            break
        body.append(line)
    return body


def paths(body):
    """(slack, corner) of each path, in report order."""
    found = []
    corner = None
    for line in body:
        match = CORNER_LINE.match(line.strip())
        if match:
            if corner is not None:
                raise FlowReportError(f"corner {corner} has no slack line")
            corner = match.group(1)
            continue
        match = SLACK_LINE.match(line)
        if match:
            if corner is None:
                raise FlowReportError(f"slack line with no corner: {line.strip()}")
            try:
                slack = float(match.group(1))
            except ValueError:
                raise FlowReportError(f"unreadable slack: {line.strip()}") from None
            violated = match.group(2) == "VIOLATED"
            if not math.isfinite(slack) or (violated and slack > 0) or (not violated and slack < 0):
                raise FlowReportError(f"slack and verdict disagree: {line.strip()}")
            found.append((slack, corner))
            corner = None
    if corner is not None:
        raise FlowReportError(f"corner {corner} has no slack line")
    if not found:
        raise FlowReportError("no timed path")
    return found


def worst_path(text, check, corner):
    """Worst slack of a check, which must be found at the given corner."""
    found = paths(section(text, CHECK_SECTIONS[check]))
    worst = min(slack for slack, _ in found)
    corners = {name for slack, name in found if slack == worst}
    if corner not in corners:
        raise FlowReportError(f"worst {check} path is at corner {'/'.join(sorted(corners))}, not {corner}")
    return worst


def slack(report_path, metrics_path, check, corner):
    """Worst slack of a check from the metrics, its corner from the report."""
    report_path = Path(report_path)
    try:
        text = report_path.read_text()
    except OSError as error:
        raise FlowReportError(f"{report_path}: unreadable ({error})") from None
    try:
        reported = worst_path(text, check, corner)
    except FlowReportError as error:
        raise FlowReportError(f"{report_path}: {error}") from None
    metric = SLACK_METRICS[check]
    value = read_metrics(metrics_path, [metric])[metric]
    if abs(value - reported) > REPORT_RESOLUTION_NS:
        raise FlowReportError(f"{metric} = {value} but the report's worst {check} path has {reported}")
    return value


# ============================================================================
# KLayout DRC
# ============================================================================

def drc_items(path):
    """Marker count of a KLayout report database."""
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise FlowReportError(f"{path}: missing") from None
    except (OSError, ElementTree.ParseError) as error:
        raise FlowReportError(f"{path}: unreadable ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise FlowReportError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


# ============================================================================
# Figures
# ============================================================================

def figures(route_metrics, finish_metrics, finish_report, drc_report):
    counts = read_counts(route_metrics, ROUTE_COUNTS)
    counts.update(read_counts(finish_metrics, FINISH_COUNTS))
    counts["klayout_drc"] = drc_items(drc_report)
    return {
        "violations":     sum(counts.values()),
        "setup_slack_ns": slack(finish_report, finish_metrics, "setup", SETUP_CORNER),
        "hold_slack_ns":  slack(finish_report, finish_metrics, "hold", HOLD_CORNER),
    }
