import math
from dataclasses import replace

import numpy as np
import pytest

from vppmodel import Detector, Generator, ModelError, Overhead, Pump, Vco
from vppmodel.bench import join_detectors
from vppmodel.generator import RESTART_S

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
    # a tau far below the half period is the same law as none
    assert fitted.settle(40e6) == pytest.approx(1, abs=1e-9)
    assert fitted.v_drive_v == pytest.approx(0.4, rel=1e-6)


def test_vco_fit_averages_noisy_points():
    rng = np.random.default_rng(7)
    vpp = rng.uniform(0, 3.5, 4000)
    f = (50e6 - 8e6 * vpp) * (1 + 0.01 * rng.standard_normal(vpp.size))
    vco = Vco.fit(vpp, f)
    for level in (0.5, 1.7, 3.0):
        assert vco.frequency(level) == pytest.approx(50e6 - 8e6 * level, rel=0.005)
    assert vco.fit_error == pytest.approx(0.01, rel=0.1)


def detector_deck(trips, releases, delay, overdrive, slope=0.2e6, finals=(3.262, 3.272, 3.29, 3.32)):
    """What the detector deck reads from copies that follow the model's laws exactly."""
    trips, releases = np.asarray(trips), np.asarray(releases)
    stops = (trips + slope * delay, np.full(len(trips), slope))
    starts = (releases - slope * delay, np.full(len(trips), -slope))
    packets = []
    for copy, trip in enumerate(trips):
        for k, final in enumerate(finals):
            begin, before, tau = 2e-6 + k * 0.25e-6, 3.225, 8e-9
            if final - trip >= 5e-3:
                crossing = begin - tau * math.log(1 - (trip - before) / (final - before))
                packets.append((copy, begin, before, final, tau, crossing + delay + overdrive / (final - trip)))
    return stops, starts, packets


def test_detector_fit():
    offsets = np.array([-6e-3, 2e-3, 4e-3, -1e-3, 1e-3])
    trips = 3.257 + offsets
    detector = Detector.fit(*detector_deck(trips, trips - 0.014, 8e-9, 150e-12), 45e-9)
    assert detector.trip_v == pytest.approx(3.257)
    assert detector.hysteresis_v == pytest.approx(0.014)
    assert detector.delay_s == pytest.approx(8e-9)
    assert detector.overdrive_vs == pytest.approx(150e-12)
    assert detector.sigma_v == pytest.approx(np.std(offsets, ddof=1))
    assert detector.start_s == 45e-9
    assert [trip for trip, _ in detector.copies] == pytest.approx(list(trips))
    # 8 ns and 150 mV ns a volt of overdrive give 18 ns at 15 mV past the trip
    assert detector.stop_delay(15e-3) == pytest.approx(18e-9)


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
    with pytest.raises(ModelError, match="knee of the law came out at .* outside the sweep"):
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
        Detector.fit(*detector_deck([3.25, 3.26], [3.24, 3.25], 8e-9, 150e-12), 40e-9)
    with pytest.raises(ModelError, match="copy 1 restarts at 3.27"):
        Detector.fit(*detector_deck([3.25, 3.26, 3.255], [3.24, 3.27, 3.24], 8e-9, 150e-12), 40e-9)
    stops, starts, packets = detector_deck([3.25, 3.26, 3.255], [3.24, 3.25, 3.24], 8e-9, 150e-12)
    with pytest.raises(ModelError, match="3 copies stopped and 2 restarted"):
        Detector.fit(stops, (starts[0][:2], starts[1][:2]), packets, 40e-9)
    with pytest.raises(ModelError, match="packets ended past"):
        Detector.fit(stops, starts, packets[:2], 40e-9)


def test_overhead_fit_needs_two_frequencies():
    with pytest.raises(ModelError, match="2 or more"):
        Overhead.fit([20e6, 20e6], [60e-6, 61e-6], 1e-12, 15e-6, 0.5e-6)


C_LOAD = 1e-9


