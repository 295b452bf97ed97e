import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from chopref import flow
from chopref.flow import FlowError

CASES = Path(__file__).parent / "cases"


def finished_run(folder):
    """A run folder laid out as the flow leaves it, from the report texts in tests/cases."""
    reports = flow.stage_folder(folder, "reports")
    logs = flow.stage_folder(folder, "logs")
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for corner in flow.CORNERS:
        shutil.copy(CASES / "flow_setup.rpt", reports / f"6_{corner}_setup.rpt")
        shutil.copy(CASES / "flow_hold.rpt", reports / f"6_{corner}_hold.rpt")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_route_clean.log", logs / "5_2_route.log")
    # The router leaves its DRC report empty when it ends clean
    (reports / "5_route_drc.rpt").write_text("")
    return reports, logs


def fake_flow_home(folder, recipe):
    folder.mkdir()
    (folder / "Makefile").write_text(f"all:\n\t{recipe}\n")
    return folder


# Slack reports

def test_worst_slack_takes_the_least_path_group():
    assert flow.worst_slack(CASES / "flow_setup.rpt") == pytest.approx(98.5307)
    assert flow.worst_slack(CASES / "flow_hold.rpt") == pytest.approx(0.1298)


def test_garbled_slack_line_fails():
    with pytest.raises(FlowError, match="unreadable slack line"):
        flow.worst_slack(CASES / "flow_garbled.rpt")


def test_report_without_paths_fails():
    with pytest.raises(FlowError, match="no timed path"):
        flow.worst_slack(CASES / "flow_unconstrained.rpt")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="unreadable"):
        flow.worst_slack(tmp_path / "6_slow_setup.rpt")


# Routing violations

def test_route_violations_from_log_and_report():
    assert flow.route_violations(CASES / "flow_route.log", CASES / "flow_route_drc.rpt") == 2


def test_route_count_must_match_the_report(tmp_path):
    empty = tmp_path / "5_route_drc.rpt"
    empty.write_text("")
    with pytest.raises(FlowError, match="lists 0"):
        flow.route_violations(CASES / "flow_route.log", empty)


def test_unfinished_routing_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("\n".join(CASES.joinpath("flow_route.log").read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(FlowError, match="complete"):
        flow.route_violations(log, CASES / "flow_route_drc.rpt")


# Whole run

def test_figures_of_a_good_run(tmp_path):
    finished_run(tmp_path)
    values = flow.figures(tmp_path)
    assert values["setup_slack_ns"] == pytest.approx(98.5307)
    assert values["hold_slack_ns"] == pytest.approx(0.1298)
    assert values["route_violations"] == 0
    assert values["setup_slack_fast_ns"] == pytest.approx(98.5307)
    assert values["cell_count"] == 264
    assert values["cell_area_um2"] == pytest.approx(3741.29)


def test_run_without_a_corner_report_fails(tmp_path):
    reports, _ = finished_run(tmp_path)
    (reports / "6_fast_hold.rpt").unlink()
    with pytest.raises(FlowError, match="6_fast_hold.rpt"):
        flow.figures(tmp_path)


def test_corner_reports_must_agree_with_the_flow(tmp_path):
    _, logs = finished_run(tmp_path)
    metrics = json.loads((logs / "6_report.json").read_text())
    metrics["finish__timing__hold__ws"] = -0.05
    (logs / "6_report.json").write_text(json.dumps(metrics))
    with pytest.raises(FlowError, match="hold slack"):
        flow.figures(tmp_path)


def test_metric_that_is_not_a_number_fails(tmp_path):
    _, logs = finished_run(tmp_path)
    metrics = json.loads((logs / "6_report.json").read_text())
    metrics["finish__design__instance__count__stdcell"] = "N/A"
    (logs / "6_report.json").write_text(json.dumps(metrics))
    with pytest.raises(FlowError, match="not a number"):
        flow.figures(tmp_path)


# Running make

def test_failing_make_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow_home(tmp_path / "orfs", "@echo '[ERROR GRT-0118] congestion'; exit 2")))
    with pytest.raises(FlowError, match="GRT-0118"):
        flow.run_flow(tmp_path / "run")


def test_flow_past_its_time_is_stopped(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow_home(tmp_path / "orfs", "sleep 30")))
    monkeypatch.setattr(flow, "TIMEOUT_MINUTES", 0.02)
    with pytest.raises(FlowError, match="ran past"):
        flow.run_flow(tmp_path / "run")


def test_command_fails_on_a_flow_that_leaves_no_reports(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(fake_flow_home(tmp_path / "orfs", "true")),
                       SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, "-m", "chopref.flow"], cwd=flow.ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stderr.startswith("flow failed:")
