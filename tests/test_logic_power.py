"""Logic power measurement"""

import os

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
    print("logic power: captured report of the routed bank")
    result = logic_power.shares(logic_power.parse_report(captured()))
    assert result["total_uw"] == pytest.approx(398.2635, rel=1e-6)
    assert result["clock_uw"] == pytest.approx(96.72678, rel=1e-6)
    assert result["share_uw"] == pytest.approx(24.89147, rel=1e-6)


def test_share_is_a_sixteenth():
    print("logic power: one column's share of the whole bank")
    report = logic_power.parse_report(captured())
    report["total"] *= 2
    assert logic_power.shares(report)["share_uw"] == pytest.approx(2 * 24.89147, rel=1e-6)


def test_doubled_group_fails():
    print("logic power: clock network doubled")
    text = replace_once(captured(), "9.672678e-05  24.3%", "1.934536e-04  24.3%")
    with pytest.raises(MeasureError, match="add up"):
        logic_power.parse_report(text)


def test_doubled_total_fails():
    print("logic power: total doubled")
    text = replace_once(captured(), "3.982635e-04 100.0%", "7.965270e-04 100.0%")
    with pytest.raises(MeasureError, match="add up"):
        logic_power.parse_report(text)


def test_missing_group_fails():
    print("logic power: clock group missing")
    lines = [line for line in captured().splitlines() if not line.startswith("Clock")]
    with pytest.raises(MeasureError, match="Clock"):
        logic_power.parse_report("\n".join(lines))


def test_missing_section_fails():
    print("logic power: whole-bank section missing")
    text = captured().split("power: whole bank")[0]
    with pytest.raises(MeasureError, match="whole bank"):
        logic_power.parse_report(text)


def test_garbled_line_fails():
    print("logic power: garbled number")
    text = replace_once(captured(), "2.652958e-05", "2.6529x8e-05")
    with pytest.raises(MeasureError, match="unparsed"):
        logic_power.parse_report(text)


def test_unannotated_pins_fail():
    print("logic power: pins without activity")
    text = replace_once(captured(), "unannotated     0", "unannotated     12")
    with pytest.raises(MeasureError, match="activity"):
        logic_power.parse_report(text)


def test_unannotated_drivers_fail():
    print("logic power: drivers without parasitics")
    text = replace_once(captured(), "Found 0 unannotated drivers.", "Found 3 unannotated drivers.")
    with pytest.raises(MeasureError, match="parasitics"):
        logic_power.parse_report(text)


def test_missing_annotation_fails():
    print("logic power: parasitic annotation not reported")
    text = replace_once(captured(), "Found 0 unannotated drivers.\n", "")
    with pytest.raises(MeasureError, match="parasitic annotation"):
        logic_power.parse_report(text)


def test_empty_report_fails():
    print("logic power: empty report")
    with pytest.raises(MeasureError):
        logic_power.parse_report("")


def test_sdf_header_dropped(tmp_path):
    print("logic power: SDF header lines that Icarus can't read")
    sdf = tmp_path / "bank16.sdf"
    sdf.write_text(' (DIVIDER /)\n (VOLTAGE 1.200::1.200)\n (PROCESS "1.000::1.000")\n'
                   ' (TEMPERATURE 25.000::25.000)\n (TIMESCALE 1ns)\n')
    logic_power.plain_sdf(str(sdf))
    assert sdf.read_text() == " (DIVIDER /)\n (TIMESCALE 1ns)\n"


def test_missing_results_fail(tmp_path):
    print("logic power: no routed bank")
    with pytest.raises(MeasureError, match="missing"):
        logic_power.routed_power(str(tmp_path), str(tmp_path / "logic"))


def test_bench_without_tools_fails(run_failing):
    print("logic power: the bench without its tools fails")
    result = run_failing("logic_power", PDK_ROOT="/nonexistent")
    assert "not found" in result.stderr
