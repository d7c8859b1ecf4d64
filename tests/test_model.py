"""Model parameter fits and model figures"""

import math
import os

import numpy as np
import pytest

from measure import model, wave

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_soft_reset_law_recovers_level_and_slope():
    print("fitting pd = 2.77 + 25.5 mV ln(t) over a 9 us reset")
    time = np.linspace(0.2e-6, 9.2e-6, 9001)
    pd = 2.77 + 0.0255 * np.log(np.maximum(time - 0.2e-6, 1e-12))
    level, slope = model.soft_reset_law(time, pd, 0.2e-6, 9.2e-6)
    assert level == pytest.approx(2.77, abs=1e-4)
    assert slope == pytest.approx(0.0255, rel=1e-3)


def test_soft_reset_law_rejects_a_flat_reset():
    time = np.linspace(0.2e-6, 9.2e-6, 9001)
    with pytest.raises(wave.MeasureError):
        model.soft_reset_law(time, np.full_like(time, 2.4), 0.2e-6, 9.2e-6)


def test_reset_after_a_dark_frame_ends_higher():
    print("a dark frame leaves pd near its reset level, so the next reset ends higher")
    after_bright = model.reset_after(2.77, 0.0255, 0.0317, 1.95, 1e-6)
    after_dark = model.reset_after(2.77, 0.0255, 0.0317, 2.386, 1e-6)
    assert after_bright == pytest.approx(2.77 + 0.0255 * math.log(1e-6), abs=1e-4)
    assert after_dark - after_bright == pytest.approx(0.0176, abs=1e-3)


def test_feedthrough_is_the_drop_as_rst_falls():
    time = np.linspace(0, 1e-6, 1001)
    pd = np.where(time < 0.5e-6, 2.44, 2.41)
    assert model.feedthrough(time, pd, 0.45e-6) == pytest.approx(0.03, abs=1e-9)


def test_capacitance_from_equal_steps():
    print("three 3.72 fC steps of 164.4 mV each give 22.6 fF")
    levels = [2.44, 2.44 - 0.1644, 2.44 - 0.3288, 2.44 - 0.4932]
    assert model.photodiode_capacitance(levels, 3.72e-15) == pytest.approx(22.63e-15, rel=1e-3)


def test_capacitance_fails_when_pd_rises():
    with pytest.raises(wave.MeasureError):
        model.photodiode_capacitance([2.4, 2.3, 2.35, 2.2], 3.72e-15)


def test_follower_gain_offset_and_bend():
    pd = np.array([2.44, 2.28, 2.11, 1.95])
    col = 1.45 + 0.84 * (pd - 2.44) + 0.02 * (pd - 2.44) ** 2
    reference, offset, gain, bend = model.follower(pd, col)
    assert (reference, offset, gain, bend) == pytest.approx((2.44, 1.45, 0.84, 0.02), abs=1e-6)


def test_follower_rejects_an_inverting_stage():
    pd = np.array([2.44, 2.28, 2.11, 1.95])
    with pytest.raises(wave.MeasureError):
        model.follower(pd, 1.45 - 0.84 * (pd - 2.44))


def test_column_follow_in_seconds():
    time = np.linspace(17.9e-6, 19.0e-6, 1101)
    ramp = np.clip((time - 18e-6) * 5e5, 0, None)
    col = 1.40 + np.where(time > 18.05e-6, 1.8e-3, 0.0)
    assert model.column_follow(time, col, ramp, 17.95e-6, 18.6e-6, 18.8e-6) == pytest.approx(3.6e-9, rel=1e-3)


def synthetic_ramp(start=18e-9, slope=63e3, curvature=-5e5, release=6.2e-6, end=16.74e-6):
    time = np.linspace(5e-6, 17e-6, 60001)
    elapsed = np.clip(time - release - start, 0, None)
    ramp = 0.01 + slope * elapsed + curvature * elapsed ** 2
    ramp = np.where(time < end, ramp, 0.01)
    return time, ramp


