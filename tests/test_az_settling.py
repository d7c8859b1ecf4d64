"""Auto-zero settling of y after pd falls"""

import numpy as np
import pytest

from measure import az_settling, wave
from tests.test_column import write_table


def table(final=0.5, error=0.3e-3, tau=0.5e-6, opens=None):
    time = np.linspace(0, 20e-6, 10001)
    # y decays towards its final value, and is error above it at 5 us
    y = final + error * np.exp(-(time - 5e-6) / tau)
    az = np.full_like(time, 1.2) if opens is None else np.where(time < opens, 1.2, 0.0)
    mark = np.where(time >= 5e-6, 1.0, 0.0)
    return {"time": time, "az": az, "y": y, "mark": mark}


def test_known_error_and_sign():
    print("checking 0.3 mV above and below the settled value")
    error, final = az_settling.settling(table())
    assert error == pytest.approx(0.3, abs=0.01)
    assert final == pytest.approx(0.5, abs=1e-6)
    error, _ = az_settling.settling(table(error=-0.3e-3))
    assert error == pytest.approx(-0.3, abs=0.01)


def test_az_opening_early_fails():
    with pytest.raises(wave.MeasureError, match="opens"):
        az_settling.settling(table(opens=10e-6))


def test_unsettled_end_fails():
    with pytest.raises(wave.MeasureError, match="moves"):
        az_settling.settling(table(error=50e-3, tau=5e-6))


def test_missing_table_fails(run_failing):
    run_failing("az_settling")


def test_garbled_table_fails(tmp_path, run_failing):
    (tmp_path / "settling.txt").write_text("0 1 0 2\n1e-9 x 1e-9 2\n")
    run_failing("az_settling")


def test_end_to_end(tmp_path, monkeypatch, capsys):
    data = table()
    write_table(tmp_path / "settling.txt", data["time"], [data["az"], data["y"], data["mark"]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    az_settling.measure()
    assert "az_settling_mv = 0.3" in capsys.readouterr().out
