import shutil
from pathlib import Path

import numpy as np
import pytest

from vppmodel import Detector, ModelError
from vppmodel.blocks import detector_points, pump_points, vco_points

CASES = Path(__file__).parent / "cases"


def broken_copy(tmp_path, case, name, edit):
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    path = folder / name
    path.write_text(edit(path.read_text()))
    return folder


def until(stop_s):
    """An edit that cuts a waveform at stop_s, as a run that ngspice gave up on."""
    def cut(text):
        lines = text.splitlines()
        return "\n".join([lines[0], *(line for line in lines[1:] if float(line.split()[0]) < stop_s)])
    return cut


# pump

PUMP_LEVELS = np.array([0.4, 1.2, 2.0, 2.6, 2.9, 3.1, 3.25, 3.4, 3.6, 3.9, 4.3])


def test_pump_points_settled_levels():
    found = pump_points(CASES / "model_pump")
    law = 1.5e-3 - 0.5e-3 * np.clip(PUMP_LEVELS - 3.0, 0, None)
    assert found["f_hz"] == pytest.approx(np.full(11, 20e6))
    assert found["ipump_a"] == pytest.approx(law, rel=1e-6)
    assert found["vpp_v"] == pytest.approx(PUMP_LEVELS - 10 * law, abs=1e-6)
    assert found["isupply_a"] == pytest.approx(3.2 * law + 20e6 * 10e-12, rel=1e-6)
    assert found["iclock_a"] == pytest.approx(np.full(11, 20e6 * 5e-12), rel=1e-6)


def test_pump_points_parked():
    found = pump_points(CASES / "model_pump")
    assert found["parked_supply_a"] == pytest.approx(30e-6 + 15e-6, rel=1e-6)


def test_pump_points_missing_column_fails(tmp_path):
    folder = broken_copy(tmp_path, "model_pump", "pump.dat", lambda text: text.replace("w_ipump ", "w_other "))
    with pytest.raises(ModelError, match="pump block result: .*no column w_ipump"):
        pump_points(folder)


def test_pump_points_missing_setting_fails(tmp_path):
    folder = broken_copy(tmp_path, "model_pump", "pump.meta", lambda text: text.replace(" tpark 3.65e-06", ""))
    with pytest.raises(ModelError, match="no setting tpark"):
        pump_points(folder)


@pytest.mark.parametrize("stop_s, message", [(3.0e-6, "before its last level at 3.5 us"),
                                             (3.9e-6, "ends before the pump is parked")])
def test_pump_points_short_run_fails(tmp_path, stop_s, message):
    folder = broken_copy(tmp_path, "model_pump", "pump.dat", until(stop_s))
    with pytest.raises(ModelError, match=message):
        pump_points(folder)


def test_pump_points_need_two_settled_periods(tmp_path):
    folder = broken_copy(tmp_path, "model_pump", "pump.meta", lambda text: text.replace("fclk 2e+07", "fclk 5e+06"))
    with pytest.raises(ModelError, match="a level holds 0 settled clock periods"):
        pump_points(folder)


# vco

def test_vco_points_follow_frequency():
    found = vco_points(CASES / "model_vco", 1.8, 50e-9)
    assert found["vpp_v"][0] < 0.05 and found["vpp_v"][-1] > 3.4
    assert found["f_hz"] == pytest.approx(60e6 - 10e6 * found["vpp_v"], rel=1e-5)
    assert found["isupply_a"] == pytest.approx(20e-6 + 2e-12 * found["f_hz"], rel=1e-5)
    assert found["first_clock_s"] == pytest.approx(10e-9 + 0.25 / 60e6, abs=1e-12)


def test_vco_points_restart_and_stopped_supply():
    found = vco_points(CASES / "model_vco", 1.8, 50e-9)
    assert found["restart_halves"] == pytest.approx(0.8, abs=1e-6)
    assert found["stopped_a"] == pytest.approx(12e-6, rel=1e-6)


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
    with pytest.raises(ModelError, match="no setting tsettle, tsweep, tstop"):
        vco_points(folder, 1.8, 50e-9)


