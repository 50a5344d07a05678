"""Figures of the stock-flow run."""

import os

import pytest

from gisamp import flow

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def paths(text):
    """Header and path blocks of a report, each block starting at its Startpoint line."""
    header, *blocks = text.split("Startpoint:")
    return header, ["Startpoint:" + block for block in blocks]


# Route violations

def test_violations_after_last_iteration():
    assert flow.route_violations(case("flow_route.log")) == 0


def test_violations_take_last_count_not_least():
    text = case("flow_route.log").replace("violations = 6.", "violations = 1.")
    text = text.replace("violations = 0.", "violations = 3.")
    assert flow.route_violations(text) == 3


def test_violations_need_completed_routing():
    text = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.route_violations(text)


def test_violations_of_later_unfinished_routing_fail():
    text = case("flow_route.log") + "[INFO DRT-0199]   Number of violations = 4.\n"
    with pytest.raises(flow.FlowError, match="later detailed routing"):
        flow.route_violations(text)


def test_violations_garbled_count_fails():
    text = case("flow_route.log").replace("violations = 0.", "violations = none.")
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.route_violations(text)


def test_violations_empty_log_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("")


# Slack of one report

def test_slack_known_answer():
    assert flow.worst_slack(case("flow_slow_setup.rpt"), "slow", "max") == pytest.approx(4.1207)
    assert flow.worst_slack(case("flow_slow_hold.rpt"), "slow", "min") == pytest.approx(0.3837)


@pytest.mark.parametrize("name, delay", [("flow_slow_setup.rpt", "max"), ("flow_slow_hold.rpt", "min")])
def test_slack_worst_in_both_orders(name, delay):
    header, blocks = paths(case(name))
    forward = flow.worst_slack(header + "".join(blocks), "slow", delay)
    backward = flow.worst_slack(header + "".join(reversed(blocks)), "slow", delay)
    assert forward == backward
    assert forward == min(float(block.split("slack (")[0].split()[-1]) for block in blocks)


def test_slack_negative_is_read_with_sign():
    text = case("flow_slow_setup.rpt").replace("4.1207   slack (MET)", "-0.0413   slack (VIOLATED)")
    assert flow.worst_slack(text, "slow", "max") == pytest.approx(-0.0413)


def test_slack_of_other_corner_fails():
    with pytest.raises(flow.FlowError, match="corner slow where fast"):
        flow.worst_slack(case("flow_slow_setup.rpt"), "fast", "max")


def test_slack_of_other_path_type_fails():
    with pytest.raises(flow.FlowError, match="path type max where min"):
        flow.worst_slack(case("flow_slow_setup.rpt"), "slow", "min")


def test_slack_without_paths_fails():
    with pytest.raises(flow.FlowError, match="no max paths"):
        flow.worst_slack("No paths found.\n", "slow", "max")


def test_slack_garbled_line_fails():
    text = case("flow_slow_setup.rpt").replace("4.1207   slack (MET)", "4.12O7   slack (MET)")
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.worst_slack(text, "slow", "max")


def test_slack_missing_for_a_path_fails():
    text = case("flow_slow_setup.rpt").replace("4.1207   slack (MET)", "")
    with pytest.raises(flow.FlowError, match="2 paths with 1 slacks"):
        flow.worst_slack(text, "slow", "max")


def test_slack_without_corner_lines_fails():
    text = case("flow_slow_setup.rpt").replace("Corner: slow\n", "")
    with pytest.raises(flow.FlowError, match="corner lines"):
        flow.worst_slack(text, "slow", "max")


# Worst of setup and hold at one corner

def test_corner_takes_hold_when_worse():
    reports = {"setup": case("flow_slow_setup.rpt"), "hold": case("flow_slow_hold.rpt")}
    assert flow.corner_slack(reports, "slow") == pytest.approx(0.3837)


def test_corner_takes_setup_when_worse():
    setup = case("flow_slow_setup.rpt").replace("4.1207   slack (MET)", "0.0120   slack (MET)")
    reports = {"setup": setup, "hold": case("flow_slow_hold.rpt")}
    assert flow.corner_slack(reports, "slow") == pytest.approx(0.0120)


def test_corner_without_hold_report_fails():
    with pytest.raises(flow.FlowError, match="no hold report"):
        flow.corner_slack({"setup": case("flow_slow_setup.rpt")}, "slow")


# Whole run folder

def write_run(folder):
    """Route log and each corner's reports, cut from one slow corner's."""
    (folder / "5_2_route.log").write_text(case("flow_route.log"))
    for corner in flow.CORNERS:
        for check in flow.CHECKS:
            text = case(f"flow_slow_{check}.rpt").replace("Corner: slow", f"Corner: {corner}")
            (folder / f"slack_{corner}_{check}.rpt").write_text(text)


def test_figures_of_a_run(tmp_path):
    write_run(tmp_path)
    values = flow.figures(tmp_path / "5_2_route.log", tmp_path)
    assert values == {
        "route_violations": 0,
        "slack_slow_ns": pytest.approx(0.3837),
        "slack_fast_ns": pytest.approx(0.3837),
    }


def test_figures_missing_report_fails(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "slack_fast_hold.rpt")
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(tmp_path / "5_2_route.log", tmp_path)


def test_main_prints_figures(tmp_path, capsys):
    write_run(tmp_path)
    assert flow.main(["flow", str(tmp_path / "5_2_route.log"), str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "slack_slow_ns = 0.3837",
        "slack_fast_ns = 0.3837",
    ]


def test_main_fails_on_missing_log(tmp_path, capsys):
    assert flow.main(["flow", str(tmp_path / "none.log"), str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
