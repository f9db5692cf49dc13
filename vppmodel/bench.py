"""The model bench: block decks at one corner, the model fitted to them, and the model's ramp against the transistors'.

signoff runs it as a command bench, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set.
"""

import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from vppmeas.__main__ import ramp as transistor_ramp
from vppmeas.waveform import MeasurementError

from . import Detector, Generator, ModelError, Overhead, Pump, Vco
from .blocks import detector_points, pump_points, vco_points

DECKS = Path("benches/model")
RAMP_DECK = Path("benches/ramp.sp")
TOP = Path("spice/vpp_gen.spice")

# the drawn flying capacitors, for the cut-off law's drive voltage
C_FLY_F = 50e-12
# en rises at 50 ns in the vco deck and at 100 ns in the ramp
VCO_EN_S = 50e-9
RAMP_EN_S = 100e-9
RAMP_LOAD_A = 200e-6
RAMP_FINAL_S = 1e-6
LOADS_A = (10e-6, 200e-6, 500e-6, 1e-3, 2e-3)
SPREAD_LOADS_A = (10e-6, 500e-6)
# three runs of the eight-copy detector deck: eight copies give their sigma only to about a quarter, and one
# deck of 24 takes six times as long as one of eight
DETECTOR_SEEDS = (1, 2, 3)
# run stops the VCO's five-stage ring at its first stage, so an edge already past it still reaches clk up to
# one stage delay, a fifth of a half period, after run falls
RING_STAGES = 5

FAILED = re.compile(r"(?m)^\s*(Error|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open")


def write_deck(source, folder, settings=None, seed=None):
    """A block deck with the corner's header, the cells and the top level in place of its own includes; a seed
    replaces the header's own, so that copies with mismatch draw afresh."""
    lines = source.read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"\s*\.include\b", line, re.I)]
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"])
    if seed is not None:
        text, found = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", header.read_text())
        if found != 1:
            raise ModelError(f"{header}: no single .option seed line to replace")
        header = folder / "header.spice"
        header.write_text(text)
    includes = [f'.include "{header}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"', f'.include "{Path.cwd() / TOP}"']
    params = [f".param {name}={value}" for name, value in (settings or {}).items()]
    deck = folder / source.name
    deck.write_text("\n".join([lines[0], *includes, *params, *body]) + "\n")
    return deck


def simulate(deck):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = deck.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode or FAILED.search(done.stdout + done.stderr):
        raise ModelError(f"ngspice failed on {deck}; see {log}")


def pump_frequencies(vco):
    """The VCO's span at this corner, ends and geometric middle, so the pump is fitted where it runs."""
    low, high = float(vco.frequency(3.3)), float(vco.frequency(0.0))
    return [low, float(np.sqrt(low * high)), high]


def simulate_blocks(folder, vdd_v):
    """Each block deck at this corner, the pump at the clocks that the VCO gives."""
    simulate(write_deck(DECKS / "vco.sp", folder / "vco"))
    swept = vco_points(folder / "vco", vdd_v, VCO_EN_S)
    for seed in DETECTOR_SEEDS:
        simulate(write_deck(DECKS / "detector.sp", folder / f"detector_{seed}", seed=seed))
    for f_hz in pump_frequencies(Vco.fit(swept["vpp_v"], swept["f_hz"])):
        simulate(write_deck(DECKS / "pump.sp", folder / f"pump_{f_hz / 1e6:.2f}mhz", {"fclk": f"{f_hz:.6g}"}))


def join_detectors(runs):
    """The copies of several detector runs as one set, with the mean of their valid time and currents."""
    offsets = np.cumsum([0] + [run["stops"].shape[1] for run in runs[:-1]])
    packets = [run["packets"] + np.array([offset, 0, 0, 0, 0, 0]) for run, offset in zip(runs, offsets)
               if len(run["packets"])]
    joined = {"stops": np.concatenate([run["stops"] for run in runs], axis=1),
              "starts": np.concatenate([run["starts"] for run in runs], axis=1),
              "packets": np.concatenate(packets) if packets else np.empty((0, 6))}
    joined |= {name: float(np.mean([run[name] for run in runs])) for name in ("valid_s", "comparator_a", "divider_a_per_v")}
    return joined


