"""Tests of the logic reset measurement"""

import os
import shutil

import pytest

from measure import logic_reset
from measure.wave import MeasureError
from texts import CASES, case, drop_line, replace_once

def test_known_log():
    print("logic reset: log with four unknown bits in two moments")
    report = logic_reset.parse_output(case("logic_reset_known.txt"), 0)
    assert report["unknowns"] == 4
    assert report["moments"] == [("in reset before any clock edge", 3), ("after pd falls, idle", 1)]
    assert report["named"]["after pd falls, idle"] == ["column 15 code[9]"]


def test_missing_summary_fails():
    print("logic reset: summary missing")
    text = drop_line(case("logic_reset_known.txt"), "tb_reset: summary")
    with pytest.raises(MeasureError, match="no summary"):
        logic_reset.parse_output(text, 0)


def test_garbled_line_fails():
    print("logic reset: garbled unknown line")
    text = replace_once(case("logic_reset_known.txt"), "count[10] is z", "count[10] is q")
    with pytest.raises(MeasureError, match="unparsed"):
        logic_reset.parse_output(text, 0)


def test_unnamed_unknown_fails():
    print("logic reset: a moment counts a bit it does not name")
    text = drop_line(case("logic_reset_known.txt"), "tb_reset: unknown in reset before any clock edge: count")
    with pytest.raises(MeasureError, match="names 2"):
        logic_reset.parse_output(text, 0)


def test_summary_against_moments_fails():
    print("logic reset: summary below and above the moments")
    for wrong in ("unknown=3", "unknown=8"):
        text = replace_once(case("logic_reset_known.txt"), "unknown=4", wrong)
        with pytest.raises(MeasureError, match="moments do not agree"):
            logic_reset.parse_output(text, 0)


def test_short_survey_fails():
    print("logic reset: a survey that left out bits")
    text = replace_once(case("logic_reset_known.txt"), "bits=452", "bits=439")
    with pytest.raises(MeasureError, match="surveyed 439 bits"):
        logic_reset.parse_output(text, 0)


def test_crash_fails():
    print("logic reset: non-zero exit status")
    with pytest.raises(MeasureError, match="status"):
        logic_reset.parse_output(case("logic_reset_known.txt"), 1)


def test_missing_tools_fail(run_failing):
    print("logic reset: no tools on the path")
    run_failing("logic_reset", PDK_ROOT="/opt/nokit")


def test_stub_counts(tmp_path):
    print("logic reset: testbench on a stub with 18 unknown output bits")
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    sources = [os.path.join(logic_reset.ROOT, logic_reset.TESTBENCH), os.path.join(CASES, "logic_reset_stub.sv")]
    report = logic_reset.compile_and_run(str(tmp_path), "stub", sources)
    assert len(report["moments"]) == 4
    assert [count for _, count in report["moments"]] == [18, 18, 18, 18]
    assert report["unknowns"] == 72
    assert "count[10]" in report["named"]["in reset after clock edges"]
    assert "column 15 underflow" in report["named"]["after pd falls, idle"]


def test_rtl_survey_complete(tmp_path):
    print("logic reset: testbench on the RTL surveys every output bit")
    sources = [os.path.join(logic_reset.ROOT, name) for name in [logic_reset.TESTBENCH] + logic_reset.RTL]
    report = logic_reset.compile_and_run(str(tmp_path), "rtl", sources)
    assert report["bits"] == 4 * (18 + 16 * 13)
