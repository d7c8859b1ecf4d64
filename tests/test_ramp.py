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
          sag=0.0, fast_first=False, limit=None, hold=17e-6, stop=1.2, creep=0.0,
          decisions=DECISIONS, decisions_fast=None, summing_peaks=None):
    """Write the tables as the deck writes them: ramp.txt, decisions.txt and summing.txt.

    ramp_run is left high from hold to the end at the 8x slope, and the ramp
    stops at stop, still rising by creep volts a microsecond there.
    """
    time = np.linspace(0.0, 25e-6, 25001)
    if fast_first:
        normal, steep = (normal[0] + 5e-6, normal[1] + 5e-6), (steep[0] - 13e-6, steep[1] - 13e-6)
    level = conversion(time, *normal, SLOPE, sag) + conversion(time, *steep, slope_fast)
    if limit is not None:
        level = np.minimum(level, limit)
    held = np.zeros_like(time)
    if hold is not None:
        held = np.minimum(np.clip(time - hold, 0.0, None) * slope_fast, stop)
        held += creep * np.clip(time - hold, 0.0, None) / 1e-6
        level = np.where(time >= hold, held, level)
    running = ((time > normal[0]) & (time < normal[1])) | ((time > steep[0]) & (time < steep[1]))
    if hold is not None:
        running |= time > hold
    run = np.where(running, SUPPLY, 0.0)
    fast = np.where((time > steep[0] - 0.5e-6) & (time < steep[1] + 0.1e-6), SUPPLY, 0.0)
    if hold is not None:
        fast = np.where(time > hold - 0.5e-6, SUPPLY, fast)
    path = os.path.join(folder, "ramp.txt")
    with open(path, "w") as handle:
        for row in zip(time, level, time, run, time, fast):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")

    # comparators decide at the given moments, the rest never, and again in the 8x run if given
    coarse = time[::10]
    rearm = steep[0] - 0.3e-6
    with open(os.path.join(folder, "decisions.txt"), "w") as handle:
        for moment in coarse:
            levels = [1.2 if moment > decision else 0.0 for decision in decisions]
            if decisions_fast is not None:
                levels = [0.0 if rearm < moment <= again else high for high, again in zip(levels, decisions_fast)]
            levels += [0.0] * (ramp.COMPARATORS - len(decisions))
            handle.write(" ".join(f"{moment:.9e} {level:.3f}" for level in levels) + "\n")

    # summing nodes follow 0.42 of the ramp from their own trip points
    if summing_peaks is None:
        summing_peaks = [0.6 + 0.01 * index for index in range(ramp.COMPARATORS)]
    coarse_level = level[::10]
    with open(os.path.join(folder, "summing.txt"), "w") as handle:
        for moment, value in zip(coarse, coarse_level):
            nodes = [trip + 0.42 * (value - stop) for trip in summing_peaks]
            handle.write(" ".join(f"{moment:.9e} {node:.6f}" for node in nodes) + "\n")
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