def ideal_pump(c_eff=5e-12, v_oc=3.6):
    return Pump(c_fly_f=50e-12, v_drive_v=math.inf, c_eff_f=c_eff, v_oc_v=v_oc, tau_s=0.0, dead_s=0.0,
                supply_ratio=2.0, q_loss_c=0.0)


def cut_off_pump(c_fly=10e-12, v_drive=0.5, supply_ratio=3.0):
    return Pump(c_fly_f=c_fly, v_drive_v=v_drive, c_eff_f=1e-9, v_oc_v=6.0, tau_s=0.0, dead_s=0.0,
                supply_ratio=supply_ratio, q_loss_c=0.0)


def generator(pump, f=50e6, trip=10.0, hysteresis=0.01, delay=0.0, start=0.0, static=0.0, divider=0.0):
    return Generator(pump, Vco([0.0, 5.0], [f, f]), Detector(trip, hysteresis, delay, 0.005, start),
                     Overhead(static, 0.0, divider), vdd_v=1.8, c_load_f=C_LOAD)


def realistic():
    pump = Pump(c_fly_f=50e-12, v_drive_v=0.7, c_eff_f=25e-12, v_oc_v=5.3, tau_s=1e-9, dead_s=1e-9,
                supply_ratio=3.0, q_loss_c=15e-12)
    vco = Vco([0.0, 2.5, 3.2, 5.0], [50e6, 50e6, 20e6, 20e6])
    detector = Detector(trip_v=3.257, hysteresis_v=0.014, delay_s=15e-9, sigma_v=0.005, start_s=50e-9)
    return Generator(pump, vco, detector, Overhead(40e-6, 3e-12, 1.7e-6 / 3.3), vdd_v=1.8)


# ramp

def test_ideal_doubler_ramps_as_the_textbook_exponential():
    f, c_eff = 50e6, 5e-12
    # each half period moves c_eff / C_L of the gap to V_oc, so VPP = V_oc (1 - exp(-2 f c_eff t / C_L))
    expected = C_LOAD / (2 * f * c_eff) * math.log(50)
    duration, final = generator(ideal_pump(c_eff), f).ramp(0.0, t_stop_s=20.1e-6)
    assert duration == pytest.approx(expected, rel=0.01)
    assert final == pytest.approx(3.6, rel=1e-3)


@pytest.mark.parametrize("halved", ["c_eff", "f"])
def test_halving_c_eff_or_f_doubles_the_ramp(halved):
    base = generator(ideal_pump(5e-12), 50e6).ramp(0.0, t_stop_s=20.1e-6)[0]
    slow = generator(ideal_pump(2.5e-12 if halved == "c_eff" else 5e-12), 25e6 if halved == "f" else 50e6)
    assert slow.ramp(0.0, t_stop_s=40.1e-6)[0] == pytest.approx(2 * base, rel=0.01)


@pytest.mark.parametrize("halved", ["c_fly", "f"])
def test_halving_c_fly_or_f_doubles_the_ramp_in_cut_off(halved):
    # a current source of 2 f c_fly v_drive crosses 98 % of the final value at 0.98 final C_L / I
    base = generator(cut_off_pump(), 50e6, trip=3.3, delay=5e-9)
    duration, final = base.ramp(0.0, t_stop_s=15e-6)
    assert duration == pytest.approx(0.98 * final * C_LOAD / (2 * 50e6 * 10e-12 * 0.5), rel=0.01)

    slow = generator(cut_off_pump(5e-12 if halved == "c_fly" else 10e-12), 25e6 if halved == "f" else 50e6,
                     trip=3.3, delay=5e-9)
    assert slow.ramp(0.0, t_stop_s=30e-6)[0] == pytest.approx(2 * duration, rel=0.01)


