# Figures of the stock flow's reports

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases", "flow")
SCRIPT = os.path.join(HERE, "..", "tools", "flow_report.py")

sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import flow_report  # noqa: E402


def case(name):
    return flow_report.read(os.path.join(CASES, name))


def swapped(text):
    return "\n".join(reversed(text.splitlines()))


# Route violations
def test_route_gives_the_last_iteration():
    assert flow_report.route_violations(case("route.log")) == 3


def test_clean_route_is_zero_and_ignores_antenna_counts():
    assert flow_report.route_violations(case("route_clean.log")) == 0


@pytest.mark.parametrize("name", ["route_unfinished.log", "route_garbled.log", "slack_known.rpt"])
def test_unfinished_or_garbled_route_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(case(name))


# Worst slack
def test_known_slack():
    assert flow_report.worst_slack(case("slack_known.rpt")) == pytest.approx(1.867, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    assert flow_report.worst_slack(case("slack_negative.rpt")) == pytest.approx(-0.134, abs=1e-6)


@pytest.mark.parametrize("name, worst", [
    ("slack_setup_worse.rpt", -2.5),
    ("slack_hold_worse.rpt", -0.42),
])
def test_worse_slack_is_picked_in_both_orders(name, worst):
    text = case(name)
    assert flow_report.worst_slack(text) == pytest.approx(worst, abs=1e-6)
    assert flow_report.worst_slack(swapped(text)) == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("name", [
    "slack_no_hold.rpt", "slack_infinite.rpt", "slack_garbled.rpt", "slack_empty.rpt", "route.log",
])
def test_missing_or_garbled_slack_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(case(name))


def test_repeated_slack_line_fails():
    text = case("slack_known.rpt") + "worst slack min 5.000\n"
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(text)


# Command line
def run(*names):
    paths = [os.path.join(CASES, name) for name in names]
    return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)


def test_command_prints_the_three_figures():
    result = run("route.log", "slack_known.rpt", "slack_negative.rpt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 3",
        "slow_slack_ns = 1.867",
        "fast_slack_ns = -0.134",
    ]


@pytest.mark.parametrize("names", [
    ("route.log", "slack_known.rpt", "absent.rpt"),
    ("route_unfinished.log", "slack_known.rpt", "slack_known.rpt"),
    ("route.log", "slack_no_hold.rpt", "slack_known.rpt"),
])
def test_command_fails_without_printing_figures(names):
    result = run(*names)
    assert result.returncode != 0
    assert " = " not in result.stdout