def test_ramp_law_recovers_start_slope_and_curvature():
    print("fitting a ramp that starts 18 ns after release at 63 mV/us")
    time, ramp = synthetic_ramp()
    start, slope, curvature, reached = model.ramp_law(time, ramp, 6.2e-6, 16.74e-6)
    assert start == pytest.approx(18e-9, abs=0.5e-9)
    assert slope == pytest.approx(63e3, rel=1e-3)
    assert curvature == pytest.approx(-5e5, rel=0.05)
    assert reached == pytest.approx(63e3 * 10.522e-6 - 5e5 * 10.522e-6 ** 2, rel=1e-3)


def test_ramp_law_reports_a_stop_inside_the_swing():
    print("a ramp clipped at 0.3 V fits below the clip and stops there")
    time, ramp = synthetic_ramp(curvature=0.0)
    ramp = np.minimum(ramp, 0.31)
    start, slope, _, reached = model.ramp_law(time, ramp, 6.2e-6, 16.74e-6)
    assert slope == pytest.approx(63e3, rel=1e-3)
    assert reached == pytest.approx(0.30, abs=1e-4)


def test_ramp_law_fails_on_a_dead_ramp():
    time, ramp = synthetic_ramp(slope=1e3, curvature=0.0)
    with pytest.raises(wave.MeasureError):
        model.ramp_law(time, ramp, 6.2e-6, 16.74e-6)


def runs(first_fast):
    time = np.linspace(0, 24e-6, 24001)
    run = np.where((time > 6e-6) & (time < 16e-6) | (time > 20e-6) & (time < 22e-6), 1.2, 0.0)
    fast = np.where(time > 18e-6, 1.2, 0.0)
    if first_fast:
        fast = 1.2 - fast
    return time, run, fast


def test_release_windows_name_each_slope_in_both_orders():
    for first_fast, expected in ((False, "1X"), (True, "8X")):
        windows = model.release_windows(*runs(first_fast))
        assert windows[expected][0] == pytest.approx(6e-6, abs=2e-9)


def test_release_windows_fail_on_one_slope():
    time, run, fast = runs(False)
    with pytest.raises(wave.MeasureError):
        model.release_windows(time, run, np.zeros_like(time))


def test_ramp_inl_of_a_parabola():
    print("a parabola's largest deviation from its best line is K L^2 / 6 over a span L")
    slope, curvature = 63e3, 2e6
    span = 0.8 * model.FULL_SCALE / slope
    assert model.ramp_inl(slope, curvature) == pytest.approx(curvature * span ** 2 / 6, rel=0.05)
    assert model.ramp_inl(slope, 0.0) == pytest.approx(0.0, abs=1e-12)


def test_delay_law_takes_out_the_offset():
    print("delays of 143 ns at 504 mV/us and 270 ns at 63 mV/us with -0.26 mV of offset")
    points = []
    for slope in (63e3, 64e3, 500e3, 504e3):
        intrinsic = 143e-9 * (slope / 504e3) ** -0.3
        points.append((slope, intrinsic + (-0.26e-3) / slope))
    delay, reference, exponent = model.delay_law(points, -0.26e-3)
    assert exponent == pytest.approx(0.3, abs=1e-6)
    assert delay * (504e3 / reference) ** -exponent == pytest.approx(143e-9, rel=1e-6)


def test_delay_law_fails_on_one_slope():
    with pytest.raises(wave.MeasureError):
        model.delay_law([(500e3, 143e-9), (504e3, 142e-9)], 0.0)


def test_spice_values():
    known = model.deck_parameters(".param a=0.4u\n.param b={a + 11.5u + c}\n", {"c": 1.4e-6})
    assert known["b"] == pytest.approx(13.3e-6)
    assert model.spice_value("{slope8x > 0.5 ? 1.4u : 10.6u}", {"slope8x": 1.0}) == pytest.approx(1.4e-6)
    assert model.spice_value("{slope8x > 0.5 ? 1.4u : 10.6u}", {"slope8x": 0.0}) == pytest.approx(10.6e-6)
    assert model.spice_value("2meg", {}) == pytest.approx(2e6)


def test_spice_value_fails_on_unknown_names_and_tokens():
    with pytest.raises(wave.MeasureError):
        model.spice_value("{tstart9 + 1u}", {})
    with pytest.raises(wave.MeasureError):
        model.spice_value("{1u # 2u}", {})


