import re
import shutil
from pathlib import Path

import pytest

import viora_flow
from viora_flow import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


def blocks(text):
    return [block for block in re.split(r"(?m)^(?=Startpoint: )", text) if block.strip()]


@pytest.fixture
def run(tmp_path):
    """A copy of the stored reports and log, laid out as one folder."""
    folder = tmp_path / "run"
    shutil.copytree(CASES, folder)
    (folder / "viora_checks_unclocked.rpt").unlink()
    return folder


# WHOLE RUN
def test_figures_of_the_stored_run(run):
    # Setup is worst at slow (2.21 against 2.60 ns), hold at fast (0.12 against 0.29 ns).
    assert viora_flow.figures(run, run) == {
        "setup_slack_ns": 2.21,
        "hold_slack_ns": 0.12,
        "route_violations": 0,
        "antenna_violations": 0,
    }


@pytest.mark.parametrize("name", [
    "viora_checks.rpt", "viora_slow_max.rpt", "viora_fast_max.rpt", "viora_slow_min.rpt",
    "viora_fast_min.rpt", "5_2_route.log", "5_route_drc.rpt",
])
def test_a_missing_report_fails(run, name):
    (run / name).unlink()
    with pytest.raises(FlowError):
        viora_flow.figures(run, run)


def test_an_unclocked_register_fails_the_run(run):
    shutil.copy(CASES / "viora_checks_unclocked.rpt", run / "viora_checks.rpt")
    with pytest.raises(FlowError, match="unclocked"):
        viora_flow.figures(run, run)


# CHECK_SETUP
def test_a_clean_check_setup_reports_nothing():
    assert viora_flow.setup_findings((CASES / "viora_checks.rpt").read_text()) == []


def test_unclocked_pins_are_findings():
    findings = viora_flow.setup_findings((CASES / "viora_checks_unclocked.rpt").read_text())
    assert len(findings) == 17
    assert "path2.total[9]$_DFF_NP0_/CLK" in findings[-1]


@pytest.mark.parametrize("text", ["", "begin check_setup\n", "end check_setup\nbegin check_setup\n"])
def test_a_check_setup_report_without_its_markers_fails(text):
    with pytest.raises(FlowError):
        viora_flow.setup_findings(text)


# SLACK
def test_the_worst_slack_is_found_in_either_order():
    paths = blocks((CASES / "viora_slow_max.rpt").read_text())
    assert viora_flow.worst_slack("".join(paths), "slow") == 2.21
    assert viora_flow.worst_slack("".join(reversed(paths)), "slow") == 2.21


def test_a_negative_slack_keeps_its_sign():
    text = (CASES / "viora_fast_min.rpt").read_text().replace("0.12   slack (MET)", "-0.12   slack (VIOLATED)", 1)
    assert viora_flow.worst_slack(text, "fast") == -0.12


def test_a_report_of_the_other_scene_fails():
    with pytest.raises(FlowError):
        viora_flow.worst_slack((CASES / "viora_slow_max.rpt").read_text(), "fast")


@pytest.mark.parametrize("old, new", [
    ("2.21   slack (MET)", "2.2l   slack (MET)"),
    ("2.21   slack (MET)", "-2.21   slack (MET)"),
    ("2.21   slack (MET)", "2.21   slack (VIOLATED)"),
    ("2.21   slack (MET)", ""),
])
def test_a_garbled_slack_line_fails(old, new):
    text = (CASES / "viora_slow_max.rpt").read_text().replace(old, new)
    with pytest.raises(FlowError):
        viora_flow.worst_slack(text, "slow")


def test_a_report_with_no_path_fails():
    with pytest.raises(FlowError):
        viora_flow.worst_slack("No paths found.\n", "slow")


# ROUTING
def test_route_violations_come_from_the_last_iteration():
    log = (CASES / "5_2_route.log").read_text()
    assert viora_flow.route_violations(log, "") == 0
    two = log.replace("Number of violations = 0.", "Number of violations = 2.")
    report = "violation type: Metal Spacing\n\tsrcs: net:VDD net:osc1\n" * 2
    assert viora_flow.route_violations(two, report) == 2


def test_a_drc_report_that_disagrees_with_the_log_fails():
    log = (CASES / "5_2_route.log").read_text()
    with pytest.raises(FlowError):
        viora_flow.route_violations(log, "violation type: Metal Spacing\n")


def test_a_routing_log_without_a_count_fails():
    with pytest.raises(FlowError):
        viora_flow.route_violations("[INFO DRT-0194] Start detail routing.\n", "")


def test_antenna_violations_after_routing():
    log = (CASES / "5_2_route.log").read_text()
    assert viora_flow.antenna_violations(log) == 0
    last = log.rfind("Found 0 net violations")
    assert viora_flow.antenna_violations(log[:last] + log[last:].replace("Found 0", "Found 3", 1)) == 3


def test_an_antenna_check_before_detailed_routing_does_not_count():
    log = (CASES / "5_2_route.log").read_text()
    before_routing = "[INFO ANT-0002] Found 0 net violations.\n" + log.split("[INFO DRT-0180]")[0]
    with pytest.raises(FlowError):
        viora_flow.antenna_violations(before_routing)