def test_nothing_pumps_before_the_first_clock():
    wave = generator(cut_off_pump(), 50e6, start=50e-9).run(0.0, 0.325e-6, en_s=100e-9)
    moved = wave["time"][np.flatnonzero(wave["vpp"] > 0)[0]]
    assert moved == pytest.approx(150e-9, abs=1e-15)
    assert wave["vpp"][-1] == pytest.approx(5e-3 * 18, rel=1e-9)


def test_realistic_ramp_reaches_the_trip_point():
    duration, final = realistic().ramp()
    assert 0.5e-6 < duration < 4e-6
    assert final == pytest.approx(3.257, abs=0.03)


# regulation

@pytest.mark.parametrize("delay, extra", [(0.0, 0), (35e-9, 3)])
def test_run_falls_one_delay_after_the_trip(delay, extra):
    # no load, so every packet stays: edges come every 10 ns until run falls
    wave = generator(cut_off_pump(10e-12, 1.0), 50e6, trip=3.3, delay=delay).run(0.0, 1e-6, vpp0_v=3.295)
    assert wave["vpp"][-1] == pytest.approx(3.305 + extra * 0.01, abs=1e-9)
    fall = wave["time"][np.flatnonzero(wave["run"][:-1] > wave["run"][1:])[0]]
    assert fall == pytest.approx(100e-9 + delay, abs=1e-15)


def test_zero_delay_zero_hysteresis_and_a_tiny_packet_give_no_ripple():
    gen = generator(cut_off_pump(1e-12, 0.5), 50e6, trip=3.3, hysteresis=0.0, delay=0.0)
    figures = gen.regulation(10e-6)
    assert figures["cycles"] >= 8
    assert figures["ripple_mv"] < 1.0
    assert figures["ripple_mv"] == pytest.approx(0.5, rel=0.01)


def test_a_long_delay_lets_more_packets_through():
    gen = generator(cut_off_pump(1e-12, 0.5), 50e6, trip=3.3, hysteresis=0.0, delay=95e-9)
    assert gen.regulation(10e-6)["ripple_mv"] > 4.0


