"""Comparator stress when the ramp is left running"""

import subprocess
import sys

import numpy as np
import pytest

from measure import column, runaway, wave
from tests.test_column import comparator_table, write_table


def test_peaks_known_answer():
    print("checking peaks of x and y and the worst gate stress")
    time = np.linspace(0, 1e-6, 101)
    table = comparator_table(time, x=np.linspace(0.7, 1.4, 101), y=0.6)
    table["time"] = time
    peak_x, peak_y, gate = runaway.comparator_peaks(table)
    assert peak_x == pytest.approx(1.4)
    assert peak_y == pytest.approx(0.6)
    assert gate == pytest.approx(1.4)
    table = comparator_table(time, x=0.6, y=np.linspace(0.7, 1.45, 101))
    table["time"] = time
    peak_x, peak_y, gate = runaway.comparator_peaks(table)
    assert (peak_x, peak_y, gate) == pytest.approx((0.6, 1.45, 1.45))


def test_stopped_ramp_is_accepted():
    time = np.linspace(0, 10e-6, 1001)
    ramp = np.minimum(time * 0.4e6, 1.1)
    run = np.full_like(time, 3.3)
    assert runaway.check_stopped(run, ramp, time) == pytest.approx(1.1)


def test_running_clock_fails():
    time = np.linspace(0, 10e-6, 1001)
    ramp = np.minimum(time * 0.4e6, 1.1)
    run = np.where(time < 5e-6, 3.3, 0.0)
    with pytest.raises(wave.MeasureError, match="clock"):
        runaway.check_stopped(run, ramp, time)


def test_ramp_still_rising_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(wave.MeasureError, match="rises"):
        runaway.check_stopped(np.full_like(time, 3.3), time * 0.1e6, time)


def supplies(vdda_first=True, lost=True):
    time = np.linspace(0, 20e-6, 2001)
    vdda = np.clip(time / 1e-6, 0, 1) * 3.3 if vdda_first else np.clip((time - 5e-6) / 1e-6, 0, 1) * 3.3
    core = np.where((time > 3e-6) & ((time < 10e-6) | (not lost)), 1.2, 0.0)
    return {"time": time, "vdda": vdda, "vddc": core, "ramp": np.zeros_like(time)}


def test_supply_moments():
    rise, lost = runaway.supply_moments(supplies())
    assert rise == pytest.approx(3e-6, abs=2e-8)
    assert lost == pytest.approx(10e-6, abs=2e-8)


def test_core_before_vdda_fails():
    with pytest.raises(wave.MeasureError, match="vdda"):
        runaway.supply_moments(supplies(vdda_first=False))


def test_core_never_lost_fails():
    with pytest.raises(wave.MeasureError, match="lost"):
        runaway.supply_moments(supplies(lost=False))


def test_shifter_levels_pick_the_highest():
    print("checking the highest shifter output, each shifter high in turn")
    time = np.linspace(0, 1e-6, 11)
    for high in runaway.SHIFTERS:
        shifters = {name: np.full_like(time, 0.01) for name in runaway.SHIFTERS}
        shifters["time"] = time
        shifters[high] = np.full_like(time, 3.3)
        assert runaway.shifter_levels(shifters, 0.5e-6) == pytest.approx(3.3)


def run_case(folder, *arguments):
    return subprocess.run([sys.executable, "-m", "measure.runaway", *arguments],
                          env={"SIGNOFF_DIR": str(folder), "PATH": ""}, capture_output=True, text=True)


def test_vdd_case_end_to_end(tmp_path):
    print("running the vdd case on synthetic tables")
    table = supplies()
    time = table["time"]
    write_table(tmp_path / "supplies.txt", time, [table["vdda"], table["vddc"], table["ramp"]])
    levels = [np.where((time > 5e-6) & (time < 11e-6), 3.3, 0.0) for _ in runaway.SHIFTERS]
    write_table(tmp_path / "shifters.txt", time, levels)
    # the switch gates at 1.2 V against vss are the worst stress here
    nodes = comparator_table(time, x=0.9)
    write_table(tmp_path / "comparator.txt", time, [nodes[name] for name in column.COMPARATOR_NODES])
    result = run_case(tmp_path, "vdd")
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("shifter_high_v = 0\n") == 2
    assert "peak_x_v = 0.9\n" in result.stdout
    assert "lv_stress_v = 1.2\n" in result.stdout


def test_missing_tables_fail(tmp_path):
    for case in ("clock", "vdd"):
        result = run_case(tmp_path, case)
        assert result.returncode != 0
        assert "measure error" in result.stderr


def test_unknown_case_fails(tmp_path):
    result = run_case(tmp_path, "nokit")
    assert result.returncode != 0
    assert "measure error" in result.stderr