def measure_fails(folder, monkeypatch):
    """Run the measurement on a run folder and expect it to fail."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(MeasureError):
        ramp.measure()


# straight line
def test_straight_ramp_has_no_inl(tmp_path, monkeypatch, capsys):
    print("checking a straight ramp")
    table(tmp_path)
    printed = figures(tmp_path, monkeypatch, capsys)
    assert printed["inl_mv"] < 1e-4
    assert printed["slope_ratio"] == pytest.approx(1.0, abs=1e-4)
    assert printed["swing_time_us"] == pytest.approx(10.24, rel=1e-4)
    assert printed["deciding_comparators"] == 3
    assert printed["deciding_comparators_8x"] == 0
    assert printed["end_slope"] == pytest.approx(1.0, abs=1e-3)
    assert printed["stop_v"] == pytest.approx(1.2, abs=1e-6)
    assert printed["runaway_x_v"] == pytest.approx(0.75, abs=1e-3)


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
    measure_fails(tmp_path, monkeypatch)


def test_falling_ramp_fails(tmp_path, monkeypatch):
    print("checking a ramp of the wrong sign")
    path = table(tmp_path)
    data = np.loadtxt(path)
    data[:, 1] = -data[:, 1]
    np.savetxt(path, data)
    measure_fails(tmp_path, monkeypatch)


def test_missing_eight_times_run_fails(tmp_path, monkeypatch):
    print("checking a table with the 8x run missing")
    path = table(tmp_path)
    data = np.loadtxt(path)
    data[:, 5] = 0.0
    np.savetxt(path, data)
    measure_fails(tmp_path, monkeypatch)


def test_missing_decisions_fail(tmp_path, monkeypatch):
    print("checking a run folder without the comparator outputs")
    table(tmp_path)
    os.remove(tmp_path / "decisions.txt")
    measure_fails(tmp_path, monkeypatch)


def test_missing_table_fails(tmp_path, monkeypatch):
    print("checking a run folder with no table")
    measure_fails(tmp_path, monkeypatch)


def test_garbled_table_exits_nonzero(tmp_path, run_failing):
    print("checking that a garbled table ends the script with an error")
    (tmp_path / "ramp.txt").write_text(open(os.path.join(CASES, "ramp_garbled.txt")).read())
    result = run_failing("ramp")
    assert "inl_mv" not in result.stdout


# ramp left running
def test_held_ramp_gives_its_stop(tmp_path, monkeypatch, capsys):
    print("checking a held ramp that stops at 1.05 V")
    table(tmp_path, stop=1.05)
    assert figures(tmp_path, monkeypatch, capsys)["stop_v"] == pytest.approx(1.05, abs=1e-6)


@pytest.mark.parametrize("highest", [0, ramp.COMPARATORS - 1])
def test_highest_summing_node_wins(tmp_path, monkeypatch, capsys, highest):
    print(f"checking that comparator {highest + 1} sets the runaway peak")
    peaks = [0.6] * ramp.COMPARATORS
    peaks[highest] = 0.9
    table(tmp_path, summing_peaks=peaks)
    assert figures(tmp_path, monkeypatch, capsys)["runaway_x_v"] == pytest.approx(0.9, abs=1e-3)


def test_creeping_ramp_fails(tmp_path, monkeypatch):
    print("checking a held ramp that still rises 5 mV a microsecond")
    table(tmp_path, creep=5e-3)
    measure_fails(tmp_path, monkeypatch)


def test_missing_hold_fails(tmp_path, monkeypatch):
    print("checking a run whose ramp_run ends low")
    table(tmp_path, hold=None)
    measure_fails(tmp_path, monkeypatch)


def test_missing_summing_nodes_fail(tmp_path, monkeypatch):
    print("checking a run folder without the summing nodes")
    table(tmp_path)
    os.remove(tmp_path / "summing.txt")
    measure_fails(tmp_path, monkeypatch)


# decisions near the end of a run
def test_decision_too_late_for_the_synchroniser(tmp_path, monkeypatch, capsys):
    print("checking that decisions 10 ns and 30 ns before the 1x run ends count as 0 and 1")
    table(tmp_path, decisions=[12e-6 - 10e-9, 12e-6 - 30e-9])
    printed = figures(tmp_path, monkeypatch, capsys)
    assert printed["deciding_comparators"] == 1


def test_decisions_counted_in_each_run(tmp_path, monkeypatch, capsys):
    print("checking two decisions in the 8x run after three in the 1x run")
    table(tmp_path, decisions=[3e-6, 6e-6, 9e-6, 20e-6], decisions_fast=[14.5e-6, 15e-6, 16e-6, 20e-6])
    printed = figures(tmp_path, monkeypatch, capsys)
    assert printed["deciding_comparators"] == 3
    assert printed["deciding_comparators_8x"] == 2


def test_clamped_end_reads_flat(tmp_path, monkeypatch, capsys):
    print("checking a 1x ramp clamped at 0.55 V before its run ends")
    table(tmp_path, limit=0.55)
    assert figures(tmp_path, monkeypatch, capsys)["end_slope"] == pytest.approx(0.0, abs=1e-3)
