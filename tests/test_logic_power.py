"""Tests of the logic power measurement"""

import os
import shutil
import subprocess

import pytest

from measure import logic_power
from measure.wave import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def captured():
    with open(os.path.join(CASES, "logic_power_report.txt")) as handle:
        return handle.read()


def replace_once(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def test_known_report():
    print("logic power: captured report")
    result = logic_power.shares(logic_power.parse_report(captured()))
    assert result["bank_uw"] == pytest.approx(94.50016, rel=1e-5)
    assert result["column_min_uw"] == pytest.approx(7.884360, rel=1e-5)
    assert result["column_max_uw"] == pytest.approx(18.22741, rel=1e-5)
    assert result["share_uw"] == pytest.approx(18.8377, rel=1e-4)
    assert result["share_uw"] == pytest.approx(result["column_uw"] + result["bank_uw"] / 16)


def test_doubled_column_fails():
    print("logic power: one column doubled")
    text = replace_once(captured(), " 1.822741e-05 column15", " 3.645482e-05 column15")
    with pytest.raises(MeasureError):
        logic_power.parse_report(text)


def test_doubled_total_fails():
    print("logic power: total doubled")
    text = replace_once(captured(), "3.014032e-04 100.0%", "6.028064e-04 100.0%")
    with pytest.raises(MeasureError):
        logic_power.parse_report(text)


def test_missing_column_fails():
    print("logic power: column missing")
    lines = [line for line in captured().splitlines() if not line.endswith(" column7")]
    with pytest.raises(MeasureError, match="missing"):
        logic_power.parse_report("\n".join(lines))


def test_missing_section_fails():
    print("logic power: instance section missing")
    text = captured().split("power: by instance")[0]
    with pytest.raises(MeasureError, match="by instance"):
        logic_power.parse_report(text)


def test_garbled_line_fails():
    print("logic power: garbled number")
    text = replace_once(captured(), " 1.822741e-05 column15", " 1.82x741e-05 column15")
    with pytest.raises(MeasureError, match="unparsed"):
        logic_power.parse_report(text)


def test_unannotated_pins_fail():
    print("logic power: pins without activity")
    text = replace_once(captured(), "unannotated     0", "unannotated     12")
    with pytest.raises(MeasureError, match="no recorded activity"):
        logic_power.parse_report(text)


def test_empty_report_fails():
    print("logic power: empty report")
    with pytest.raises(MeasureError):
        logic_power.parse_report("")


def test_missing_netlist_fails(tmp_path):
    print("logic power: no netlist")
    with pytest.raises(MeasureError):
        logic_power.logic_uw(str(tmp_path))


def test_flow_runs(tmp_path):
    print("logic power: synthesis, netlist simulation and OpenSTA")
    for tool in ("yosys", "iverilog", "vvp", "sta"):
        assert shutil.which(tool), f"{tool} not found"
    logic = tmp_path / "logic"
    env = dict(os.environ, LOGIC_DIR=str(logic), TMPDIR="/tmp")
    subprocess.run(["yosys", "-q", "-c", "flow/synth.tcl"], cwd=logic_power.ROOT, env=env,
                   check=True)
    result = logic_power.logic_uw(str(tmp_path))
    assert 1.0 < result["share_uw"] < 200.0
    assert result["column_min_uw"] < result["column_uw"] < result["column_max_uw"]
