import numpy as np
import pytest

from measure import powerup


def trace(tmp_path, columns):
    time = np.linspace(0, 16e-9, 8001)
    data = np.column_stack([time] + [column(time) for column in columns])
    path = tmp_path / "powerup.txt"
    np.savetxt(path, data, header="time out odd centre", comments="")
    return path


def test_drift_is_not_ringing():
    time = np.linspace(0, 16e-9, 8001)
    assert powerup.ringing(time, 0.3 + 2e6 * time) == pytest.approx(0, abs=1e-12)


def test_ringing_on_a_drift_reads_its_peak_to_peak():
    time = np.linspace(0, 16e-9, 8001)
    values = 0.1 + 1e6 * time + 2e-3 * np.sin(2 * np.pi * 75e9 * time)
    assert powerup.ringing(time, values) == pytest.approx(4e-3, rel=0.01)


def test_file_read_in_its_column_order(tmp_path):
    path = trace(tmp_path, [lambda t: 0 * t, lambda t: 1e-3 * np.sin(2 * np.pi * 90e9 * t), lambda t: 0 * t])
    time, traces = powerup.read(path)
    assert powerup.ringing(time, traces["odd"]) == pytest.approx(2e-3, rel=0.02)
    assert powerup.ringing(time, traces["out"]) == 0


def test_short_or_garbled_file_fails(tmp_path):
    path = tmp_path / "powerup.txt"
    path.write_text("time out odd\n0 0 0\n")
    with pytest.raises(ValueError):
        powerup.read(path)
    path = trace(tmp_path, [np.sin, np.cos, np.sin])
    text = path.read_text().replace("centre", "other")
    path.write_text(text)
    with pytest.raises(ValueError, match="columns"):
        powerup.read(path)


def test_run_stopping_early_fails(tmp_path):
    time = np.linspace(0, 10e-9, 5001)
    path = tmp_path / "powerup.txt"
    np.savetxt(path, np.column_stack([time, time, time, time]), header="time out odd centre", comments="")
    with pytest.raises(ValueError, match="before"):
        powerup.main(path)
