"""Offset and hysteresis measurement"""


import numpy as np
import pytest

from measure import cmp_offset, wave


def sweep(rise_at, fall_at, reference=1.5):
    """Column swept up by 4 mV and back after az, out deciding at the given column levels."""
    time = np.linspace(0, 70e-6, 14001)
    az = np.where(time < 4e-6, 1.2, 0.0)
    column = np.interp(time, [0, 5e-6, 5.5e-6, 37.5e-6, 69.5e-6, 70e-6],
                       [reference, reference, reference - 4e-3, reference + 4e-3, reference - 4e-3, reference - 4e-3])
    out = np.zeros_like(time)
    rising = time < 37.5e-6
    out[rising & (time > 5.5e-6) & (column >= rise_at)] = 1.2
    out[~rising & (column > fall_at)] = 1.2
    return time, column, out, az


def test_known_offset_and_hysteresis():
    print("checking a 1 mV offset with 2 mV of hysteresis")
    offset, hysteresis = cmp_offset.offset_and_hysteresis(*sweep(1.501, 1.499))
    assert offset == pytest.approx(1.0, abs=0.02)
    assert hysteresis == pytest.approx(2.0, abs=0.02)


def test_negative_offset_keeps_its_sign():
    print("checking a -1.5 mV offset")
    offset, hysteresis = cmp_offset.offset_and_hysteresis(*sweep(1.4985, 1.4975))
    assert offset == pytest.approx(-1.5, abs=0.02)
    assert hysteresis == pytest.approx(1.0, abs=0.02)


def test_no_decision_fails():
    print("checking that a silent output fails")
    time, column, out, az = sweep(1.501, 1.499)
    with pytest.raises(wave.MeasureError):
        cmp_offset.offset_and_hysteresis(time, column, np.zeros_like(out), az)


def test_garbled_table_fails(tmp_path, run_failing):
    print("checking that a garbled table fails")
    (tmp_path / "offset.txt").write_text("0 1.5 0 0 0 1.2\n1e-9 nan? 1e-9 0 1e-9 1.2\n")
    run_failing("cmp_offset")


def test_missing_table_fails(tmp_path, run_failing):
    print("checking that a missing table fails")
    run_failing("cmp_offset")
