import shutil
from pathlib import Path

import numpy as np
import pytest

from vppmodel import ModelError
from vppmodel.blocks import detector_points, pump_points, vco_points

CASES = Path(__file__).parent / "cases"


def broken_copy(tmp_path, case, name, edit):
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    path = folder / name
    path.write_text(edit(path.read_text()))
    return folder


# pump

def test_pump_points_average_whole_periods():
    found = pump_points(CASES / "model_pump")
    # the window means of the case's law, the knee included
    fine = np.linspace(found["vpp_v"] - 0.0767, found["vpp_v"] + 0.0767, 201)
    expected = (1.5e-3 - 0.5e-3 * np.clip(fine - 3.0, 0, None)).mean(axis=0)
    assert found["ipump_a"] == pytest.approx(expected, rel=2e-3)
    assert found["isupply_a"] == pytest.approx(3.2 * found["ipump_a"] + 20e6 * 10e-12, rel=1e-6)
    assert found["iclock_a"] == pytest.approx(np.full(len(expected), 100e-6), rel=1e-6)
    assert found["vpp_v"][0] > 0.4 and found["vpp_v"][-1] > 4.3


def test_pump_points_missing_column_fails(tmp_path):
    folder = broken_copy(tmp_path, "model_pump", "pump.dat", lambda text: text.replace("w_ipump ", "w_other "))
    with pytest.raises(ModelError, match="pump block result: .*no column w_ipump"):
        pump_points(folder)


def test_pump_points_short_run_fails(tmp_path):
    folder = broken_copy(tmp_path, "model_pump", "pump.dat", lambda text: "\n".join(text.splitlines()[:500]))
    with pytest.raises(ModelError, match="too short"):
        pump_points(folder)


# vco

def test_vco_points_follow_frequency():
    found = vco_points(CASES / "model_vco", 1.8, 50e-9)
    assert found["f_hz"] == pytest.approx(60e6 - 10e6 * found["vpp_v"], rel=2e-3)
    assert found["isupply_a"] == pytest.approx(20e-6 + 2e-12 * found["f_hz"], rel=2e-3)
    assert found["first_clock_s"] == pytest.approx(10e-9 + 0.25 / 60e6, abs=0.1e-9)


def test_vco_points_garbled_value_fails(tmp_path):
    def garble(text):
        lines = text.splitlines()
        lines[100] = lines[100].replace("e", "x", 1)
        return "\n".join(lines)
    folder = broken_copy(tmp_path, "model_vco", "vco.dat", garble)
    with pytest.raises(ModelError, match="vco block result: .*line 101: not a number"):
        vco_points(folder, 1.8, 50e-9)


def test_vco_points_missing_settings_fail(tmp_path):
    folder = broken_copy(tmp_path, "model_vco", "vco.meta", lambda text: "")
    with pytest.raises(ModelError, match="no setting tsettle"):
        vco_points(folder, 1.8, 50e-9)


# detector

def test_detector_points_known_trips():
    found = detector_points(CASES / "model_detector", 1.8)
    trips = 3.250 + 2e-3 * np.arange(1, 9)
    assert found["trips_rise_v"] == pytest.approx(trips, abs=0.1e-3)
    assert found["trips_fall_v"] == pytest.approx(trips - 10e-3, abs=0.1e-3)
    assert found["delays_s"] == pytest.approx(np.full(8, 9e-9), abs=0.05e-9)
    assert found["valid_s"] == pytest.approx(2e-9, abs=0.05e-9)
    assert found["comparator_a"] == pytest.approx(10e-6, rel=1e-6)
    assert found["divider_a_per_v"] == pytest.approx(1 / 1.65e6, rel=1e-6)


def test_detector_points_missing_copy_fails(tmp_path):
    folder = broken_copy(tmp_path, "model_detector", "detector.dat", lambda text: text.replace("v(run8)", "v(other)"))
    with pytest.raises(ModelError, match=r"no column v\(run8\)"):
        detector_points(folder, 1.8)


def test_detector_points_copy_that_never_trips_fails(tmp_path):
    def hold_high(text):
        lines = text.splitlines()
        column = lines[0].split().index("v(run3)")
        rows = [line.split() for line in lines[1:]]
        for row in rows:
            row[column] = "1.8"
        return "\n".join([lines[0], *(" ".join(row) for row in rows)])
    folder = broken_copy(tmp_path, "model_detector", "detector.dat", hold_high)
    with pytest.raises(ModelError, match="run3 falls through 0.9 V 0 times"):
        detector_points(folder, 1.8)
