import json
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "flow.py")
CASE = os.path.join(ROOT, "tests", "cases", "flow")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import flow  # noqa: E402
from script_output import figures  # noqa: E402

STAGE = os.path.join("ihp-sg13g2", "sequencer", "base")
SLACK = os.path.join("reports", STAGE, "6_corner_slack.rpt")
DRC = os.path.join("reports", STAGE, "5_route_drc.rpt")
ROUTE = os.path.join("logs", STAGE, "5_2_route.json")
FINISH = os.path.join("logs", STAGE, "6_report.json")
SDC = os.path.join("results", STAGE, "6_1_fill.sdc")

VIOLATION = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 40.1, 52.3 ) - ( 40.5, 52.7 ) on Layer Metal2\n"


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path / "flow")
    return tmp_path / "flow"


def write_slack(work, lines, setup_ws, hold_ws):
    (work / SLACK).write_text("".join(line + "\n" for line in lines))
    metrics = json.loads((work / FINISH).read_text())
    metrics["finish__timing__setup__ws"] = setup_ws
    metrics["finish__timing__hold__ws"] = hold_ws
    (work / FINISH).write_text(json.dumps(metrics))


def set_metric(work, path, key, value):
    metrics = json.loads((work / path).read_text())
    metrics[key] = value
    (work / path).write_text(json.dumps(metrics))


def test_routed_run(work):
    # the committed case is the flow's own run: hold binds at both corners
    found = flow.figures(work)
    assert found["slack_slow_ns"] == pytest.approx(0.3851, abs=1e-9)
    assert found["slack_fast_ns"] == pytest.approx(0.0972, abs=1e-9)
    assert found["route_violations"] == 0


def test_setup_below_hold_and_signs(work):
    write_slack(work, ["corner slow setup -0.2500 hold 0.3851", "corner fast setup 24.5747 hold -0.0300"],
                -0.25, -0.03)
    found = flow.figures(work)
    assert found["slack_slow_ns"] == pytest.approx(-0.25, abs=1e-9)
    assert found["slack_fast_ns"] == pytest.approx(-0.03, abs=1e-9)


@pytest.mark.parametrize("slow, fast", [((1.5, 0.2), (0.7, 3.0)), ((0.7, 3.0), (1.5, 0.2))])
def test_each_corner_keeps_its_own_worst(work, slow, fast):
    lines = [f"corner fast setup {fast[0]:.4f} hold {fast[1]:.4f}", f"corner slow setup {slow[0]:.4f} hold {slow[1]:.4f}"]
    write_slack(work, lines, min(slow[0], fast[0]), min(slow[1], fast[1]))
    found = flow.figures(work)
    assert found["slack_slow_ns"] == pytest.approx(min(slow), abs=1e-9)
    assert found["slack_fast_ns"] == pytest.approx(min(fast), abs=1e-9)


def test_violations_counted(work):
    (work / DRC).write_text(VIOLATION * 3)
    set_metric(work, ROUTE, "detailedroute__route__drc_errors", 3)
    set_metric(work, ROUTE, "detailedroute__antenna__violating__nets", 2)
    assert flow.figures(work)["route_violations"] == 5


def test_report_and_metrics_disagree_on_violations(work):
    (work / DRC).write_text(VIOLATION * 3)
    set_metric(work, ROUTE, "detailedroute__route__drc_errors", 2)
    with pytest.raises(flow.FlowError, match="routing violations"):
        flow.figures(work)


def test_corner_report_disagrees_with_flow_metrics(work):
    set_metric(work, FINISH, "finish__timing__hold__ws", 0.1972)
    with pytest.raises(flow.FlowError, match="worst hold slack"):
        flow.figures(work)


@pytest.mark.parametrize("path", [SLACK, DRC, ROUTE, FINISH, SDC])
def test_missing_report(work, path):
    os.remove(work / path)
    with pytest.raises(flow.FlowError):
        flow.figures(work)


@pytest.mark.parametrize("text", [
    "corner slow setup 24.1190 hold 0.3851\n",
    "corner slow setup 24.1190 hold 0.3851\ncorner fast setup 24.5747 hold 0.0972\ncorner slow setup 1 hold 1\n",
    "corner slow setup 24.1190 hold 0.3851\ncorner fast setup 24.5747 hold abc\n",
    "corner slow setup 24.1190 hold 0.3851\ncorner fast setup 24.5747 hold nan\n",
    "corner slow setup 24.1190 hold 0.3851\ncorner fast setup 24.5747\n",
    "corner slow setup 24.1190 hold 0.3851\ncorner typical setup 24.5747 hold 0.0972\n",
    "",
])
def test_garbled_corner_report(work, text):
    (work / SLACK).write_text(text)
    with pytest.raises(flow.FlowError):
        flow.figures(work)


@pytest.mark.parametrize("old, new", [
    ("set_timing_derate -late 1.0500\n", ""),
    ("set_timing_derate -early 0.9500\n", ""),
    ("-late 1.0500", "-late 1.1000"),
    ("-early 0.9500", "-early 1.0000"),
])
def test_derate_must_be_five_percent(work, old, new):
    text = (work / SDC).read_text()
    assert old in text
    (work / SDC).write_text(text.replace(old, new))
    with pytest.raises(flow.FlowError, match="derate"):
        flow.figures(work)


@pytest.mark.parametrize("path, key, value", [
    (ROUTE, "detailedroute__route__drc_errors", None),
    (ROUTE, "detailedroute__route__drc_errors", "0"),
    (ROUTE, "detailedroute__route__drc_errors", 1.5),
    (ROUTE, "detailedroute__antenna__violating__nets", -1),
    (FINISH, "finish__timing__setup__ws", None),
])
def test_garbled_metric(work, path, key, value):
    metrics = json.loads((work / path).read_text())
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    (work / path).write_text(json.dumps(metrics))
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_metrics_not_json(work):
    (work / ROUTE).write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_script_prints_figures(work):
    done = subprocess.run([sys.executable, SCRIPT, "--work", str(work), "--reports-only"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"slack_slow_ns": 0.3851, "slack_fast_ns": 0.0972, "route_violations": 0}


def test_script_fails_without_reports(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "--work", str(tmp_path), "--reports-only"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout
