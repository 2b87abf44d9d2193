"""Figures that the flow script reads from the router and OpenSTA."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run.py"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

ROUTER_LOG = """[INFO DRT-0199]   Number of violations = 213.
[INFO DRT-0199]   Number of violations = 36.
[INFO DRT-0199]   Number of violations = {last}.
"""
VIOLATION = "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"


def write(path, text):
    path.write_text(text)
    return path


def test_last_router_count_is_taken(tmp_path):
    log = write(tmp_path / "route.log", ROUTER_LOG.format(last=0))
    report = write(tmp_path / "drc.rpt", "")
    assert flow_run.route_violations(log, report) == 0

    log = write(tmp_path / "route.log", ROUTER_LOG.format(last=2))
    report = write(tmp_path / "drc.rpt", VIOLATION * 2)
    assert flow_run.route_violations(log, report) == 2


def test_router_count_without_its_report_fails(tmp_path):
    log = write(tmp_path / "route.log", ROUTER_LOG.format(last=2))
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(log, tmp_path / "missing.rpt")
    report = write(tmp_path / "drc.rpt", VIOLATION)
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(log, report)


def test_router_log_without_a_count_fails(tmp_path):
    report = write(tmp_path / "drc.rpt", "")
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(write(tmp_path / "route.log", "Detailed routing stopped\n"), report)
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(tmp_path / "missing.log", report)


def test_slack_lines():
    assert flow_run.figure("setup_slack = 30.0160\nhold_slack = 0.1142\n", "hold_slack", "sta") == 0.1142

    # OpenSTA gives 1e30 when nothing is timed
    for text in ("", "hold_slack = nan\n", "hold_slack = 0.1 ns\n", "hold_slack = 1e+30\n", "hold_slack = 1\nhold_slack = 2\n"):
        with pytest.raises(flow_run.FlowError):
            flow_run.figure(text, "hold_slack", "sta")
