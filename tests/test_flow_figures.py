import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import figures as flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"
SCRIPT = ROOT / "flow" / "figures.py"


def text(name):
    return (CASES / name).read_text()


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True,
                          text=True, cwd=ROOT, check=False)


# Routing violations

def test_router_report_known_count():
    # five violations cut from a real report of the router after two iterations
    assert flow.count_violations(text("drc_five.rpt")) == 5
    assert flow.violations(text("drc_five.rpt"), text("route_five.json")) == 5


def test_clean_route_is_zero():
    assert flow.violations(text("drc_clean.rpt"), text("route_clean.json")) == 0


@pytest.mark.parametrize("report, metrics", [
    ("drc_five.rpt", "route_clean.json"),
    ("drc_clean.rpt", "route_five.json"),
])
def test_report_and_metric_must_agree(report, metrics):
    with pytest.raises(flow.FlowError, match="counted"):
        flow.violations(text(report), text(metrics))


def test_count_twice_the_report_fails():
    metrics = text("route_five.json").replace('"detailedroute__route__drc_errors": 5',
                                              '"detailedroute__route__drc_errors": 10')
    with pytest.raises(flow.FlowError):
        flow.violations(text("drc_five.rpt"), metrics)


@pytest.mark.parametrize("name", ["drc_cut.rpt", "drc_text.rpt"])
def test_garbled_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.count_violations(text(name))


@pytest.mark.parametrize("metrics", [
    text("route_without_count.json"),
    "{ not json",
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 0.5}',
    '{"detailedroute__route__drc_errors": true}',
])
def test_bad_route_metric_fails(metrics):
    with pytest.raises(flow.FlowError):
        flow.route_errors(metrics)


# Slack

def test_slack_known_values_keep_their_sign():
    assert flow.read_slack(text("slack_fast.txt")) == {
        "setup_slack_ns": pytest.approx(4.885), "hold_slack_ns": pytest.approx(-0.025)}


@pytest.mark.parametrize("content", [
    text("slack_no_hold.txt"),
    text("slack_garbled.txt"),
    "setup_slack_ns = 1.0\nhold_slack_ns = 0.2\nhold_slack_ns = 0.3\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = 0.2 ns\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = nan\n",
    "worst slack max 1.0\nhold_slack_ns = 0.2\n",
    "",
])
def test_garbled_slack_fails(content):
    with pytest.raises(flow.FlowError):
        flow.read_slack(content)


def test_worst_takes_the_least_of_each_in_either_order():
    slow = {"setup_slack_ns": 1.5, "hold_slack_ns": 0.4}
    fast = {"setup_slack_ns": 2.0, "hold_slack_ns": -0.1}
    expected = {"setup_slack_ns": 1.5, "hold_slack_ns": -0.1}
    assert flow.worst_slack({"slow": slow, "fast": fast}) == expected
    assert flow.worst_slack({"fast": fast, "slow": slow}) == expected
    # and with the corners' roles swapped
    assert flow.worst_slack({"slow": fast, "fast": slow}) == expected


def test_worst_of_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({})


# The script

def test_script_prints_the_figures():
    result = run_script("--drc", CASES / "drc_clean.rpt", "--route-metrics", CASES / "route_clean.json",
                        "--slack", f"slow={CASES / 'slack_slow.txt'}",
                        "--slack", f"fast={CASES / 'slack_fast.txt'}")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "violations = 0" in lines
    assert "setup_slack_ns = 4.7133" in lines
    assert "hold_slack_ns = -0.0250" in lines
    assert "hold_slack_slow_ns = 0.3681" in lines


@pytest.mark.parametrize("drc, metrics, slow", [
    ("missing.rpt", "route_clean.json", "slack_slow.txt"),
    ("drc_clean.rpt", "missing.json", "slack_slow.txt"),
    ("drc_clean.rpt", "route_clean.json", "missing.txt"),
    ("drc_clean.rpt", "route_clean.json", "slack_no_hold.txt"),
])
def test_script_fails_on_a_missing_or_garbled_input(drc, metrics, slow):
    result = run_script("--drc", CASES / drc, "--route-metrics", CASES / metrics,
                        "--slack", f"slow={CASES / slow}", "--slack", f"fast={CASES / 'slack_fast.txt'}")
    assert result.returncode != 0
    assert "violations =" not in result.stdout
