"""Tests of the flow's report parsing"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_figures_take_the_worst_corner_and_add_every_violation():
    values = flow.figures(case("flow_report.txt"), case("flow_drc.rpt"), case("flow_route.log"))
    assert values["setup_slack_ns"] == pytest.approx(4.12)
    assert values["hold_slack_ns"] == pytest.approx(0.08)
    assert values["violations"] == 2 + 1 + 2 + 1


def test_worst_slack_in_either_order():
    swapped = case("flow_report.txt").replace("slow", "corner_a").replace("fast", "slow").replace("corner_a", "fast")
    values = flow.figures(swapped, case("flow_drc.rpt"), case("flow_route.log"))
    assert values["setup_slack_ns"] == pytest.approx(4.12)
    assert values["hold_slack_ns"] == pytest.approx(0.08)


def test_negative_slack_is_kept():
    report = case("flow_report.txt").replace("fast hold_slack_ns 0.0800", "fast hold_slack_ns -0.1600")
    assert flow.figures(report, "", "Number of violations = 0.\n")["hold_slack_ns"] == pytest.approx(-0.16)


def test_route_counts():
    assert flow.route_violations(case("flow_drc.rpt")) == 2
    assert flow.route_violations("") == 0
    assert flow.router_total(case("flow_route.log")) == 2


def test_report_missing_a_corner_fails():
    report = "\n".join(line for line in case("flow_report.txt").splitlines() if "fast hold" not in line)
    with pytest.raises(flow.FlowError):
        flow.parse_report(report)


@pytest.mark.parametrize("line", ["flow: slow setup_slack_ns nan", "flow: slow setup_slack_ns", "flow: slow setup_slack_ns 1.0 ns"])
def test_garbled_report_line_fails(line):
    with pytest.raises(flow.FlowError):
        flow.parse_report(case("flow_report.txt") + line + "\n")


@pytest.mark.parametrize("old, new", [
    ("slow setup_slack_ns 4.1200", "slow setup_slack_ns 1000000000000000019884624838656.0000"),
    ("fast hold_slack_ns 0.0800", "fast hold_slack_ns 1e+30"),
    ("fast hold_slack_ns 0.0800", "fast hold_slack_ns -1e+30"),
])
def test_unconstrained_slack_fails(old, new):
    report = case("flow_report.txt")
    assert old in report
    with pytest.raises(flow.FlowError):
        flow.parse_report(report.replace(old, new))


def test_repeated_report_line_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_report(case("flow_report.txt") + "flow: antenna_violations 0\n")


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("some text\n" + case("flow_drc.rpt"))


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.router_total("[INFO DRT-0198] Complete detail routing.\n")


def test_report_and_router_disagreeing_fails():
    with pytest.raises(flow.FlowError):
        flow.figures(case("flow_report.txt"), case("flow_drc.rpt"), "Number of violations = 3.\n")


def test_unconstrained_endpoint_fails():
    report = case("flow_report.txt").replace("flow: unconstrained_endpoints 0",
                                              "Warning: There is 1 unconstrained endpoint.\n"
                                              "  release_sync[0]$_DFF_PN0_/D\n"
                                              "flow: unconstrained_endpoints 1")
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.parse_report(report)


def test_missing_unconstrained_count_fails():
    report = case("flow_report.txt").replace("flow: unconstrained_endpoints 0\n", "")
    with pytest.raises(flow.FlowError, match="unconstrained_endpoints"):
        flow.parse_report(report)


def test_unconstrained_count_against_the_timer_warning_fails():
    report = case("flow_report.txt").replace("flow: unconstrained_endpoints 0",
                                              "Warning: There are 3 unconstrained endpoints.\n"
                                              "flow: unconstrained_endpoints 0")
    with pytest.raises(flow.FlowError, match="warns of 3"):
        flow.parse_report(report)


def test_fraction_of_an_endpoint_fails():
    report = case("flow_report.txt").replace("flow: unconstrained_endpoints 0", "flow: unconstrained_endpoints 0.5")
    with pytest.raises(flow.FlowError):
        flow.parse_report(report)


def test_results_of_other_sources_are_refused():
    stamp = "aaaa  rtl/kd_seq.sv\nbbbb  flow/config.mk\n"
    flow.check_fingerprint(stamp, stamp)
    with pytest.raises(flow.FlowError, match="config.mk"):
        flow.check_fingerprint(stamp, stamp.replace("bbbb", "cccc"))
    with pytest.raises(flow.FlowError, match="run make routed"):
        flow.check_fingerprint("", stamp)
