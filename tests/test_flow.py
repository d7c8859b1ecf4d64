"""Stock flow figures"""

import importlib.util
import os
import subprocess

import pytest

from measure import flow
from measure.wave import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def load_flow_run():
    """flow/run.py as a module, since flow/ is no package."""
    spec = importlib.util.spec_from_file_location("flow_run", os.path.join(ROOT, "flow", "run.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow_run = load_flow_run()


def captured():
    with open(os.path.join(CASES, "flow_report.txt")) as handle:
        return handle.read()


def replace_once(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def fast_first(text):
    """The same report with the fast corner's section ahead of the slow one."""
    head, rest = text.split("corner slow\n")
    slow, fast = rest.split("corner fast\n")
    return head + "corner fast\n" + fast + "corner slow\n" + slow


def test_known_report():
    print("flow: worst setup at slow and worst hold at fast")
    result = flow.figures(flow.parse_report(captured()))
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(1.2345)
    assert result["hold_slack_ns"] == pytest.approx(0.045)


def test_worst_in_both_orders():
    print("flow: the same worst slack with the fast corner first")
    result = flow.figures(flow.parse_report(fast_first(captured())))
    assert result["setup_slack_ns"] == pytest.approx(1.2345)
    assert result["hold_slack_ns"] == pytest.approx(0.045)


def test_negative_slack_is_worst():
    print("flow: a negative slow hold slack wins over the fast one")
    text = replace_once(captured(), "hold_slack_ns 0.2100", "hold_slack_ns -0.0300")
    assert flow.figures(flow.parse_report(text))["hold_slack_ns"] == pytest.approx(-0.03)


def test_violations_counted():
    print("flow: three routing violations")
    text = replace_once(captured(), "route_violations 0", "route_violations 3")
    assert flow.figures(flow.parse_report(text))["route_violations"] == 3


def test_missing_corner_fails():
    print("flow: fast corner missing")
    text = captured().split("corner fast")[0]
    with pytest.raises(MeasureError, match="fast"):
        flow.parse_report(text)


def test_missing_figure_fails():
    print("flow: route violations missing")
    text = replace_once(captured(), "route_violations 0\n", "")
    with pytest.raises(MeasureError, match="route_violations"):
        flow.parse_report(text)


def test_garbled_line_fails():
    print("flow: garbled slack")
    text = replace_once(captured(), "setup_slack_ns 3.5000", "setup_slack_ns 3.5x00")
    with pytest.raises(MeasureError, match="unparsed"):
        flow.parse_report(text)


def test_unknown_line_fails():
    print("flow: line of an unknown kind")
    text = replace_once(captured(), "cells 1642", "cells 1642\nwns -1.0")
    with pytest.raises(MeasureError, match="unparsed"):
        flow.parse_report(text)


def test_repeated_corner_fails():
    print("flow: slow corner twice")
    text = replace_once(captured(), "corner fast", "corner slow")
    with pytest.raises(MeasureError, match="twice"):
        flow.parse_report(text)


def test_unchecked_endpoints_fail():
    print("flow: unconstrained endpoints at the fast corner")
    text = captured().replace("unchecked 0", "unchecked 16", 2).replace("unchecked 16", "unchecked 0", 1)
    with pytest.raises(MeasureError, match="unconstrained"):
        flow.figures(flow.parse_report(text))


def test_untimed_gates_fail():
    print("flow: no clock gating checks at the slow corner")
    text = captured().replace("gating_checks 33", "gating_checks 0", 1)
    with pytest.raises(MeasureError, match="not timed"):
        flow.figures(flow.parse_report(text))


def test_slack_without_paths_fails():
    print("flow: slack of an unconstrained design")
    text = replace_once(captured(), "setup_slack_ns 3.5000", "setup_slack_ns 1e30")
    with pytest.raises(MeasureError, match="beyond"):
        flow.figures(flow.parse_report(text))


def test_empty_report_fails():
    print("flow: empty report")
    with pytest.raises(MeasureError):
        flow.parse_report("")


def test_route_count_must_agree(tmp_path):
    print("flow: router's report and log disagree")
    reports = tmp_path / "reports" / "ihp-sg13g2" / "bank16" / "base"
    logs = tmp_path / "logs" / "ihp-sg13g2" / "bank16" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    with open(os.path.join(CASES, "flow_route_drc.rpt")) as handle:
        (reports / "5_route_drc.rpt").write_text(handle.read())
    (logs / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 9.\n"
                                        "[INFO DRT-0199]   Number of violations = 2.\n")
    assert flow_run.route_violations(str(tmp_path)) == 2
    (logs / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow_run.FlowError, match="differs"):
        flow_run.route_violations(str(tmp_path))
    (logs / "5_2_route.log").write_text("routing stopped\n")
    with pytest.raises(flow_run.FlowError, match="no count"):
        flow_run.route_violations(str(tmp_path))


def test_top_elaborates(tmp_path):
    print("flow: the structural top elaborates with the RTL in Icarus")
    top = tmp_path / "bank16.v"
    flow_run.write_bank16(str(top))
    result = subprocess.run(["iverilog", "-g2012", "-s", "bank16", "-o", str(tmp_path / "top.vvp"),
                             str(top), "rtl/bank.sv", "rtl/column.sv"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = top.read_text()
    assert text.count("column column") == 16
    assert ".code(code[159:150])" in text


def test_bench_without_flow_fails(run_failing):
    print("flow: the bench without FLOW_HOME fails")
    result = run_failing("flow", PYTHONPATH=ROOT)
    assert "flow/run.py failed" in result.stderr
