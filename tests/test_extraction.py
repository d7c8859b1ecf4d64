"""Extracted comparator against its schematic"""

import numpy as np
import pytest

from measure import extraction, wave
from tests.test_cmp_offset import sweep


def write_table(folder, rise_at, fall_at):
    time, column, out, az = sweep(rise_at, fall_at)
    folder.mkdir()
    rows = np.column_stack([time, column, time, out, time, az])
    np.savetxt(folder / "offset.txt", rows)
    return folder


def test_difference_keeps_its_sign():
    print("checking the difference in both orders")
    assert extraction.difference(0.5, 0.2) == pytest.approx(0.3)
    assert extraction.difference(0.2, 0.5) == pytest.approx(-0.3)


def test_missing_offset_fails():
    print("checking that a missing offset fails")
    with pytest.raises(wave.MeasureError):
        extraction.difference(float("nan"), 0.1)
    with pytest.raises(wave.MeasureError):
        extraction.difference(0.1, None)


def test_offsets_from_two_runs(tmp_path):
    print("checking 0.4 mV extracted against -0.2 mV schematic")
    extracted = extraction.offset_of(write_table(tmp_path / "extracted", 1.5004, 1.4990))
    schematic = extraction.offset_of(write_table(tmp_path / "schematic", 1.4998, 1.4990))
    assert extracted == pytest.approx(0.4, abs=0.02)
    assert schematic == pytest.approx(-0.2, abs=0.02)
    assert extraction.difference(extracted, schematic) == pytest.approx(0.6, abs=0.03)


def test_garbled_run_fails(tmp_path):
    print("checking that a garbled table fails")
    (tmp_path / "offset.txt").write_text("0 1.5 0 0 0 1.2\n1e-9 x 1e-9 0 1e-9 1.2\n")
    with pytest.raises(wave.MeasureError):
        extraction.offset_of(tmp_path)


def test_missing_environment_fails(tmp_path, run_failing):
    print("checking that a bench without its netlist fails")
    run_failing("extraction")


def test_missing_delay_table_fails(tmp_path):
    print("checking that a delay run without its table fails")
    with pytest.raises(wave.MeasureError):
        extraction.delay_8x_of(tmp_path)
