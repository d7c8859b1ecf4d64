"""Tests of the logic testbench's measurement"""

import shutil

import pytest

from measure import logic
from measure.wave import MeasureError
from texts import case, drop_line, replace_once


def test_known_pass():
    print("logic: passing log")
    report = logic.parse_output(case("logic_bench_pass.txt"), 0)
    assert report["failures"] == 0
    assert report["checks"] == 104
    assert [entry["checks"] for entry in report["cases"]] == [20, 84]


def test_known_failures():
    print("logic: log with three failures in two cases")
    report = logic.parse_output(case("logic_bench_fail.txt"), 1)
    assert report["failures"] == 3
    assert [entry["failures"] for entry in report["cases"]] == [0, 2, 1]
    assert len(report["messages"]) == 3
    assert report["messages"][2].startswith("FAIL at 115300.0 ns: case 3: column 5 held")


def test_missing_summary_fails():
    print("logic: summary missing")
    text = drop_line(case("logic_bench_pass.txt"), "tb_logic: summary")
    with pytest.raises(MeasureError, match="no summary"):
        logic.parse_output(text, 0)


def test_garbled_line_fails():
    print("logic: garbled case line")
    text = replace_once(case("logic_bench_pass.txt"), "case 2 passed, 84 checks", "case 2 pased, 84 checks")
    with pytest.raises(MeasureError, match="unparsed"):
        logic.parse_output(text, 0)


def test_garbled_summary_fails():
    print("logic: garbled summary")
    text = replace_once(case("logic_bench_fail.txt"), "failures=3", "failures=3x")
    with pytest.raises(MeasureError, match="unparsed"):
        logic.parse_output(text, 1)


def test_unlisted_failure_fails():
    print("logic: a failure counted but not listed")
    text = drop_line(case("logic_bench_fail.txt"), "tb_logic: FAIL at 115300.0")
    with pytest.raises(MeasureError, match="lists 0"):
        logic.parse_output(text, 1)


def test_summary_against_cases_fails():
    print("logic: summary counts fewer failures than the cases, both ways")
    text = replace_once(case("logic_bench_fail.txt"), "checks=98 failures=3", "checks=98 failures=2")
    text = replace_once(text, "tb_logic: 3 failures", "tb_logic: 2 failures")
    with pytest.raises(MeasureError, match="cases do not agree"):
        logic.parse_output(text, 1)
    text = replace_once(case("logic_bench_pass.txt"), "checks=104", "checks=208")
    with pytest.raises(MeasureError, match="cases do not agree"):
        logic.parse_output(text, 0)


def test_missing_case_end_fails():
    print("logic: a case without its end line")
    text = drop_line(case("logic_bench_pass.txt"), "tb_logic: case 1 passed")
    with pytest.raises(MeasureError, match="no end line"):
        logic.parse_output(text, 0)


def test_status_against_summary_fails():
    print("logic: exit status that contradicts the summary")
    with pytest.raises(MeasureError, match="status"):
        logic.parse_output(case("logic_bench_pass.txt"), 1)
    with pytest.raises(MeasureError, match="status"):
        logic.parse_output(case("logic_bench_fail.txt"), 0)
    with pytest.raises(MeasureError, match="status"):
        logic.parse_output(case("logic_bench_fail.txt"), -11)


def test_time_out_fails():
    print("logic: testbench stopped by its cycle limit")
    text = "\n".join(case("logic_bench_pass.txt").splitlines()[:3]) + "\n"
    text += "FATAL: tb/tb_logic.sv:59: tb_logic: no end after 40000 cycles\n"
    text += "       Time: 800000000  Scope: tb_logic\n"
    with pytest.raises(MeasureError, match="stopped: tb_logic: no end"):
        logic.parse_output(text, 1)


def test_empty_output_fails():
    print("logic: empty output")
    with pytest.raises(MeasureError):
        logic.parse_output("", 0)


def test_missing_tools_fail(run_failing):
    print("logic: no iverilog on the path")
    run_failing("logic")


def test_testbench_runs(tmp_path):
    print("logic: the testbench on this tree, parsed")
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    report = logic.bench(str(tmp_path))
    assert len(report["cases"]) == 11
    # The count follows the latencies, 498 checks at 14 and 22 counts
    assert report["checks"] > 400
    assert (tmp_path / "tb_logic.log").is_file()
