"""Delay and spread measurement"""


import numpy as np
import pytest

from measure import cmp_delay, wave

SLOPE = 0.5 / 10.24e-6


def column_run(fall, delay):
    """Ramp released at 5 us, column falling by fall at 4.4 us, out rising delay after the match."""
    time = np.arange(0, 16e-6, 1e-9)
    az = np.where(time < 4e-6, 1.2, 0.0)
    ramp = np.where(time > 5e-6, (time - 5e-6) * SLOPE, 0.0)
    column = np.where(time > 4.4e-6, 1.5 - fall, 1.5)
    match = 5e-6 + fall / SLOPE
    out = np.where(time > match + delay, 1.2, 0.0)
    return time, ramp, column, out, az


def test_known_delay():
    print("checking a 200 ns delay at 250 mV")
    time, ramp, column, out, az = column_run(0.25, 200e-9)
    assert cmp_delay.delay(time, ramp, column, out, az) == pytest.approx(200e-9, abs=2e-9)


def test_early_decision_is_negative():
    print("checking that a decision before the match reads negative")
    time, ramp, column, out, az = column_run(0.25, -50e-9)
    assert cmp_delay.delay(time, ramp, column, out, az) == pytest.approx(-50e-9, abs=2e-9)


def test_spread_in_both_orders():
    print("checking the spread with the largest delay first and last")
    assert cmp_delay.spread([3e-7, 1e-7, 2e-7]) == pytest.approx(2e-7)
    assert cmp_delay.spread([1e-7, 2e-7, 3.5e-7]) == pytest.approx(2.5e-7)


def test_startup_dip_and_glitch_are_skipped():
    print("checking that a column dip before az opens and an out glitch before the fall are skipped")
    time, ramp, column, out, az = column_run(0.25, 200e-9)
    column = np.where((time > 0.2e-6) & (time < 0.6e-6), 1.0, column)
    out = np.where((time > 4.1e-6) & (time < 4.3e-6), 1.2, out)
    assert cmp_delay.delay(time, ramp, column, out, az) == pytest.approx(200e-9, abs=2e-9)


def test_out_high_at_fall_fails():
    print("checking that out still high when the column settles fails")
    time, ramp, column, out, az = column_run(0.25, 200e-9)
    out = np.where((time > 4.1e-6) & (time < 4.6e-6), 1.2, out)
    with pytest.raises(wave.MeasureError):
        cmp_delay.delay(time, ramp, column, out, az)


def test_flat_column_fails():
    print("checking that a column that never falls fails")
    time, ramp, column, out, az = column_run(0.25, 100e-9)
    with pytest.raises(wave.MeasureError):
        cmp_delay.delay(time, ramp, np.full_like(column, 1.5), out, az)


def two_conversions(delay_first, delay_second):
    """A 1x conversion as above, then a second one with az from 18.6 to 19.6 us and the ramp from 20.4 us."""
    time, ramp, column, out, az = column_run(0.25, delay_first)
    time = np.arange(0, 23e-6, 1e-9)
    first = time < 18.5e-6
    az = np.where((time < 4e-6) | ((time > 18.6e-6) & (time < 19.6e-6)), 1.2, 0.0)
    ramp = np.where(first, np.where(time > 5e-6, (time - 5e-6) * SLOPE, 0.0),
                    np.where(time > 20.4e-6, (time - 20.4e-6) * 8 * SLOPE, 0.0))
    column = np.where(first, np.where(time > 4.4e-6, 1.25, 1.5), np.where(time > 19.9e-6, 1.25, 1.5))
    out = np.where(first, time > 5e-6 + 0.25 / SLOPE + delay_first,
                   time > 20.4e-6 + 0.25 / (8 * SLOPE) + delay_second) * 1.2
    return time, ramp, column, out, az


def test_windows_pick_each_conversion():
    print("checking 300 ns at 1x and 80 ns at 8x in one table, and the reverse order of sizes")
    table = two_conversions(300e-9, 80e-9)
    assert cmp_delay.delay(*table, start=0.0, stop=18.5e-6) == pytest.approx(300e-9, abs=2e-9)
    assert cmp_delay.delay(*table, start=18.5e-6) == pytest.approx(80e-9, abs=2e-9)
    table = two_conversions(60e-9, 150e-9)
    assert cmp_delay.delay(*table, start=0.0, stop=18.5e-6) == pytest.approx(60e-9, abs=2e-9)
    assert cmp_delay.delay(*table, start=18.5e-6) == pytest.approx(150e-9, abs=2e-9)


def test_decision_after_window_fails():
    print("checking that a 1x decision after the window's end fails")
    table = two_conversions(300e-9, 80e-9)
    with pytest.raises(wave.MeasureError):
        cmp_delay.delay(*table, start=0.0, stop=9e-6)


def test_missing_table_fails(tmp_path, run_failing):
    print("checking that a missing table fails")
    run_failing("cmp_delay")


def test_garbled_table_fails(tmp_path, run_failing):
    print("checking that a table with too few columns fails")
    (tmp_path / "delay.txt").write_text("0 0 0 1.2\n1e-9 0 1e-9 1.2\n")
    run_failing("cmp_delay")
