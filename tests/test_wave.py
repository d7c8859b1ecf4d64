"""Waveform helpers"""

import math

import numpy as np
import pytest

from measure import wave


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return str(path)


def test_load_two_vectors(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    rows = [(t, 2 * t, t, -t) for t in time]
    data = wave.load(write(tmp_path / "t.txt", rows), ["a", "b"])
    assert data["a"][10] == pytest.approx(2e-6)
    assert data["b"][10] == pytest.approx(-1e-6)
    assert data["time"][5] == pytest.approx(0.5e-6)


def test_load_missing_file_fails(tmp_path):
    with pytest.raises(wave.MeasureError):
        wave.load(str(tmp_path / "none.txt"), ["a"])


def test_load_garbled_row_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 1\n1e-9 nonsense\n")
    with pytest.raises(wave.MeasureError):
        wave.load(str(path), ["a"])


def test_load_wrong_column_count_fails(tmp_path):
    rows = [(0, 1, 0), (1, 2, 1)]
    with pytest.raises(wave.MeasureError):
        wave.load(write(tmp_path / "t.txt", rows), ["a", "b"])


def test_load_nan_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("0 1\n1 nan\n")
    with pytest.raises(wave.MeasureError):
        wave.load(str(path), ["a"])


def test_crossing_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert wave.crossing(time, value, 0.25) == pytest.approx(0.25)
    assert wave.crossing(time, value, 0.25, rising=False) == pytest.approx(1.75)
    assert wave.crossing(time, value, 0.25, after=1.0) == pytest.approx(2.25)
    assert wave.crossings(time, value, 0.5) == pytest.approx([0.5, 2.5])
    assert wave.crossings(time, value, 0.5, rising=False) == pytest.approx([1.5, 3.5])


def test_crossing_absent_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(wave.MeasureError):
        wave.crossing(time, np.array([0.0, 0.4]), 0.5)


def test_at_interpolates_and_bounds():
    time = np.array([0.0, 2.0])
    value = np.array([1.0, 3.0])
    assert wave.at(time, value, 0.5) == pytest.approx(1.5)
    with pytest.raises(wave.MeasureError):
        wave.at(time, value, 3.0)


def test_emit_refuses_nan(capsys):
    wave.emit("spread_ns", 1.25)
    assert capsys.readouterr().out.strip() == "spread_ns = 1.25"
    with pytest.raises(wave.MeasureError):
        wave.emit("spread_ns", math.nan)
