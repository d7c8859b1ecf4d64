"""Noise measurement"""

import math

import numpy as np
import pytest

from measure import cmp_noise, wave


def test_white_band():
    print("checking a white density over a known band")
    frequency = np.logspace(3, 6, 301)
    rms = cmp_noise.band_noise(frequency, np.full_like(frequency, 1e-8), 1e4)
    assert rms == pytest.approx(1e-8 * math.sqrt(1e6 - 1e4), rel=1e-3)


def test_output_referred_by_gain():
    print("checking that output noise is referred by the band's gain")
    frequency = np.logspace(3, 8, 501)
    pole = 1 / np.sqrt(1 + (frequency / 1e6) ** 2)
    output = 4e-8 * pole
    source = np.full_like(frequency, 1e-8)
    rms = cmp_noise.column_referred(frequency, source, output, 1e4)
    expected = 4e-8 * math.sqrt(1e6 * (math.atan(100) - math.atan(0.01))) / 4
    assert rms == pytest.approx(expected, rel=0.01)


def test_capacitance_from_impedance():
    print("checking a 0.9 pF node")
    frequency = np.logspace(5, 6, 6)
    assert cmp_noise.capacitance(frequency, 1 / (2 * np.pi * frequency * 0.9e-12)) == pytest.approx(0.9e-12)


def test_ktc_budget():
    print("checking kT/C of 1 pF at 300 K through a share of one half")
    parts = cmp_noise.budget(0.0, 1e-12, 4e-12, 0.5, 300.0)
    assert parts["ktc_x"] == pytest.approx(2 * math.sqrt(1.380649e-23 * 300 / 1e-12), rel=1e-6)
    assert parts["ktc_y"] == pytest.approx(parts["ktc_x"] / 2, rel=1e-6)
    assert parts["column"] > parts["ktc_x"]


def test_negative_density_fails():
    print("checking that a negative density fails")
    frequency = np.logspace(3, 6, 31)
    density = np.full_like(frequency, 1e-8)
    density[10] = -1e-9
    with pytest.raises(wave.MeasureError):
        cmp_noise.band_noise(frequency, density, 1e4)


def test_share_outside_range_fails():
    print("checking that a share above one fails")
    with pytest.raises(wave.MeasureError):
        cmp_noise.budget(1e-4, 1e-12, 4e-12, 1.2, 300.0)


def test_missing_tables_fail(tmp_path, run_failing):
    print("checking that missing tables fail")
    run_failing("cmp_noise", SIGNOFF_TEMP="27")