def fit(folder, vdd_v):
    """The generator's model from the block results in folder."""
    swept = vco_points(folder / "vco", vdd_v, VCO_EN_S)
    vco = Vco.fit(swept["vpp_v"], swept["f_hz"], restart_halves=swept["restart_halves"], gate_halves=1 / RING_STAGES)

    found = join_detectors([detector_points(folder / f"detector_{seed}", vdd_v) for seed in DETECTOR_SEEDS])
    start_s = max(found["valid_s"], swept["first_clock_s"])
    detector = Detector.fit(found["stops"], found["starts"], found["packets"], start_s)

    runs = sorted(folder.glob("pump_*mhz"))
    if not runs:
        raise ModelError(f"pump block result: no pump run in {folder}")
    points = [pump_points(run) for run in runs]
    joined = {name: np.concatenate([p[name] for p in points]) for name in ("f_hz", "vpp_v", "ipump_a", "isupply_a")}
    pump = Pump.fit(joined["f_hz"], joined["vpp_v"], joined["ipump_a"], joined["isupply_a"], 0.0, C_FLY_F)
    pump = replace(pump, parked_supply_a=float(np.mean([p["parked_supply_a"] for p in points])))

    # clock generator charge per cycle, a line through the origin over the pump runs
    clock_f = np.array([p["f_hz"][0] for p in points])
    clock_i = np.array([p["iclock_a"].mean() for p in points])
    clock_q_c = float(np.dot(clock_f, clock_i) / np.dot(clock_f, clock_f))
    overhead = Overhead.fit(swept["f_hz"], swept["isupply_a"], clock_q_c, found["comparator_a"],
                            found["divider_a_per_v"], swept["stopped_a"])
    return Generator(pump, vco, detector, overhead, vdd_v), found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) / "model"
    vdd_v = float(os.environ["SIGNOFF_VDD"])
    simulate_blocks(folder, vdd_v)
    generator, found = fit(folder, vdd_v)
    pump, vco, detector, overhead = generator.pump, generator.vco, generator.detector, generator.overhead

    # the model's ramp and the transistors'
    model_s, model_final = generator.ramp(RAMP_LOAD_A, en_s=RAMP_EN_S, final_window_s=RAMP_FINAL_S)
    simulate(write_deck(RAMP_DECK, folder / "ramp"))
    try:
        transistors = transistor_ramp(folder / "ramp")
    except MeasurementError as error:
        raise ModelError(f"transistor ramp: {error}") from None
    error_pct = 100 * (model_s * 1e6 - transistors["ramp_us"]) / transistors["ramp_us"]

    print(f"ramp_us = {model_s * 1e6:.5g}")
    print(f"vpp_final_v = {model_final:.5g}")
    print(f"transistor_ramp_us = {transistors['ramp_us']:.5g}")
    print(f"transistor_vpp_final_v = {transistors['vpp_final_v']:.5g}")
    print(f"ramp_error_pct = {abs(error_pct):.4g}")
    print(f"ramp_error_signed_pct = {error_pct:.4g}")

    # beyond the row: the model's limit cycle from 10 uA to 2 mA, and the spread over the detector's copies at
    # the loads of the rows vpp_low and vpp_high
    for load_a in LOADS_A:
        name = f"{load_a * 1e6:.0f}ua"
        figures = generator.regulation(load_a)
        print(f"vpp_min_v_{name} = {figures['vpp_min_v']:.5g}")
        print(f"vpp_max_v_{name} = {figures['vpp_max_v']:.5g}")
        print(f"ripple_mv_{name} = {figures['ripple_mv']:.4g}")
        print(f"efficiency_pct_{name} = {figures['efficiency_pct']:.4g}")
        print(f"cycles_{name} = {figures['cycles']:.0f}")
    for load_a in SPREAD_LOADS_A:
        name = f"{load_a * 1e6:.0f}ua"
        spread = generator.spread(load_a)
        print(f"vpp_low_v_{name} = {spread['vpp_low_v']:.5g}")
        print(f"vpp_high_v_{name} = {spread['vpp_high_v']:.5g}")

    # fitted parameters
    print(f"pump_q_cut_pc = {pump.c_fly_f * pump.v_drive_v * 1e12:.5g}")
    print(f"pump_v_drive_v = {pump.v_drive_v:.5g}")
    print(f"pump_body = {pump.body:.4g}")
    print(f"pump_c_eff_pf = {pump.c_eff_f * 1e12:.5g}")
    print(f"pump_v_oc_v = {pump.v_oc_v:.5g}")
    print(f"pump_tau_ns = {pump.tau_s * 1e9:.5g}")
    print(f"pump_supply_ratio = {pump.supply_ratio:.5g}")
    print(f"pump_q_loss_pc = {pump.q_loss_c * 1e12:.5g}")
    print(f"pump_parked_ua = {pump.parked_supply_a * 1e6:.4g}")
    print(f"pump_fit_error_pct = {pump.fit_error * 100:.4g}")
    print(f"vco_f_vpp0_mhz = {float(vco.frequency(0.0)) / 1e6:.5g}")
    print(f"vco_f_target_mhz = {float(vco.frequency(3.3)) / 1e6:.5g}")
    print(f"vco_restart_halves = {vco.restart_halves:.4g}")
    print(f"vco_fit_error_pct = {vco.fit_error * 100:.4g}")
    print(f"detector_trip_v = {detector.trip_v:.5g}")
    print(f"detector_hysteresis_mv = {detector.hysteresis_v * 1e3:.4g}")
    print(f"detector_delay_ns = {detector.delay_s * 1e9:.4g}")
    print(f"detector_overdrive_mv_ns = {detector.overdrive_vs * 1e12:.4g}")
    print(f"detector_sigma_mv = {detector.sigma_v * 1e3:.4g}")
    print(f"detector_start_ns = {detector.start_s * 1e9:.4g}")
    print(f"detector_valid_ns = {found['valid_s'] * 1e9:.4g}")
    print(f"overhead_static_ua = {overhead.static_a * 1e6:.4g}")
    print(f"overhead_running_ua = {overhead.running_a * 1e6:.4g}")
    print(f"overhead_q_cycle_pc = {overhead.q_cycle_c * 1e12:.4g}")
    print(f"overhead_divider_ua_per_v = {overhead.divider_a_per_v * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"vppmodel.bench: {error}", file=sys.stderr)
        sys.exit(1)