def test_efficiency_of_a_pump_without_loss():
    # lossless, so the supply gives supply_ratio times the load current at vdd, plus the static current
    gen = generator(cut_off_pump(10e-12, 0.5, supply_ratio=3.0), 50e6, trip=3.3, delay=5e-9, static=20e-6)
    figures = gen.regulation(200e-6)
    expected = figures["vpp_mean_v"] * 200e-6 / (1.8 * (3 * 200e-6 + 20e-6))
    assert figures["efficiency_pct"] == pytest.approx(100 * expected, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(3 * 200 + 20, rel=1e-3)


def test_a_load_beyond_the_pump_gives_settled_figures():
    # 2 f c_eff (V_oc - VPP) = 2 mA holds VPP at 3 V before each edge, and each edge lifts it by I h / C_L
    figures = generator(ideal_pump(25e-12, v_oc=5.0), 20e6, trip=3.3).regulation(2e-3)
    assert figures["cycles"] == 0
    assert figures["vpp_min_v"] == pytest.approx(3.0, abs=1e-4)
    assert figures["ripple_mv"] == pytest.approx(50, rel=1e-3)
    assert figures["efficiency_pct"] == pytest.approx(100 * figures["vpp_mean_v"] / 3.6, rel=1e-3)


def test_a_burst_of_known_packets_gives_its_ripple_by_hand():
    # 5 mV packets every 10 ns and a 25 ns delay: the packet that crosses the trip and the two edges inside the
    # delay make three packets a burst, and the 10 uA load takes 0.1 mV between them, so the ripple is
    # 3 x 5 mV - 2 x 0.1 mV, whatever the hysteresis
    gen = generator(cut_off_pump(10e-12, 0.5), 50e6, trip=3.3, hysteresis=0.002, delay=25e-9)
    figures = gen.regulation(10e-6)
    assert figures["ripple_mv"] == pytest.approx(14.8, abs=1e-6)
    # run rises one delay after VPP falls through the release, and VPP droops until the first packet
    assert figures["vpp_min_v"] == pytest.approx(3.3 - 0.002 - 10e-6 * (25e-9 + RESTART_S) / C_LOAD, abs=1e-12)


def test_a_ring_restart_adds_its_droop_and_a_stage_delay_lets_a_held_edge_through():
    base = generator(cut_off_pump(10e-12, 0.5), 50e6, trip=3.3, hysteresis=0.002, delay=25e-9)
    # the first edge 1.5 half periods after run rises: 15 ns more droop at 100 uA
    slow = replace(base, vco=Vco([0.0, 5.0], [50e6, 50e6], restart_halves=1.5))
    assert slow.regulation(100e-6)["vpp_min_v"] == pytest.approx(
        base.regulation(100e-6)["vpp_min_v"] - 100e-6 * (15e-9 - RESTART_S) / C_LOAD, abs=1e-12)
    # an edge due within 0.6 of a half period after run falls reaches the ring's output, is held by the clock
    # generator, and its packet lands at the instant run rises again
    def packets_at_run_rise(gen):
        wave = gen.run(100e-6, 3e-6, vpp0_v=3.29)
        time, vpp, run = wave["time"], wave["vpp"], wave["run"]
        rises = time[np.flatnonzero((run[:-1] < 0.5) & (run[1:] > 0.5)) + 1]
        jumps = time[np.flatnonzero(np.diff(vpp) > 4e-3) + 1]
        return len(np.intersect1d(rises[rises > 0.2e-6], jumps))

    held = replace(base, vco=Vco([0.0, 5.0], [50e6, 50e6], restart_halves=1.5, gate_halves=0.6))
    assert packets_at_run_rise(slow) == 0
    assert packets_at_run_rise(held) >= 3


def test_a_spread_of_the_trip_alone_gives_three_of_its_sigma():
    offsets = np.array([-4e-3, -1e-3, 0.0, 2e-3, 3e-3])
    gen = generator(cut_off_pump(10e-12, 0.5), 50e6, trip=3.3, hysteresis=0.002, delay=25e-9)
    copies = tuple((3.3 + offset, 3.3 + offset - 0.002) for offset in offsets)
    spread = replace(gen, detector=replace(gen.detector, copies=copies)).spread(200e-6)
    figures = gen.regulation(200e-6)
    sigma = np.std(offsets, ddof=1)
    assert spread["vpp_low_v"] == pytest.approx(figures["vpp_min_v"] - 3 * sigma, abs=1e-6)
    assert spread["vpp_high_v"] == pytest.approx(figures["vpp_max_v"] + 3 * sigma, abs=1e-6)


def test_spread_widens_the_ripple_by_three_sigma():
    gen = realistic()
    figures = gen.regulation(500e-6)
    spread = gen.spread(500e-6)
    assert spread["vpp_low_v"] == pytest.approx(figures["vpp_min_v"] - 0.015, abs=1e-9)
    assert spread["vpp_high_v"] == pytest.approx(figures["vpp_max_v"] + 0.015, abs=1e-9)


def test_detector_runs_join_with_their_copies_renumbered():
    def run(trips, valid):
        stops, starts, packets = detector_deck(trips, np.asarray(trips) - 0.01, 8e-9, 150e-12)
        return {"stops": np.array(stops), "starts": np.array(starts), "packets": np.array(packets),
                "valid_s": valid, "comparator_a": 10e-6, "divider_a_per_v": 0.6e-6}

    first, second = run([3.250, 3.256, 3.262], 190e-9), run([3.253, 3.259], 210e-9)
    joined = join_detectors([first, second])
    assert joined["stops"].shape == (2, 5)
    assert set(joined["packets"][:, 0]) == {0, 1, 2, 3, 4}
    assert joined["valid_s"] == pytest.approx(200e-9)
    detector = Detector.fit(joined["stops"], joined["starts"], joined["packets"], 50e-9)
    assert [trip for trip, _ in detector.copies] == pytest.approx([3.250, 3.256, 3.262, 3.253, 3.259])
