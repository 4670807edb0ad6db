# ----------------------------------------------------------------------------
# test_flow.py    reading of the ORFS metrics and finish report
# ----------------------------------------------------------------------------
import json

import pytest

from flow import report
from flow.report import FlowReportError


# ============================================================================
# Helpers
# ============================================================================

def write_json(path, data):
    path.write_text(json.dumps(data))
    return path


def path_block(slack, corner):
    verdict = "VIOLATED" if slack < 0 else "MET"
    return (f"Startpoint: a (rising edge-triggered flip-flop clocked by clk)\n"
            f"Endpoint: b (rising edge-triggered flip-flop clocked by clk)\n"
            f"Path Group: clk\n"
            f"Corner: {corner}\n\n"
            f"{slack:38.2f}   slack ({verdict})\n\n\n")


def report_text(setup_paths, hold_paths):
    rule = "=" * 74 + "\n"
    dash = "-" * 74 + "\n"
    text = "\n"
    for title, found in (("min", hold_paths), ("max", setup_paths)):
        text += rule + f"finish report_checks -path_delay {title}\n" + dash
        text += "".join(path_block(slack, corner) for slack, corner in found)
    return text + rule + "finish report_power\n" + dash


@pytest.fixture
def finish(cases, tmp_path):
    """Finish metrics of the case, with some keys replaced or removed."""
    def write(**changes):
        data = json.loads((cases / "flow_finish.json").read_text())
        for key, value in changes.items():
            if value is None:
                data.pop(key)
            else:
                data[key] = value
        return write_json(tmp_path / "finish.json", data)
    return write


# ============================================================================
# Known case
# ============================================================================

def test_case_figures(cases):
    figures = report.figures(cases / "flow_route.json", cases / "flow_finish.json",
                             cases / "flow_finish.rpt", cases / "flow_drc.lyrdb")
    assert figures["violations"] == 1 + 2 + 4 + 8 + 16 + 3
    assert figures["setup_slack_ns"] == pytest.approx(13.2954, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.124667, abs=1e-6)


def test_case_sections(cases):
    text = (cases / "flow_finish.rpt").read_text()
    assert report.worst_path(text, "setup", "slow") == pytest.approx(13.30)
    assert report.worst_path(text, "hold", "fast") == pytest.approx(0.12)


def test_drc_markers(cases):
    assert report.drc_items(cases / "flow_drc.lyrdb") == 3


# ============================================================================
# Sign and worst
# ============================================================================

def test_negative_slack(tmp_path, finish):
    rpt = tmp_path / "finish.rpt"
    rpt.write_text(report_text([(-0.42, "slow")], [(-0.03, "fast")]))
    metrics = finish(finish__timing__setup__ws=-0.4213, finish__timing__hold__ws=-0.0312)
    assert report.slack(rpt, metrics, "setup", "slow") == pytest.approx(-0.4213, abs=1e-6)
    assert report.slack(rpt, metrics, "hold", "fast") == pytest.approx(-0.0312, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two(order):
    setup = [(2.5, "slow"), (0.7, "slow")][::order]
    hold = [(0.4, "fast"), (0.09, "fast")][::order]
    text = report_text(setup, hold)
    assert report.worst_path(text, "setup", "slow") == pytest.approx(0.7)
    assert report.worst_path(text, "hold", "fast") == pytest.approx(0.09)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_at_other_corner_fails(order):
    text = report_text([(1.0, "slow"), (0.5, "fast")][::order], [(0.1, "fast")])
    with pytest.raises(FlowReportError, match="corner fast"):
        report.worst_path(text, "setup", "slow")


def test_metric_and_report_disagree(cases, finish):
    metrics = finish(finish__timing__setup__ws=6.6477)
    with pytest.raises(FlowReportError, match="but the report"):
        report.slack(cases / "flow_finish.rpt", metrics, "setup", "slow")


# ============================================================================
# Missing and garbled input
# ============================================================================

def test_missing_metric(cases, finish):
    metrics = finish(finish__timing__drv__max_cap=None)
    with pytest.raises(FlowReportError, match="max_cap"):
        report.figures(cases / "flow_route.json", metrics, cases / "flow_finish.rpt",
                       cases / "flow_drc.lyrdb")


@pytest.mark.parametrize("value", ["n/a", 1.5, -1, True])
def test_garbled_count(cases, finish, value):
    metrics = finish(finish__timing__drv__max_slew=value)
    with pytest.raises(FlowReportError, match="max_slew"):
        report.figures(cases / "flow_route.json", metrics, cases / "flow_finish.rpt",
                       cases / "flow_drc.lyrdb")


def test_garbled_slack_metric(cases, finish):
    metrics = finish(finish__timing__hold__ws="-")
    with pytest.raises(FlowReportError, match="hold__ws"):
        report.slack(cases / "flow_finish.rpt", metrics, "hold", "fast")


def test_missing_files(cases, tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        report.read_metrics(tmp_path / "5_2_route.json", report.ROUTE_COUNTS)
    with pytest.raises(FlowReportError, match="missing"):
        report.drc_items(tmp_path / "6_drc.lyrdb")
    with pytest.raises(FlowReportError, match="unreadable"):
        report.slack(tmp_path / "6_finish.rpt", cases / "flow_finish.json", "setup", "slow")


def test_truncated_json(tmp_path):
    path = tmp_path / "route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(FlowReportError, match="unreadable"):
        report.read_counts(path, report.ROUTE_COUNTS)


@pytest.mark.parametrize("text, message", [
    ("", "0 sections"),
    (report_text([], [(0.1, "fast")]), "no timed path"),
    (report_text([(1.0, "slow")], [(0.1, "fast")]).replace("Corner: slow\n", ""), "no corner"),
    (report_text([(1.0, "slow")], [(0.1, "fast")]).replace("1.00   slack (MET)", "1.00   slack (VIOLATED)"),
     "disagree"),
    (report_text([(1.0, "slow")], [(0.1, "fast")]).replace("1.00   slack", "1.0x   slack"), "unreadable"),
    (report_text([(1.0, "slow")], [(0.1, "fast")]).replace("1.00   slack (MET)", "1.00"), "no slack"),
])
def test_garbled_report(text, message):
    with pytest.raises(FlowReportError, match=message):
        report.worst_path(text, "setup", "slow")


@pytest.mark.parametrize("text", [
    "<report-database><items><item>",
    "<report-database><categories/></report-database>",
    "<other><categories/><items/></other>",
])
def test_garbled_drc(tmp_path, text):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(text)
    with pytest.raises(FlowReportError):
        report.drc_items(path)
