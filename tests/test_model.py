import math

import numpy as np
import pytest

from vppmodel import Detector, ModelError, Overhead, Pump, Vco

# block laws

def test_pump_laws():
    pump = Pump(50e-12, 0.7, 25e-12, 5.3, 2e-9, 1e-9, 3.0, 15e-12)
    settle = 1 - math.exp(-(25e-9 - 1e-9) / 2e-9)
    assert pump.settle(20e6) == pytest.approx(settle)
    assert pump.packet(20e6, 1.0) == pytest.approx(settle * 35e-12)
    assert pump.packet(20e6, 4.5) == pytest.approx(settle * 25e-12 * 0.8)
    assert pump.packet(20e6, 6.0) == 0
    assert pump.current(20e6, 4.5) == pytest.approx(2 * 20e6 * settle * 20e-12)
    assert pump.supply_current(20e6, 4.5) == pytest.approx(3 * pump.current(20e6, 4.5) + 20e6 * 15e-12)
    assert pump.output_resistance(20e6, 4.5) == pytest.approx(1 / (2 * 20e6 * settle * 25e-12))
    assert pump.output_resistance(20e6, 1.0) == math.inf
    assert isinstance(pump.packet(20e6, 1.0), float)
    assert pump.packet(20e6, np.array([1.0, 4.5])).shape == (2,)


def test_vco_is_flat_outside_its_table():
    vco = Vco([1.0, 3.0], [40e6, 20e6])
    assert vco.frequency(0.0) == 40e6
    assert vco.frequency(2.0) == pytest.approx(30e6)
    assert vco.frequency(4.0) == 20e6


# fits

def sweeps(pump, clocks=(10e6, 20e6, 40e6)):
    f, vpp = (grid.ravel() for grid in np.meshgrid(clocks, np.linspace(0, 5.6, 29)))
    return f, vpp, pump.current(f, vpp), pump.supply_current(f, vpp)


def test_pump_fit_recovers_the_model_that_made_its_points():
    pump = Pump(50e-12, 0.7, 40e-12, 5.2, 3e-9, 1e-9, 3.1, 4e-12)
    fitted = Pump.fit(*sweeps(pump), dead_s=1e-9, c_fly_f=50e-12)
    for name in ("v_drive_v", "c_eff_f", "v_oc_v", "tau_s", "supply_ratio", "q_loss_c"):
        assert getattr(fitted, name) == pytest.approx(getattr(pump, name), rel=1e-5), name
    assert fitted.fit_error < 1e-6


def test_pump_fit_through_noise():
    pump = Pump(50e-12, 0.7, 40e-12, 5.2, 3e-9, 1e-9, 3.1, 4e-12)
    f, vpp, ipump, isupply = sweeps(pump)
    rng = np.random.default_rng(11)
    noisy = [values * (1 + 0.005 * rng.standard_normal(values.size)) for values in (ipump, isupply)]
    fitted = Pump.fit(f, vpp, *noisy, dead_s=1e-9, c_fly_f=50e-12)
    for name in ("v_drive_v", "c_eff_f", "v_oc_v", "supply_ratio"):
        assert getattr(fitted, name) == pytest.approx(getattr(pump, name), rel=0.01), name
    assert fitted.tau_s == pytest.approx(3e-9, rel=0.1)
    assert fitted.fit_error == pytest.approx(0.005, rel=0.3)


def test_pump_fit_with_no_settling_loss():
    pump = Pump(50e-12, 0.4, 40e-12, 5.2, 0.0, 1e-9, 3.1, 4e-12)
    fitted = Pump.fit(*sweeps(pump), dead_s=1e-9, c_fly_f=50e-12)
    assert fitted.tau_s == pytest.approx(0, abs=1e-12)
    assert fitted.v_drive_v == pytest.approx(0.4, rel=1e-6)


def test_vco_fit_averages_noisy_points():
    rng = np.random.default_rng(7)
    vpp = rng.uniform(0, 3.5, 4000)
    f = (50e6 - 8e6 * vpp) * (1 + 0.01 * rng.standard_normal(vpp.size))
    vco = Vco.fit(vpp, f)
    for level in (0.5, 1.7, 3.0):
        assert vco.frequency(level) == pytest.approx(50e6 - 8e6 * level, rel=0.005)
    assert vco.fit_error == pytest.approx(0.01, rel=0.1)