def test_vco_points_short_run_fails(tmp_path):
    folder = broken_copy(tmp_path, "model_vco", "vco.dat", until(4.6e-6))
    with pytest.raises(ModelError, match="run rises through 0.9 V 1 times after 4.3 us, 2 needed"):
        vco_points(folder, 1.8, 50e-9)


# detector

TRIPS = 3.250 + 2e-3 * np.arange(1, 9)
RISE_V_PER_S, FALL_V_PER_S = 0.12 / 0.6e-6, -0.14 / 0.6e-6
FINALS = (3.262, 3.272, 3.29, 3.32)


def packet_rows():
    """Each packet that stops a copy inside half of the 0.25 us spacing, by the case's delay law."""
    rows = []
    for copy, trip in enumerate(TRIPS):
        for j, final in enumerate(FINALS):
            begin = 2.0e-6 + j * 0.25e-6
            if trip < final:
                crossing = begin - 8e-9 * np.log(1 - (trip - 3.225) / (final - 3.225))
                fell = crossing + 8e-9 + 150e-3 * 1e-9 / (final - trip)
                if fell < begin + 0.125e-6:
                    rows.append((copy, begin, 3.225, final, 8e-9, fell))
    return np.array(rows)


def test_detector_points_known_trips_and_releases():
    found = detector_points(CASES / "model_detector", 1.8)
    assert found["stops"][0] == pytest.approx(TRIPS + RISE_V_PER_S * 8e-9, abs=1e-9)
    assert found["stops"][1] == pytest.approx(np.full(8, RISE_V_PER_S), rel=1e-6)
    assert found["starts"][0] == pytest.approx(TRIPS - 10e-3 + FALL_V_PER_S * 8e-9, abs=1e-9)
    assert found["starts"][1] == pytest.approx(np.full(8, FALL_V_PER_S), rel=1e-6)
    assert found["valid_s"] == pytest.approx(2e-9, abs=1e-12)
    assert found["comparator_a"] == pytest.approx(10e-6, rel=1e-6)
    assert found["divider_a_per_v"] == pytest.approx(1 / 1.65e6, rel=1e-6)


def test_detector_points_packets_follow_the_delay_law():
    found = detector_points(CASES / "model_detector", 1.8)["packets"]
    expected = packet_rows()
    # copies 6 to 8 lie at or above the first packet's final level
    assert len(expected) == 29
    assert found.shape == expected.shape
    assert found[:, :5] == pytest.approx(expected[:, :5], rel=1e-12)
    assert found[:, 5] == pytest.approx(expected[:, 5], abs=1e-12)


def test_detector_fit_recovers_the_case():
    found = detector_points(CASES / "model_detector", 1.8)
    detector = Detector.fit(found["stops"], found["starts"], found["packets"], found["valid_s"])
    assert detector.trip_v == pytest.approx(TRIPS.mean(), abs=10e-6)
    assert detector.hysteresis_v == pytest.approx(10e-3, abs=10e-6)
    assert detector.delay_s == pytest.approx(8e-9, abs=10e-12)
    assert detector.overdrive_vs == pytest.approx(150e-3 * 1e-9, rel=1e-3)
    assert detector.sigma_v == pytest.approx(TRIPS.std(ddof=1), rel=1e-3)


def test_detector_points_missing_copy_fails(tmp_path):
    folder = broken_copy(tmp_path, "model_detector", "detector.dat", lambda text: text.replace("v(run8)", "v(other)"))
    with pytest.raises(ModelError, match=r"no column v\(run8\)"):
        detector_points(folder, 1.8)


def test_detector_points_missing_packet_setting_fails(tmp_path):
    folder = broken_copy(tmp_path, "model_detector", "detector.meta", lambda text: text.replace(" vp4 3.32", ""))
    with pytest.raises(ModelError, match="no setting vp4"):
        detector_points(folder, 1.8)


@pytest.mark.parametrize("copies, message", [("2", "2 copies, at least 3"), ("9", r"no column v\(run9\)")])
def test_detector_points_wrong_copy_count_fails(tmp_path, copies, message):
    folder = broken_copy(tmp_path, "model_detector", "detector.meta", lambda text: text.replace("copies 8", f"copies {copies}"))
    with pytest.raises(ModelError, match=message):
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
