"""Column power and its shares of the bank and the row"""

import numpy as np
import pytest

from measure import power, wave

VOLTS = {"vdda": 3.3, "vddc": 1.2, "vdd": 1.2}

# whole supplies and the shared blocks' entries, in uW
POWERS = {"vdda": 30.0, "vddc": 20.0, "vdd": 10.0,
          "bank_vdda": 16.0, "bank_vddc": 0.32, "row_vdda": 6.4, "row_vddc": 0.64}


def test_split_known_answer():
    print("power: own part and shares of a bank of 16 and a 640-pixel row")
    parts = power.split(POWERS)
    assert parts["bank"] == pytest.approx(16.32)
    assert parts["row"] == pytest.approx(7.04)
    assert parts["own"] == pytest.approx(60.0 - 16.32 - 7.04)
    assert parts["shared"] == pytest.approx(16.32 / 16 + 7.04 / 640)


def test_split_keeps_the_bank_and_the_row_apart():
    print("power: the same power moved from the bank to the row shrinks the share forty times")
    moved = dict(POWERS, bank_vdda=6.4, row_vdda=16.0)
    assert power.split(moved)["own"] == pytest.approx(power.split(POWERS)["own"])
    assert power.split(moved)["shared"] == pytest.approx(6.72 / 16 + 16.64 / 640)


def test_split_refuses_a_block_above_its_supply():
    print("power: a bank that draws more than the whole vdda fails")
    with pytest.raises(wave.MeasureError):
        power.split(dict(POWERS, bank_vdda=25.0))


def test_split_refuses_a_negative_entry():
    print("power: a shared entry read with the wrong sign fails")
    with pytest.raises(wave.MeasureError):
        power.split(dict(POWERS, row_vddc=-0.64))


def supply_table(time):
    """Steady currents: the main sources read negative, the 0 V entries positive."""
    table = {"time": time}
    for name in power.SUPPLIES:
        table[name] = np.full_like(time, -POWERS[name] * 1e-6 / VOLTS[name])
    for name, supply in power.SHARED.items():
        table[name] = np.full_like(time, POWERS[name] * 1e-6 / VOLTS[supply])
    return table


def test_average_power_reads_each_sign():
    print("power: steady currents back to the powers they were made from")
    time = np.linspace(0, 1e-6, 101)
    powers = power.average_power(supply_table(time), VOLTS, (0.1e-6, 0.9e-6))
    for name, value in POWERS.items():
        assert powers[name] == pytest.approx(value, rel=1e-9)


def test_average_power_over_the_window_only():
    print("power: a burst outside the window is not counted, one inside is")
    time = np.linspace(0, 1e-6, 1001)
    table = supply_table(time)
    table["row_vdda"] = table["row_vdda"] + np.where(time > 0.95e-6, 1e-3, 0.0)
    assert power.average_power(table, VOLTS, (0.1e-6, 0.9e-6))["row_vdda"] == pytest.approx(6.4, rel=1e-9)
    table["row_vdda"] = table["row_vdda"] + np.where((time > 0.4e-6) & (time < 0.5e-6), 8e-6, 0.0)
    assert power.average_power(table, VOLTS, (0.1e-6, 0.9e-6))["row_vdda"] == pytest.approx(6.4 + 3.3, rel=2e-2)


def test_short_window_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(wave.MeasureError):
        power.average_power(supply_table(time), VOLTS, (0.5e-6, 0.52e-6))


def test_garbled_power_table_fails(tmp_path):
    print("power: a table with a current missing fails to load")
    path = tmp_path / "power.txt"
    rows = [" ".join(f"{value:.6e}" for value in (moment, 0.0) * 8) for moment in (0.0, 1e-9, 2e-9)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(wave.MeasureError):
        wave.load(str(path), ["az", "valid"] + power.SUPPLIES + list(power.SHARED))


def code_table(code, valid_at=2e-6):
    """Code bits that change to the given code just before valid rises."""
    time = np.linspace(0, 3e-6, 3001)
    table = {"time": time, "valid": np.where(time > valid_at, 1.2, 0.0)}
    for bit in range(power.CODE_BITS):
        table[f"c{bit}"] = np.where((time > valid_at - 5e-9) & bool(code >> bit & 1), 1.2, 0.0)
    return table


def test_code_at_valid_known_answer():
    print("power: code 911 and code 276 read back once valid rises")
    assert power.code_at_valid(code_table(911), (1e-6, 2e-6)) == 911
    assert power.code_at_valid(code_table(276), (1e-6, 2e-6)) == 276


def test_code_at_valid_refuses_a_valid_that_never_rises():
    table = code_table(911)
    table["valid"] = np.zeros_like(table["time"])
    with pytest.raises(wave.MeasureError):
        power.code_at_valid(table, (1e-6, 2e-6))


def test_worst_level_in_both_orders():
    print("power: the brighter level's higher power is picked in either order")
    assert power.worst_level({"middle": 83.4, "bright": 101.6}) == "bright"
    assert power.worst_level({"bright": 101.6, "middle": 83.4}) == "bright"
    assert power.worst_level({"middle": 101.6, "bright": 83.4}) == "middle"


def test_worst_level_of_nothing_fails():
    with pytest.raises(wave.MeasureError):
        power.worst_level({})


def test_power_table_without_code_bits_fails(tmp_path):
    print("power: a table written without the code bits fails to load")
    path = tmp_path / "bright.txt"
    columns = 2 + len(power.SUPPLIES) + len(power.SHARED)
    rows = [" ".join(f"{value:.6e}" for value in (moment, 0.0) * columns) for moment in (0.0, 1e-9, 2e-9)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(wave.MeasureError):
        power.level_figures(str(tmp_path), "bright", VOLTS)
