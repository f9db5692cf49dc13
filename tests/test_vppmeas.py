from pathlib import Path

import numpy as np
import pytest

from vppmeas import MeasurementError, edges, efficiency, ramp_time, read_waveform, regulation
from vppmeas.__main__ import main

CASES = Path(__file__).parent / "cases"


def figures(bench, case, capsys):
    code = main([bench, "--dir", str(CASES / case)])
    out = capsys.readouterr()
    if code:
        raise MeasurementError(out.err)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.out.splitlines()}


# ramp

def test_exponential_ramp_time(capsys):
    found = figures("ramp", "ramp_exponential", capsys)
    assert found["ramp_us"] == pytest.approx(0.5 * np.log(50), rel=0.005)
    assert found["vpp_final_v"] == pytest.approx(3.3, abs=1e-3)


def test_ramp_takes_last_exit_not_first_entry(capsys):
    found = figures("ramp", "ramp_overshoot", capsys)
    assert found["ramp_us"] == pytest.approx(2.34, rel=0.005)


def test_ramp_starts_at_rising_enable():
    time = np.linspace(0, 4e-6, 4001)
    vpp = np.interp(time, [0, 1e-6, 2e-6, 4e-6], [0, 0, 3.3, 3.3])
    duration, _ = ramp_time(time, vpp, 1e-6, 1e-6)
    assert duration == pytest.approx(0.98e-6, rel=0.005)
    # starting the clock an edge late must give a different answer
    assert ramp_time(time, vpp, 1.5e-6, 1e-6)[0] == pytest.approx(0.48e-6, rel=0.01)


def test_unsettled_ramp_fails():
    time = np.linspace(0, 4e-6, 401)
    with pytest.raises(MeasurementError, match="never settled"):
        ramp_time(time, 3.3 * time / 4e-6, 0, 1e-6)


# regulation

@pytest.mark.parametrize("case", ["regulation_phase0", "regulation_phase37", "regulation_phase81"])
def test_figures_do_not_depend_on_where_the_run_is_cut(case, capsys):
    found = figures("regulation", case, capsys)
    assert found["cycles"] >= 8
    assert found["vpp_min_v"] == pytest.approx(3.25, abs=1e-4)
    assert found["vpp_max_v"] == pytest.approx(3.31, abs=1e-4)
    assert found["ripple_mv"] == pytest.approx(60, abs=0.2)
    assert found["efficiency_pct"] == pytest.approx(3.28 * 0.5 / (1.8 * 1.125) * 100, rel=0.002)


@pytest.mark.parametrize("case", ["regulation_positive_supply", "regulation_peak_first"])
def test_sign_of_supply_and_order_of_extremes(case, capsys):
    found = figures("regulation", case, capsys)
    assert found["efficiency_pct"] == pytest.approx(80.99, abs=0.05)
    assert found["ripple_mv"] == pytest.approx(60, abs=0.2)


def test_light_load_needs_two_whole_cycles(capsys):
    assert figures("regulation", "regulation_light_two", capsys)["cycles"] == 2
    with pytest.raises(MeasurementError, match="1 whole limit cycles"):
        figures("regulation", "regulation_light_one", capsys)


