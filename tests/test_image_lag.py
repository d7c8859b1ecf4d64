"""Image lag of the soft reset"""

import os

import numpy as np
import pytest

from measure import column, image_lag, wave
from tests.test_column import synthetic, write_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2
VDDA = 3.3

# falls and codes of the four frames: dark, dark, bright, dark
FALLS = [0.020, 0.020, 0.400, 0.0175]
CODES = [5, 5, 102, 4]


def frames(falls=FALLS, codes=CODES):
    """Synthetic conversions in a row, 3 us each, as test_column draws one."""
    parts = [synthetic(signal=fall, code=code) for fall, code in zip(falls, codes)]
    step = parts[0][0]["time"][1] - parts[0][0]["time"][0]
    span = parts[0][0]["time"][-1] + step
    time = np.concatenate([part[0]["time"] + index * span for index, part in enumerate(parts)])
    data = {name: time if name == "time" else np.concatenate([part[0][name] for part in parts])
            for name in parts[0][0]}
    codes_table = {name: time if name == "time" else VDD if name == "high" else
                   np.concatenate([part[1][name] for part in parts]) for name in parts[0][1]}
    return data, codes_table, span


def edge(time, moments, before, after, width=0.2e-9):
    """A level that moves from before to after over width at each moment, and back 1 us later."""
    value = np.full_like(time, before)
    for moment in moments:
        rise = np.clip((time - moment) / width, 0, 1)
        back = np.clip((time - moment - 1e-6) / width, 0, 1)
        value = value + (after - before) * (rise - back)
    return value


def release(time, span, azp=1.0e-9, azb=1.5e-9, reset=10e-9, creep=22e3, count=4):
    """Switch gates and rst about each az opening at 0.5 us into every conversion."""
    openings = [0.5e-6 + index * span for index in range(count)]
    table = {"time": time, "vddc": np.full_like(time, VDD), "vdda": np.full_like(time, VDDA)}
    table["azp"] = edge(time, [moment + azp for moment in openings], VDD, 0.0)
    table["azb"] = edge(time, [moment + azb for moment in openings], 0.0, VDD)
    table["rst"] = edge(time, [moment + reset for moment in openings], VDDA, 0.0)
    table["pd"] = 2.4 + creep * (time % span)
    return table, openings


def test_known_lag_and_sign():
    print("checking a dark frame 2.5 mV and one count lower after the bright frame")
    data, codes, _ = frames()
    results = [column.convert_figures(data, codes, window) for window in column.conversions(data)]
    counts, fall_mv = image_lag.lag(results)
    assert counts == -1
    assert fall_mv == pytest.approx(-2.5, abs=0.01)

    print("checking the opposite sign with the dark frames swapped")
    falls = [0.020, 0.0175, 0.400, 0.020]
    data, codes, _ = frames(falls, [5, 4, 102, 5])
    results = [column.convert_figures(data, codes, window) for window in column.conversions(data)]
    counts, fall_mv = image_lag.lag(results)
    assert counts == 1
    assert fall_mv == pytest.approx(2.5, abs=0.01)


def test_code_errors_of_every_frame():
    data, codes, _ = frames()
    errors = [column.convert_figures(data, codes, window)["error"] for window in column.conversions(data)]
    assert errors == pytest.approx([-0.12, -0.12, -0.40, -0.48], abs=0.02)


def test_release_margin_takes_the_later_switch():
    print("checking the margin against the later of the two switch gates, in both orders")
    data, _, span = frames()
    for azp, azb in ((1.0e-9, 3.0e-9), (3.0e-9, 1.0e-9)):
        table, openings = release(data["time"], span, azp=azp, azb=azb)
        margin = image_lag.release_margin(table, openings[1])
        assert margin == pytest.approx(6.82e-9, abs=0.02e-9)


def test_reset_falling_first_gives_negative_margin():
    data, _, span = frames()
    table, openings = release(data["time"], span, reset=0.2e-9)
    assert image_lag.release_margin(table, openings[0]) == pytest.approx(-1.48e-9, abs=0.02e-9)


def test_creep_rate():
    data, _, span = frames()
    table, openings = release(data["time"], span, creep=4e3)
    assert image_lag.creep(table, openings[2]) == pytest.approx(4e3, rel=1e-3)


def test_dim_bright_frame_fails():
    data, codes, _ = frames([0.020, 0.020, 0.200, 0.0175], [5, 5, 51, 4])
    results = [column.convert_figures(data, codes, window) for window in column.conversions(data)]
    with pytest.raises(wave.MeasureError, match="half scale"):
        image_lag.lag(results)


def test_three_conversions_fail():
    data, codes, _ = frames(FALLS[:3], CODES[:3])
    results = [column.convert_figures(data, codes, window) for window in column.conversions(data)]
    with pytest.raises(wave.MeasureError, match="expected 4"):
        image_lag.lag(results)


def write_run(folder):
    data, codes, span = frames()
    time = data["time"]
    write_table(folder / "column.txt", time, [data["ramp"], data["column"], data["az"], data["run"], data["decision"],
                                              np.full_like(time, VDD)])
    write_table(folder / "code.txt", time, [codes[f"code{index}"] for index in range(column.CODE_BITS)]
                + [codes["overflow"], codes["underflow"], codes["valid"]])
    table, _ = release(time, span)
    write_table(folder / "release.txt", time, [table[name] for name in ("vddc", "vdda", "rst", "pd", "azp", "azb")])


def test_measure_prints_every_figure(tmp_path, monkeypatch, capsys):
    print("running the whole measurement on synthetic tables")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path)
    image_lag.measure()
    out = capsys.readouterr().out
    assert "lag_counts = -1\n" in out
    assert "lag_mv = -2.5" in out
    assert out.count("code_error_counts =") == 4
    assert "release_margin_ns = 8.32" in out


def test_missing_release_table_fails(tmp_path, run_failing):
    write_run(tmp_path)
    (tmp_path / "release.txt").unlink()
    run_failing("image_lag")


def test_garbled_release_table_fails(tmp_path, run_failing):
    print("checking that a garbled release table ends the script with an error")
    write_run(tmp_path)
    (tmp_path / "release.txt").write_text(open(os.path.join(CASES, "image_lag_release_garbled.txt")).read())
    result = run_failing("image_lag")
    assert "lag_counts" not in result.stdout
