# ----------------------------------------------------------------------------
# test_flow.py  known answers for the flow report readers
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import run_flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return run_flow.read_text(os.path.join(CASES, name))


def report(section, rows):
    header = ["", "                                      Required    Actual",
              "Endpoint                                 Delay     Delay     Slack",
              "-" * 66]
    return "\n".join([f"{section} group clk"] + header + rows + [""])


def row(name, slack):
    verdict = "VIOLATED" if slack < 0 else "MET"
    return f"{name} (sky130_fd_sc_hd__dfrtp_1)    1.0000    1.0000   {slack:.4f} ({verdict})"


SETUP_ROW = row("count[0]$_DFF_PN0_/D", 98.1989)


# ----------------------------------------------------------------------------
# Router log
# ----------------------------------------------------------------------------

def test_route_violations_take_the_last_iteration():
    assert run_flow.route_violations(case("flow_route.log")) == 0


def test_route_violations_last_count_not_the_largest():
    text = ("[INFO DRT-0199]   Number of violations = 0.\n"
            "[INFO DRT-0199]   Number of violations = 3.\n")
    assert run_flow.route_violations(text) == 3


def test_route_log_without_count_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_route_garbled_count_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations("[INFO DRT-0199]   Number of violations = 1O.\n")


# ----------------------------------------------------------------------------
# Corner slacks
# ----------------------------------------------------------------------------

def test_slacks_known_report():
    setup, hold = run_flow.worst_slacks(case("flow_slack_slow.log"))
    assert setup == pytest.approx(20.0239, abs=1e-4)
    assert hold == pytest.approx(0.6686, abs=1e-4)


def test_violated_hold_reads_negative():
    setup, hold = run_flow.worst_slacks(case("flow_slack_violated.log"))
    assert hold == pytest.approx(-0.0321, abs=1e-4)
    assert setup == pytest.approx(20.0239, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_hold_in_either_order(order):
    rows = [row("rst_sync[1]$_DFF_PN0_/D", 0.6482), row("count[3]$_DFF_PN0_/D", -0.1250)]
    text = report("max_delay/setup", [SETUP_ROW]) + report("min_delay/hold", rows[::order])
    assert run_flow.worst_slacks(text)[1] == pytest.approx(-0.1250, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_setup_over_groups_in_either_order(order):
    sections = [report("max_delay/setup", [row("trim[2]/D", 7.5000)]),
                report("max_delay/setup", [row("cal/D", 2.2500)])]
    text = "".join(sections[::order]) + report("min_delay/hold", [row("pq/D", 0.3000)])
    assert run_flow.worst_slacks(text)[0] == pytest.approx(2.2500, abs=1e-4)


def test_missing_report_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_text(tmp_path / "slack_slow.log")


def test_report_without_hold_paths_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slacks(report("max_delay/setup", [SETUP_ROW]))


def test_garbled_slack_line_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slacks(case("flow_slack_garbled.log"))


def test_slack_against_its_verdict_fails():
    line = SETUP_ROW.replace("98.1989 (MET)", "-98.1989 (MET)")
    text = report("max_delay/setup", [line]) + report("min_delay/hold", [row("pq/D", 0.3000)])
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slacks(text)
