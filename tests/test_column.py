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



def write_table(path, time, columns):
    rows = []
    for index, moment in enumerate(time):
        row = []
        for values in columns:
            row += [moment, values[index]]
        rows.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(rows) + "\n")


def comparator_table(time, x=0.7, y=0.7):
    nodes = {name: np.full_like(time, 0.3) for name in column.COMPARATOR_NODES}
    nodes["vddc"] = np.full_like(time, 1.2)
    nodes["x"] = np.full_like(time, x) if np.isscalar(x) else x
    nodes["y"] = np.full_like(time, y) if np.isscalar(y) else y
    nodes["azp"] = np.zeros_like(time)
    nodes["azb"] = np.full_like(time, 1.2)
    return nodes


def two_conversions():
    """The synthetic conversion twice, the second 3 us after the first."""
    data, codes = synthetic()
    step = data["time"][1] - data["time"][0]
    time = np.concatenate([data["time"], data["time"][-1] + step + data["time"]])
    data = {name: (time if name == "time" else np.concatenate([values, values])) for name, values in data.items()}
    codes = {name: (values if name == "high" else time if name == "time" else np.concatenate([values, values]))
             for name, values in codes.items()}
    return data, codes


def write_run(folder, slope_pin):
    data, codes = two_conversions()
    time = data["time"]
    write_table(folder / "column.txt", time, [data["ramp"], data["column"], data["az"], data["run"], data["decision"],
                                              np.full_like(time, slope_pin)])
    write_table(folder / "code.txt", time, [codes[f"code{index}"] for index in range(column.CODE_BITS)]
                + [codes["overflow"], codes["underflow"], codes["valid"]])
    write_table(folder / "stress.txt", time, [np.full_like(time, 3.3)] + [np.zeros_like(time)] * 5)
    row = row_table(time)
    write_table(folder / "row.txt", time, [row[name] for name in column.ROW_NODES])
    nodes = comparator_table(time, x=np.where(time > 4e-6, 1.3, 0.7))
    write_table(folder / "comparator.txt", time, [nodes[name] for name in column.COMPARATOR_NODES])


def test_slope_pin_against_the_az_swing():
    data, _ = synthetic()
    for pin, fast in ((1.2, True), (0.7, True), (0.5, False), (0.0, False)):
        data["slope"] = np.full_like(data["time"], pin)
        assert column.slope_is_fast(data) == fast


def test_comparator_stress_picks_the_worst_device():
    print("checking the worst gate stress over the comparator's devices, x high and then y high")
    time = np.linspace(0, 1e-6, 11)
    nodes = comparator_table(time, x=1.6)
    nodes["vss"] = np.zeros_like(time)
    assert column.worst_gate(nodes, column.COMPARATOR_SWITCHES) == pytest.approx(1.6)
    assert column.worst_gate(nodes, column.COMPARATOR_INPUTS) == pytest.approx(1.6)
    nodes = comparator_table(time, x=0.2, y=1.5)
    nodes["vss"] = np.zeros_like(time)
    assert column.worst_gate(nodes, column.COMPARATOR_SWITCHES) == pytest.approx(1.5)
    assert column.worst_gate(nodes, column.COMPARATOR_INPUTS) == pytest.approx(1.5)


def test_measure_names_drift_by_slope(tmp_path, monkeypatch, capsys):
    print("running the whole measurement on synthetic tables at both slopes")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for pin, name, other in ((1.2, "drift_counts =", "drift_1x_counts"), (0.0, "drift_1x_counts =", "drift_counts =")):
        write_run(tmp_path, pin)
        column.measure()
        out = capsys.readouterr().out
        assert out.count(name) == 2
        assert other not in out
        assert "peak_x_v = 1.3\n" in out
        assert out.count("overshoot_mv = ") == 2


def test_missing_comparator_table_fails(tmp_path, run_failing):
    write_run(tmp_path, 1.2)
    (tmp_path / "comparator.txt").unlink()
    run_failing("column")


def row_table(time, rise=50e-9, level=3.3):
    """Row lines 2 mV below a vdda that rises from 0 over the first 50 ns."""
    vdda = np.clip(time / rise, 0, 1) * level
    return {"time": time, "vdda": vdda, "rst_drive": vdda - 2e-3, "rst": vdda - 2e-3,
            "sel_drive": vdda - 2e-3, "sel": vdda - 2e-3}


def bump(time, table, node, height, moment, width=2e-9):
    """Add a triangular bump of the given height to one node."""
    table[node] = table[node] + height * np.clip(1 - np.abs(time - moment) / width, 0, None)


def test_overshoot_known_answer_and_sign():
    print("checking a 5 mV bump above vdda on rst and a line that stays 2 mV below on sel")
    time = np.linspace(0, 1e-6, 10001)
    table = row_table(time)
    bump(time, table, "rst_drive", 7e-3, 0.5e-6)
    assert column.overshoot(table, column.ROW_LINES["rst"]) * 1e3 == pytest.approx(5.0, abs=1e-6)
    assert column.overshoot(table, column.ROW_LINES["sel"]) * 1e3 == pytest.approx(-2.0, abs=1e-6)


def test_overshoot_takes_the_worse_end_in_both_orders():
    print("checking that the larger bump wins, at the driver and then at the pixel")
    time = np.linspace(0, 1e-6, 10001)
    for near, far in ((6e-3, 4e-3), (4e-3, 6e-3)):
        table = row_table(time)
        bump(time, table, "sel_drive", near, 0.3e-6)
        bump(time, table, "sel", far, 0.7e-6)
        assert column.overshoot(table, column.ROW_LINES["sel"]) * 1e3 == pytest.approx(4.0, abs=1e-6)
        assert column.overshoot(table, column.ROW_LINES["rst"]) * 1e3 == pytest.approx(-2.0, abs=1e-6)


def test_overshoot_ignores_the_supply_ramp():
    print("checking that a line above vdda while vdda still rises is not counted")
    time = np.linspace(0, 1e-6, 10001)
    table = row_table(time)
    bump(time, table, "rst", 0.2, 20e-9, width=5e-9)
    assert column.overshoot(table, column.ROW_LINES["rst"]) * 1e3 == pytest.approx(-2.0, abs=1e-6)
    bump(time, table, "rst", 0.2, 60e-9, width=5e-9)
    assert column.overshoot(table, column.ROW_LINES["rst"]) * 1e3 > 100


def test_overshoot_without_vdda_fails():
    time = np.linspace(0, 1e-6, 101)
    table = row_table(time, level=0.0)
    with pytest.raises(wave.MeasureError):
        column.overshoot(table, column.ROW_LINES["rst"])


def test_garbled_row_table_fails(tmp_path, run_failing):
    print("running the measurement on a row table with a line cut short")
    write_run(tmp_path, 1.2)
    lines = (tmp_path / "row.txt").read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-2])
    (tmp_path / "row.txt").write_text("\n".join(lines) + "\n")
    run_failing("column")


def test_missing_row_table_fails(tmp_path, run_failing):
    write_run(tmp_path, 1.2)
    (tmp_path / "row.txt").unlink()
    run_failing("column")