def test_stimulus_of_the_column_bench():
    print("reading the column bench's starts and photocurrent pulses")
    starts, pulses = model.stimulus()
    assert starts == pytest.approx([0.4e-6, 13.3e-6, 18.2e-6])
    assert [current for _, _, current in pulses] == pytest.approx([0.7e-9, 3.5e-9, 6.2e-9])
    assert all(width == pytest.approx(1.8e-6) for _, width, _ in pulses)
    assert pulses[0][0] == pytest.approx(9.71e-6)


def test_photocurrent_pulses_fail_on_a_garbled_source():
    with pytest.raises(wave.MeasureError):
        model.photocurrent_pulses("Iph pd 0 PWL(0 0 1u 0 1.02u 1n 2u 2n 2.02u 0)", {})
    with pytest.raises(wave.MeasureError):
        model.photocurrent_pulses("Iph pd 0 DC 1n", {})


def test_histogram_of_an_ideal_sweep():
    codes = np.repeat(np.arange(1, 1023), 8).tolist()
    codes += [0] * 40 + [1023] * 40
    dnl, inl = model.histogram_figures(codes, -4, 1028)
    assert np.max(np.abs(dnl)) == pytest.approx(0.0, abs=0.02)
    assert np.max(np.abs(inl)) == pytest.approx(0.0, abs=0.02)


def test_histogram_shows_a_wide_code():
    print("code 500 twice as wide as the rest, taken from its two neighbours")
    counts = np.full(1024, 8)
    counts[500] = 16
    counts[499] = counts[501] = 4
    codes = np.repeat(np.arange(1024), counts).tolist()
    dnl, inl = model.histogram_figures(codes, -1, 1025)
    assert dnl[499] == pytest.approx(1.0, abs=0.02)
    assert dnl[498] == pytest.approx(-0.5, abs=0.02)
    assert np.max(np.abs(inl)) == pytest.approx(0.5, abs=0.05)


def test_histogram_reads_a_missing_code_as_minus_one():
    codes = [code for code in np.repeat(np.arange(1024), 8).tolist() if code != 300]
    dnl, _ = model.histogram_figures(codes, 0, 1024)
    assert dnl[299] == pytest.approx(-1.0)
    assert np.count_nonzero(dnl <= -1.0) == 1


def test_histogram_fails_on_empty_or_foreign_codes():
    with pytest.raises(wave.MeasureError):
        model.histogram_figures([], 0, 1024)
    with pytest.raises(wave.MeasureError):
        model.histogram_figures([5, 1024], 0, 1024)


def test_dynamic_range_of_a_known_spread():
    codes = [41] * 50 + [43] * 50
    range_db, spread = model.dynamic_range(codes)
    assert spread == pytest.approx(1.0)
    assert range_db == pytest.approx(20 * math.log10(1023 - 42), abs=1e-6)


def test_dynamic_range_fails_without_spread():
    with pytest.raises(wave.MeasureError):
        model.dynamic_range([41] * 64)


def test_agreement_in_both_orders():
    assert model.agreement([15, 51, 86], [14, 51, 87]) == [1, 0, -1]
    assert model.agreement([14, 51, 87], [15, 51, 86]) == [-1, 0, 1]
    with pytest.raises(wave.MeasureError):
        model.agreement([15, 51], [14, 51, 87])


def test_read_codes_and_garbled_lines():
    rows = model.read_codes("tb_model: dark\ncode 1 0 42 0 0\ncode 1 1 41 0 0\ntb_model: done\n")
    assert rows == [(1, 0, 42, 0, 0), (1, 1, 41, 0, 0)]
    with pytest.raises(wave.MeasureError):
        model.read_codes("code 1 0 4x 0 0\n")
    with pytest.raises(wave.MeasureError):
        model.read_codes("tb_model: done\n")


def test_parse_figures_and_garbled_values():
    assert model.parse_figures("conversion 1: code 14\ncode = 14\ncode = 51\n") == {"code": [14.0, 51.0]}
    with pytest.raises(wave.MeasureError):
        model.parse_figures("code = fourteen\n")


def test_bench_fails_without_its_environment(run_failing):
    run_failing("model")
