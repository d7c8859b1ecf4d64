"""Auto-zero loop measurement"""

import math

import numpy as np
import pytest

from measure import az_loop, wave


def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def analytic_margin(gain, first, second):
    """Margin of a two-pole loop from its unity frequency, solved by bisection."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(np.array([middle]), gain, first, second)[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


def loop_impedance(frequency, transconductance, switch, load, cap_gate, cap_drain):
    """4 x 4 impedance of two uncoupled gate-drain loops, nodes x, d1, y, d2."""
    s = 2j * np.pi * frequency
    admittance = np.zeros((len(frequency), 4, 4), dtype=complex)
    for gate, drain, scale in ((0, 1, 1.0), (2, 3, 4.0)):
        admittance[:, gate, gate] = s * cap_gate * scale + switch / scale
        admittance[:, gate, drain] = -switch / scale
        admittance[:, drain, gate] = transconductance - switch / scale
        admittance[:, drain, drain] = load + switch / scale + s * cap_drain
    return np.linalg.inv(admittance)


def test_two_pole_margin():
    print("checking the margin of a two-pole loop against its closed form")
    frequency = np.logspace(3, 10, 1401)
    margin, unity = az_loop.phase_margin(frequency, two_pole(frequency, 8.0, 1e6, 10e6))
    assert margin == pytest.approx(analytic_margin(8.0, 1e6, 10e6), abs=0.5)
    assert 5e6 < unity < 9e6


def test_poles_closer_lower_margin():
    print("checking that closer poles give the smaller margin")
    frequency = np.logspace(3, 10, 1401)
    wide, _ = az_loop.phase_margin(frequency, two_pole(frequency, 8.0, 1e6, 20e6))
    close, _ = az_loop.phase_margin(frequency, two_pole(frequency, 8.0, 3e6, 10e6))
    assert close < wide
    assert close == pytest.approx(analytic_margin(8.0, 3e6, 10e6), abs=0.5)


def test_gain_below_unity_has_no_crossing():
    print("checking a loop that never reaches unity")
    frequency = np.logspace(3, 10, 141)
    margin, unity = az_loop.phase_margin(frequency, two_pole(frequency, 0.5, 1e6, 10e6))
    assert margin == 180.0 and unity is None


def test_positive_feedback_fails():
    print("checking that an inverted loop fails")
    frequency = np.logspace(3, 10, 141)
    with pytest.raises(wave.MeasureError):
        az_loop.phase_margin(frequency, -two_pole(frequency, 8.0, 1e6, 10e6))


def test_loop_matrix_recovers_gain():
    print("checking the loop matrix of two uncoupled loops at DC")
    frequency = np.logspace(0, 9, 91)
    impedance = loop_impedance(frequency, 100e-6, 5e-6, 12.5e-6, 1e-12, 0.2e-12)
    values = az_loop.loci(az_loop.loop_matrix(impedance))
    assert sorted(abs(values[0])) == pytest.approx([8.0, 8.0], rel=1e-3)
    assert np.all(np.angle(values[0]) == pytest.approx(0, abs=1e-3))


def test_missing_tables_fail(tmp_path, run_failing):
    print("checking that missing tables fail")
    run_failing("az_loop")


def test_garbled_table_fails(tmp_path, run_failing):
    print("checking that a garbled table fails")
    for node in az_loop.NODES:
        (tmp_path / f"az_inject_{node}.txt").write_text("1000 1 1000 x\n")
    run_failing("az_loop")