def synthetic(dip_cycle, peak_cycle, cycles=10, period=400e-9):
    time = np.linspace(0, (cycles + 1) * period, (cycles + 1) * 200 + 1)
    phase = (time / period) % 1.0
    count = (time // period).astype(int)
    vpp = 3.28 + 0.02 * np.sin(2 * np.pi * phase)
    vpp = np.where((count == dip_cycle) & (phase > 0.5), vpp - 0.05 * np.sin(2 * np.pi * (phase - 0.5)), vpp)
    vpp = np.where((count == peak_cycle) & (phase < 0.5), vpp + 0.04 * np.sin(2 * np.pi * phase), vpp)
    run = np.where(phase < 0.25, 1.8, 0.0)
    return {"time": time, "vpp": vpp, "run": run, "iload": np.full_like(time, 500e-6), "vdd": np.full_like(time, 1.8),
            "idd": np.full_like(time, -1.5e-3)}


@pytest.mark.parametrize("dip, peak", [(2, 7), (7, 2)])
def test_extremes_found_in_either_order(dip, peak):
    found = regulation(synthetic(dip, peak), 0.9, 100e-9, 8, 1e-9)
    assert found["vpp_min_v"] == pytest.approx(3.28 - 0.07, abs=2e-3)
    assert found["vpp_max_v"] == pytest.approx(3.28 + 0.06, abs=2e-3)


def test_efficiency_counts_the_charge_on_the_load_capacitor():
    time = np.linspace(0, 1e-6, 1001)
    vpp = 3.0 + 0.3 * time / 1e-6
    zero = np.zeros_like(time)
    # all supply energy went into the capacitor: C (3.3^2 - 3^2) / 2 = 0.945 nJ from 1.8 V at 525 uA for 1 us
    drawn = np.full_like(time, 0.945e-9 / 1.8 / 1e-6)
    assert efficiency(time, vpp, zero, np.full_like(time, 1.8), drawn, 0, 1e-6, 1e-9) == pytest.approx(1.0, rel=1e-3)
    assert efficiency(time, vpp, zero, np.full_like(time, 1.8), -drawn, 0, 1e-6, 1e-9) == pytest.approx(1.0, rel=1e-3)


def test_edges_follow_their_direction():
    time = np.linspace(0, 4, 401)
    wave = np.interp(time, [0, 1, 2, 3, 4], [0, 1, 1, 0, 0])
    assert edges(time, wave, 0.5) == pytest.approx([0.5])
    assert edges(time, wave, 0.5, rising=False) == pytest.approx([2.5])


# idle and stretch

def test_idle_averages_whole_cycles_over_20_us(capsys):
    found = figures("idle", "idle_cycles", capsys)
    assert found["idle_window_us"] >= 20
    assert found["idd_ua"] == pytest.approx(1125, rel=0.002)


def test_idle_blocks_add_up(capsys):
    found = figures("idle", "idle_cycles", capsys)
    expected = {"bias": 10, "comp": 20, "vcoctl": 15, "vco": 5, "clkgen": 50, "pump": 1025, "wells": 0}
    for block, value in expected.items():
        assert found[f"idd_{block}_ua"] == pytest.approx(value, rel=0.002, abs=1e-6)
    assert sum(found[f"idd_{block}_ua"] for block in expected) == pytest.approx(found["idd_ua"], rel=1e-6)
    assert found["idivider_ua"] == pytest.approx(100, rel=1e-6)
    assert found["idd_divider_ua"] == pytest.approx(300, rel=1e-6)
    assert found["idd_bursts_ua"] == pytest.approx(725, rel=0.002)


def test_stretch_ratios(capsys):
    found = figures("stretch", "stretch_known", capsys)
    assert found["ramp_ratio"] == pytest.approx(0.5, rel=0.01)
    assert found["energy_ratio"] == pytest.approx((2e-3 * 0.4) / (1.5e-3 * 0.8), rel=0.01)


# broken input

@pytest.mark.parametrize("case, message", [
    ("regulation_truncated", "truncated"),
    ("garbled_text", "not a number"),
    ("garbled_short_row", "values for 6 columns"),
    ("missing_column", "no column w_idd"),
    ("no_such_case", "no such"),
])
def test_broken_waveforms_fail(case, message, capsys):
    with pytest.raises(MeasurementError, match=message):
        figures("regulation", case, capsys)


def test_missing_setting_fails(tmp_path):
    (tmp_path / "ramp.dat").write_text((CASES / "ramp_exponential" / "ramp.dat").read_text())
    (tmp_path / "ramp.meta").write_text("tstop 8e-06 vdd 1.8\n")
    assert main(["ramp", "--dir", str(tmp_path)]) == 1


def test_time_must_rise(tmp_path):
    (tmp_path / "x.dat").write_text("time v\n0 1\n2 1\n1 1\n")
    with pytest.raises(MeasurementError, match="does not rise"):
        read_waveform(tmp_path / "x.dat", {"v": "v"})
