"""Ramp measurement"""

import os

import numpy as np
import pytest

from measure import ramp
from measure.wave import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

SLOPE = 0.5 / 10.24e-6
SUPPLY = 3.3
DECISIONS = [0.5e-6, 3e-6, 6e-6, 9e-6]


def conversion(time, start, end, slope, sag=0.0):
    """Ramp from vss between start and end, bowed by sag * (t - start)^2 / duration^2."""
    elapsed = np.clip(time - start, 0.0, end - start)
    duration = end - start
    level = slope * elapsed + sag * (elapsed / duration) ** 2
    level[(time < start) | (time > end)] = 0.0
    return level


def table(folder, normal=(1e-6, 12e-6), steep=(14e-6, 15.5e-6), slope_fast=8 * SLOPE,
          sag=0.0, fast_first=False, limit=None):
    """Write a ramp.txt as the deck writes it: time, ramp, time, run, time, fast."""
    time = np.linspace(0.0, 17e-6, 17001)
    if fast_first:
        normal, steep = (normal[0] + 5e-6, normal[1] + 5e-6), (steep[0] - 13e-6, steep[1] - 13e-6)
    level = conversion(time, *normal, SLOPE, sag) + conversion(time, *steep, slope_fast)
    if limit is not None:
        level = np.minimum(level, limit)
    run = np.where(((time > normal[0]) & (time < normal[1])) | ((time > steep[0]) & (time < steep[1])),
                   SUPPLY, 0.0)
    fast = np.where((time > steep[0] - 0.5e-6) & (time < steep[1] + 0.1e-6), SUPPLY, 0.0)
    path = os.path.join(folder, "ramp.txt")
    with open(path, "w") as handle:
        for row in zip(time, level, time, run, time, fast):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")

    # three comparators decide during the 1x run, one before it, the rest never
    coarse = time[::10]
    with open(os.path.join(folder, "decisions.txt"), "w") as handle:
        for moment in coarse:
            levels = [1.2 if moment > decision else 0.0 for decision in DECISIONS]
            levels += [0.0] * (ramp.COMPARATORS - len(DECISIONS))
            handle.write(" ".join(f"{moment:.9e} {level:.3f}" for level in levels) + "\n")
    return path


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    ramp.measure()
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " not in line:
            continue
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def bowed_inl(sag, duration):
    """INL of a parabolic bow from its own 10 % and 90 % crossings: |c| T^2 / 6."""
    curvature = sag / duration ** 2
    times = []
    for fraction in (ramp.FIT_LOW, ramp.FIT_HIGH):
        roots = np.roots([curvature, SLOPE, -fraction * ramp.FULL_SCALE])
        times.append(min(root.real for root in roots if root.real > 0))
    return abs(curvature) * (times[1] - times[0]) ** 2 / 6


# straight line
def test_straight_ramp_has_no_inl(tmp_path, monkeypatch, capsys):
    print("checking a straight ramp")
    table(tmp_path)
    printed = figures(tmp_path, monkeypatch, capsys)
    assert printed["inl_mv"] < 1e-4
    assert printed["slope_ratio"] == pytest.approx(1.0, abs=1e-4)
    assert printed["swing_time_us"] == pytest.approx(10.24, rel=1e-4)
    assert printed["deciding_comparators"] == 3


# known bows, both signs
@pytest.mark.parametrize("sag", [-2e-3, 1e-3])
def test_parabola_gives_its_inl(tmp_path, monkeypatch, capsys, sag):
    print(f"checking a bow of {sag * 1e3:g} mV")
    table(tmp_path, sag=sag)
    printed = figures(tmp_path, monkeypatch, capsys)
    expected = bowed_inl(sag, 11e-6) * 1e3
    assert printed["inl_mv"] == pytest.approx(expected, rel=0.02)


def test_larger_bow_reads_larger(tmp_path, monkeypatch, capsys):
    print("checking that INL follows the size of the bow")
    small = tmp_path / "small"
    large = tmp_path / "large"
    small.mkdir()
    large.mkdir()
    table(small, sag=-1e-3)
    table(large, sag=-3e-3)
    assert figures(large, monkeypatch, capsys)["inl_mv"] == pytest.approx(
        3 * figures(small, monkeypatch, capsys)["inl_mv"], rel=0.03)


# slope ratio in both run orders
@pytest.mark.parametrize("fast_first", [False, True])
def test_slope_ratio_is_known(tmp_path, monkeypatch, capsys, fast_first):
    print(f"checking a slope ratio of 0.95, 8x run first: {fast_first}")
    table(tmp_path, slope_fast=7.6 * SLOPE, fast_first=fast_first)
    printed = figures(tmp_path, monkeypatch, capsys)
    assert printed["slope_ratio"] == pytest.approx(0.95, rel=1e-3)
    assert printed["swing_time_us"] == pytest.approx(10.24, rel=1e-3)


# inputs that must fail
def test_ramp_short_of_ninety_percent_fails(tmp_path, monkeypatch):
    print("checking a ramp that stops at 80 % of full scale")
    table(tmp_path, limit=0.4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        ramp.measure()


def test_falling_ramp_fails(tmp_path, monkeypatch):
    print("checking a ramp of the wrong sign")
    path = table(tmp_path)
    data = np.loadtxt(path)
    data[:, 1] = -data[:, 1]
    np.savetxt(path, data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        ramp.measure()


def test_missing_eight_times_run_fails(tmp_path, monkeypatch):
    print("checking a table with the 8x run missing")
    path = table(tmp_path)
    data = np.loadtxt(path)
    data[:, 5] = 0.0
    np.savetxt(path, data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        ramp.measure()


def test_missing_decisions_fail(tmp_path, monkeypatch):
    print("checking a run folder without the comparator outputs")
    table(tmp_path)
    os.remove(tmp_path / "decisions.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        ramp.measure()


def test_missing_table_fails(tmp_path, monkeypatch):
    print("checking a run folder with no table")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        ramp.measure()


def test_garbled_table_exits_nonzero(tmp_path, run_failing):
    print("checking that a garbled table ends the script with an error")
    (tmp_path / "ramp.txt").write_text(open(os.path.join(CASES, "ramp_garbled.txt")).read())
    result = run_failing("ramp")
    assert "inl_mv" not in result.stdout
