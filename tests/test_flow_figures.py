import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/flow"


@pytest.fixture
def flow(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    return tmp_path


def run(folder):
    return subprocess.run([sys.executable, ROOT / "tools/flow_figures.py",
                           "--logs", folder / "logs", "--reports", folder / "reports"],
                          capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    return dict(line.split(" = ") for line in done.stdout.strip().split("\n"))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def set_metric(path, key, value):
    metrics = json.loads(path.read_text())
    metrics[key] = value
    path.write_text(json.dumps(metrics))


def test_known_report():
    assert figures(run(CASE)) == {"route_violations": "3", "setup_slack_ns": "-0.2345", "hold_slack_ns": "0.0912"}


@pytest.mark.parametrize("section", ["min", "max"])
def test_worst_path_is_found_in_either_order(flow, section):
    # swap the two paths of the section, so that the worst one comes first
    report = flow / "reports/6_finish.rpt"
    text = report.read_text()
    head, rest = text.split(f"finish report_checks -path_delay {section}\n", 1)
    body, tail = rest.split("\n\n\n\n", 1)
    rule, paths = body.split("\n", 1)
    first, second = paths.split("\n\n\n")
    report.write_text(f"{head}finish report_checks -path_delay {section}\n{rule}\n{second}\n\n\n{first}\n\n\n\n{tail}")
    assert report.read_text() != text
    assert figures(run(flow)) == {"route_violations": "3", "setup_slack_ns": "-0.2345", "hold_slack_ns": "0.0912"}


def test_clean_route(flow):
    (flow / "reports/5_route_drc.rpt").write_text("")
    set_metric(flow / "logs/5_2_route.json", "detailedroute__route__drc_errors", 0)
    assert figures(run(flow))["route_violations"] == "0"


@pytest.mark.parametrize("name", ["logs/5_2_route.json", "reports/5_route_drc.rpt",
                                  "logs/6_report.json", "reports/6_finish.rpt"])
def test_missing_file_fails(flow, name):
    (flow / name).unlink()
    done = run(flow)
    assert done.returncode != 0 and done.stdout == ""


@pytest.mark.parametrize("key, value", [("finish__timing__setup__ws", "ERR"),
                                        ("finish__timing__hold__ws", None),
                                        ("finish__timing__setup__ws", 1e30),
                                        ("finish__timing__hold__ws", float("nan"))])
def test_unreadable_slack_fails(flow, key, value):
    set_metric(flow / "logs/6_report.json", key, value)
    assert run(flow).returncode != 0


def test_missing_slack_fails(flow):
    path = flow / "logs/6_report.json"
    metrics = json.loads(path.read_text())
    del metrics["finish__timing__hold__ws"]
    path.write_text(json.dumps(metrics))
    assert run(flow).returncode != 0


def test_truncated_metrics_fail(flow):
    path = flow / "logs/5_2_route.json"
    path.write_text(path.read_text()[:40])
    assert run(flow).returncode != 0


def test_metrics_that_disagree_with_the_report_fail(flow):
    # a setup slack of twice the report's
    set_metric(flow / "logs/6_report.json", "finish__timing__setup__ws", -0.469)
    assert run(flow).returncode != 0


def test_violation_count_that_disagrees_with_the_list_fails(flow):
    set_metric(flow / "logs/5_2_route.json", "detailedroute__route__drc_errors", 0)
    assert run(flow).returncode != 0


def test_missing_corner_fails(flow):
    edit(flow / "reports/6_finish.rpt", "Corner: fast\n", "")
    assert run(flow).returncode != 0


def test_missing_section_fails(flow):
    edit(flow / "reports/6_finish.rpt", "finish report_checks -path_delay min", "finish report_checks -path_delay mid")
    assert run(flow).returncode != 0


def test_section_without_slack_fails(flow):
    edit(flow / "reports/6_finish.rpt", "0.09   slack (MET)", "0.09   slack")
    edit(flow / "reports/6_finish.rpt", "0.21   slack (MET)", "0.21   slack")
    assert run(flow).returncode != 0
