"""Report parsing of the flow bench: the worst corner is picked, and a missing or garbled report fails."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)

CASE = (ROOT / "tests" / "cases" / "flow_corner_slack.rpt").read_text()


def swapped(text):
    """The same report with the fast corner written first."""
    slow, fast = text.split("corner fast\n")
    return "corner fast\n" + fast + slow


def write_run(work, report, violations=0):
    reports = flow.design_folder(work, "reports")
    logs = flow.design_folder(work, "logs")
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if report is not None:
        (reports / "6_corner_slack.rpt").write_text(report)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))


@pytest.mark.parametrize("text", [CASE, swapped(CASE)])
def test_worst_corner_is_picked(text):
    corners = flow.corner_slack(text)
    assert corners["slow"]["setup_slack_ns"] == pytest.approx(2.2022)
    assert corners["fast"]["hold_slack_ns"] == pytest.approx(0.2284)
    assert flow.worst_slack(corners) == pytest.approx({"setup_slack_ns": 0.7273, "hold_slack_ns": 0.2284})


def test_negative_slack_wins():
    text = CASE.replace("hold_slack_ns 0.6947", "hold_slack_ns -0.0150")
    assert flow.worst_slack(flow.corner_slack(text))["hold_slack_ns"] == pytest.approx(-0.015)


def test_whole_run_is_read(tmp_path):
    write_run(tmp_path, CASE, violations=3)
    assert flow.read_reports(tmp_path) == pytest.approx(
        {"setup_slack_ns": 0.7273, "hold_slack_ns": 0.2284, "route_violations": 3})


def test_missing_report_fails(tmp_path):
    write_run(tmp_path, None)
    with pytest.raises(flow.FlowError):
        flow.read_reports(tmp_path)


def test_missing_route_metrics_fail(tmp_path):
    write_run(tmp_path, CASE)
    (flow.design_folder(tmp_path, "logs") / "5_2_route.json").unlink()
    with pytest.raises(flow.FlowError):
        flow.read_reports(tmp_path)


@pytest.mark.parametrize("text", [
    "",
    CASE.replace("setup_slack_ns 0.7273", "setup_slack_ns INF"),
    CASE.replace("hold_slack_ns 0.2284\n", ""),
    CASE.replace("corner fast\n", ""),
    CASE + "corner slow\nsetup_slack_ns 1.0\nhold_slack_ns 1.0\n",
    "worst slack max 0.73\n" + CASE,
    CASE[: len(CASE) // 2],
])
def test_garbled_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(text)


@pytest.mark.parametrize("content", ["", "{", "[]", '{"detailedroute__route__drc_errors": "0"}', "{}"])
def test_garbled_route_metrics_fail(tmp_path, content):
    path = tmp_path / "5_2_route.json"
    path.write_text(content)
    with pytest.raises(flow.FlowError):
        flow.route_violations(path)
