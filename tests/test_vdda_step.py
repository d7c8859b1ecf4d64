"""Column and bias disturbed by a step on vdda"""

import os

import numpy as np
import pytest

from measure import column, vdda_step, wave
from tests.test_column import synthetic, write_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 1.64e-6
VBN = 0.714


def stepped(shift=-2e-3, vbn_swings=(1.4e-3,), step=STEP, signal=0.3, code=77, ramp_bump=0.0):
    """One synthetic conversion with the column and vbn disturbed from the step on."""
    data, codes = synthetic(signal=signal, code=code)
    time = data["time"]
    after = time >= step
    settle = np.where(after, 1 - np.exp(-(time - step) / 20e-9), 0.0)
    data["column"] = data["column"] + shift * settle
    data["ramp"] = data["ramp"] + ramp_bump * settle * (data["run"] > 0)
    vbn = np.full_like(time, VBN)
    # each swing lasts 100 ns, one after the other
    for index, swing in enumerate(vbn_swings):
        start = step + index * 100e-9
        vbn = vbn + np.where((time >= start) & (time < start + 100e-9), swing, 0.0)
    bias = {"time": time, "vdda": np.where(after, 3.31, 3.3), "vbn": vbn,
            "mark": 0.5 * (1 + np.tanh((time - step) / 0.2e-9))}
    return data, bias, codes


def test_known_shift_and_sign():
    print("checking a column that drops 2 mV after the step, and one that rises 2 mV")
    figures = vdda_step.step_figures(*stepped())
    assert figures["column_shift"] == pytest.approx(-2e-3, abs=0.02e-3)
    assert figures["column_peak"] == pytest.approx(-2e-3, abs=0.02e-3)
    assert figures["vbn_peak"] == pytest.approx(1.4e-3, abs=1e-6)
    assert figures["vdda_step"] == pytest.approx(10e-3, abs=1e-6)
    figures = vdda_step.step_figures(*stepped(shift=2e-3, vbn_swings=(-1.4e-3,)))
    assert figures["column_shift"] == pytest.approx(2e-3, abs=0.02e-3)
    assert figures["vbn_peak"] == pytest.approx(-1.4e-3, abs=1e-6)


def test_ramp_shift_and_sign():
    print("checking a ramp lifted 1 mV by the step, then lowered 1 mV")
    assert vdda_step.step_figures(*stepped(ramp_bump=1e-3))["ramp_shift"] == pytest.approx(1e-3, abs=0.02e-3)
    assert vdda_step.step_figures(*stepped(ramp_bump=-1e-3))["ramp_shift"] == pytest.approx(-1e-3, abs=0.02e-3)
    assert vdda_step.step_figures(*stepped())["ramp_shift"] == pytest.approx(0.0, abs=1e-6)


def test_column_drop_moves_the_expected_code():
    print("checking that a 2 mV drop adds half a count to the expected code")
    still = vdda_step.step_figures(*stepped(shift=0.0))["result"]["expected"]
    moved = vdda_step.step_figures(*stepped())["result"]["expected"]
    assert moved - still == pytest.approx(2.0 / 3.90625, abs=0.02)


def test_vbn_peak_takes_the_larger_swing():
    print("checking the larger of two vbn swings in both orders")
    assert vdda_step.step_figures(*stepped(vbn_swings=(1.0e-3, -1.5e-3)))["vbn_peak"] == pytest.approx(-1.5e-3)
    assert vdda_step.step_figures(*stepped(vbn_swings=(-1.0e-3, 1.5e-3)))["vbn_peak"] == pytest.approx(1.5e-3)


def test_step_outside_convert_fails():
    with pytest.raises(wave.MeasureError, match="converts"):
        vdda_step.step_figures(*stepped(step=0.8e-6))


def test_step_after_the_decision_fails():
    with pytest.raises(wave.MeasureError, match="before the step"):
        vdda_step.step_figures(*stepped(step=2.2e-6))


def test_no_step_mark_fails():
    data, bias, codes = stepped()
    bias["mark"] = np.zeros_like(bias["mark"])
    with pytest.raises(wave.MeasureError):
        vdda_step.step_figures(data, bias, codes)


def write_run(folder, **options):
    data, bias, codes = stepped(**options)
    time = data["time"]
    write_table(folder / "column.txt", time, [data["ramp"], data["column"], data["az"], data["run"], data["decision"],
                                              np.full_like(time, 1.2)])
    write_table(folder / "code.txt", time, [codes[f"code{index}"] for index in range(column.CODE_BITS)]
                + [codes["overflow"], codes["underflow"], codes["valid"]])
    write_table(folder / "bias.txt", time, [bias["vdda"], bias["vbn"], bias["mark"]])


def test_measure_prints_every_figure(tmp_path, monkeypatch, capsys):
    print("running the whole measurement on synthetic tables")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path)
    vdda_step.measure()
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    figures = {name: float(value) for name, value in lines}
    assert figures["vbn_peak_mv"] == pytest.approx(1.4, abs=1e-3)
    assert figures["column_shift_mv"] == pytest.approx(-2.0, abs=0.02)
    assert figures["code"] == 77
    assert figures["code_error_counts"] == pytest.approx(-0.31, abs=0.02)


def test_missing_bias_table_fails(tmp_path, run_failing):
    write_run(tmp_path)
    (tmp_path / "bias.txt").unlink()
    run_failing("vdda_step")


def test_garbled_bias_table_fails(tmp_path, run_failing):
    print("checking that a garbled bias table ends the script with an error")
    write_run(tmp_path)
    (tmp_path / "bias.txt").write_text(open(os.path.join(CASES, "vdda_step_bias_garbled.txt")).read())
    result = run_failing("vdda_step")
    assert "vbn_peak_mv" not in result.stdout
