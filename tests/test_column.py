"""Whole-column conversion figures"""

import numpy as np
import pytest

from measure import column, wave

SLOPE = 0.5 / 1.28e-6


def synthetic(signal=0.2, code=51, chatter=False):
    time = np.linspace(0, 3e-6, 30001)
    az = np.where(time < 0.5e-6, 1.2, 0.0)
    run = np.where((time >= 1e-6) & (time < 2.5e-6), 1.2, 0.0)
    ramp = np.clip((time - 1e-6) * SLOPE, 0, None) * (time < 2.5e-6)
    columnv = np.where(time < 0.7e-6, 1.5, 1.5 - signal)
    cross = 1e-6 + signal / SLOPE
    decision = np.where((time > cross + 50e-9) & (time < 2.5e-6), 1.2, 0.0)
    if chatter:
        decision = np.where((time > cross + 80e-9) & (time < cross + 90e-9), 0.0, decision)
    data = {"time": time, "ramp": ramp, "column": columnv, "az": az, "run": run, "decision": decision}
    valid = np.where(time > 2.5e-6, 1.2, 0.0)
    codes = {"time": time, "valid": valid, "overflow": 0 * time, "underflow": 0 * time, "high": 1.2}
    for index in range(column.CODE_BITS):
        codes[f"code{index}"] = valid * ((code >> index) & 1)
    return data, codes


def test_known_code_error_sign_and_size():
    print("checking a 0.2 V level converted to code 51")
    data, codes = synthetic()
    [window] = column.conversions(data)
    result = column.convert_figures(data, codes, window)
    assert result["lsb_mv"] == pytest.approx(3.90625, rel=1e-3)
    assert result["expected"] == pytest.approx(51.2, abs=0.02)
    assert result["error"] == pytest.approx(-0.2, abs=0.02)
    assert result["decisions"] == 1
    assert result["drift"] == pytest.approx(0.0, abs=1e-6)


def test_higher_code_gives_positive_error():
    data, codes = synthetic(code=53)
    [window] = column.conversions(data)
    assert column.convert_figures(data, codes, window)["error"] == pytest.approx(1.8, abs=0.02)


def test_chatter_counts_two_decisions():
    data, codes = synthetic(chatter=True)
    [window] = column.conversions(data)
    assert column.convert_figures(data, codes, window)["decisions"] == 2


def test_level_beyond_ramp_fails():
    data, codes = synthetic(signal=0.9)
    [window] = column.conversions(data)
    with pytest.raises(wave.MeasureError):
        column.convert_figures(data, codes, window)


def test_no_conversion_fails():
    data, codes = synthetic()
    data["run"] = 0 * data["run"]
    with pytest.raises(wave.MeasureError):
        column.conversions(data)


def test_stress_picks_the_worst_terminal():
    table = {"g": np.array([0.0, 3.6]), "d": np.array([3.3, 3.3]), "s": np.array([0.0, 2.5]),
             "b": np.array([0.0, 0.0])}
    [(gate, drain)] = column.stress(table, {"m": ("g", "d", "s", "b")}).values()
    assert gate == pytest.approx(3.6)
    assert drain == pytest.approx(3.3)
    table["b"] = np.array([0.0, -0.5])
    [(gate, drain)] = column.stress(table, {"m": ("g", "d", "s", "b")}).values()
    assert gate == pytest.approx(4.1)


def test_missing_tables_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wave.MeasureError):
        column.measure()
