"""Decision count of the comparator alone"""

import numpy as np
import pytest

from measure import cmp_alone, wave

SLOPE = 0.15 / 2e-6


def alone_run(delay, step=0.05):
    """az opens at 3.2 us, the column falls by step at 3.5 us, the ramp starts at 4.2 us."""
    time = np.arange(0, 7e-6, 1e-9)
    az = np.where((time > 0.25e-6) & (time < 3.2e-6), 1.2, 0.0)
    ramp = 0.5 + np.clip(time - 4.2e-6, 0, 2e-6) * SLOPE
    column = np.where(time > 3.5e-6, 1.2 - step, 1.2)
    match = 4.2e-6 + step / SLOPE
    out = np.where(time > match + delay, 1.2, 0.0)
    return time, ramp, column, out, az


def test_one_clean_decision():
    print("checking one rising edge after the column settles")
    time, ramp, column, out, az = alone_run(50e-9)
    assert cmp_alone.decisions(time, ramp, column, out, az) == 1


def test_known_delay_and_sign():
    print("checking a 50 ns delay, and an early decision reading negative")
    time, ramp, column, out, az = alone_run(50e-9)
    assert cmp_alone.delay(time, ramp, column, out, az) == pytest.approx(50e-9, abs=2e-9)
    time, ramp, column, out, az = alone_run(-100e-9)
    assert cmp_alone.delay(time, ramp, column, out, az) == pytest.approx(-100e-9, abs=2e-9)


def test_chatter_counts_every_edge():
    print("checking that a rise, fall and rise again counts three")
    time, ramp, column, out, az = alone_run(50e-9)
    out = np.where((time > 5.0e-6) & (time < 5.1e-6), 0.0, out)
    assert cmp_alone.decisions(time, ramp, column, out, az) == 3


def test_high_before_the_ramp_is_no_decision():
    print("checking that out high when the column settles counts none")
    time, ramp, column, out, az = alone_run(50e-9)
    out = np.where(time > 3.0e-6, 1.2, 0.0)
    assert cmp_alone.decisions(time, ramp, column, out, az) == 0


def test_no_edge_is_no_decision():
    print("checking that out stuck low counts none")
    time, ramp, column, out, az = alone_run(50e-9)
    assert cmp_alone.decisions(time, ramp, column, np.zeros_like(out), az) == 0


def test_kickback_after_the_decision_is_skipped():
    print("checking that a column kicked down after the decision still gives one decision and its delay")
    time, ramp, column, out, az = alone_run(50e-9)
    column = np.where(time > 4.9e-6, column - 0.03, column)
    assert cmp_alone.decisions(time, ramp, column, out, az) == 1
    assert cmp_alone.delay(time, ramp, column, out, az) == pytest.approx(50e-9, abs=2e-9)


def test_flat_column_fails():
    print("checking that a column that never falls fails")
    time, ramp, column, out, az = alone_run(50e-9)
    with pytest.raises(wave.MeasureError):
        cmp_alone.decisions(time, ramp, np.full_like(column, 1.2), out, az)


def test_missing_and_garbled_tables_fail(tmp_path, run_failing):
    print("checking that a missing and a garbled table both fail")
    run_failing("cmp_alone")
    (tmp_path / "alone.txt").write_text("0 0.5 0 1.2 0 1.2\nnot numbers\n")
    run_failing("cmp_alone")