def test_detector_fit():
    offsets = np.array([-6e-3, 2e-3, 4e-3, -1e-3, 1e-3])
    rise = 3.257 + offsets
    detector = Detector.fit(rise, rise - 0.014, [10e-9, 12e-9, 14e-9, 11e-9, 13e-9], 45e-9)
    assert detector.trip_v == pytest.approx(3.257)
    assert detector.hysteresis_v == pytest.approx(0.014)
    assert detector.delay_s == pytest.approx(12e-9)
    assert detector.sigma_v == pytest.approx(np.std(offsets, ddof=1))
    assert detector.start_s == 45e-9


def test_overhead_fit():
    f = np.array([20e6, 35e6, 50e6])
    overhead = Overhead.fit(f, 25e-6 + 2e-12 * f, clock_q_c=1e-12, comparator_a=15e-6, divider_a_per_v=0.5e-6)
    assert overhead.static_a == pytest.approx(40e-6)
    assert overhead.q_cycle_c == pytest.approx(3e-12)
    assert overhead.supply_current(20e6, True) == pytest.approx(40e-6 + 60e-6)
    assert overhead.supply_current(20e6, False) == pytest.approx(40e-6)
    assert overhead.vpp_load(3.3) == pytest.approx(1.65e-6)


# missing or garbled block results

PUMP = Pump(50e-12, 0.7, 40e-12, 5.2, 3e-9, 1e-9, 3.1, 4e-12)


def garbled(points, kind):
    f, vpp, ipump, isupply = (list(values) for values in points)
    if kind == "empty":
        return [], [], [], []
    if kind == "nan":
        ipump[3] = float("nan")
    if kind == "short":
        isupply = isupply[:-1]
    if kind == "text":
        vpp[0] = "3.3 V"
    return f, vpp, ipump, isupply


@pytest.mark.parametrize("kind, message", [("empty", "is empty"), ("nan", "nan or inf"),
                                           ("short", "differ in length"), ("text", "not a list of numbers")])
def test_pump_fit_rejects_garbled_points(kind, message):
    with pytest.raises(ModelError, match=message):
        Pump.fit(*garbled(sweeps(PUMP), kind), dead_s=1e-9, c_fly_f=50e-12)


def test_pump_fit_needs_two_clocks():
    with pytest.raises(ModelError, match="at least 2"):
        Pump.fit(*sweeps(PUMP, clocks=(20e6,)), dead_s=1e-9, c_fly_f=50e-12)


def test_pump_fit_needs_points_past_the_knee():
    f, vpp, ipump, isupply = sweeps(PUMP)
    flat = vpp < 2.0
    with pytest.raises(ModelError, match="past the knee"):
        Pump.fit(f[flat], vpp[flat], ipump[flat], isupply[flat], dead_s=1e-9, c_fly_f=50e-12)


def test_pump_fit_rejects_supply_current_of_the_wrong_sign():
    f, vpp, ipump, isupply = sweeps(PUMP)
    with pytest.raises(ModelError, match="negative"):
        Pump.fit(f, vpp, ipump, -isupply, dead_s=1e-9, c_fly_f=50e-12)


def test_vco_fit_needs_a_volt_of_coverage():
    with pytest.raises(ModelError, match=r"cover 0\.\d+ V of VPP"):
        Vco.fit(np.linspace(2.8, 3.3, 50), np.full(50, 20e6))
    with pytest.raises(ModelError, match="too few"):
        Vco.fit([3.3], [20e6])
    with pytest.raises(ModelError, match="nan or inf"):
        Vco.fit([0.0, 1.0, 2.0], [50e6, float("nan"), 20e6])


def test_vco_table_must_rise():
    with pytest.raises(ModelError, match="must rise"):
        Vco([0.0, 2.0, 1.0], [50e6, 30e6, 20e6])


def test_detector_fit_rejects_bad_copies():
    with pytest.raises(ModelError, match="at least 3"):
        Detector.fit([3.25, 3.26], [3.24, 3.25], [10e-9, 10e-9], 40e-9)
    with pytest.raises(ModelError, match="copy 1 falls at 3.27"):
        Detector.fit([3.25, 3.26, 3.255], [3.24, 3.27, 3.24], [10e-9], 40e-9)
    with pytest.raises(ModelError, match="differ in length"):
        Detector.fit([3.25, 3.26, 3.255], [3.24, 3.25], [10e-9], 40e-9)


def test_overhead_fit_needs_two_frequencies():
    with pytest.raises(ModelError, match="2 or more"):
        Overhead.fit([20e6, 20e6], [60e-6, 61e-6], 1e-12, 15e-6, 0.5e-6)
