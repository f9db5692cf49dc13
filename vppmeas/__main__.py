"""Figures of a bench run, printed as 'name = value' for signoff.

    python3 -m vppmeas ramp|regulation|idle|stretch [--dir DIR]

DIR defaults to $SIGNOFF_DIR, where the deck wrote NAME.dat (wrdata with wr_singlescale and wr_vecnames)
and NAME.meta (the deck's settings echoed as name-value pairs).
"""

import argparse
import os
import sys
from pathlib import Path

from .figures import edges, limit_cycles, mean_over, ramp_time, regulation, supply_energy
from .waveform import MeasurementError, read_meta, read_waveform, require_complete

# low load means few limit cycles fit in a run
FEW_CYCLES_BELOW = 50e-6
IDLE_WINDOW = 20e-6
IDLE_BLOCKS = ("bias", "comp", "vcoctl", "vco", "clkgen", "pump", "wells")
# a two-stage pump draws three times its output current from vdd, so the divider is referred by that ideal ratio
# and the pump's remainder is its own loss in the bursts
PUMP_RATIO = 3


def _load(folder, name, columns, settings):
    meta = read_meta(folder / f"{name}.meta", ["tstop", *settings])
    wave = read_waveform(folder / f"{name}.dat", columns)
    require_complete(wave, meta["tstop"], f"{name}.dat")
    return wave, meta


def ramp(folder):
    wave, meta = _load(folder, "ramp", {"vpp": "w_vpp", "en": "w_en"}, ["vdd", "final"])
    start = _first_rise(wave, "en", meta["vdd"] / 2)
    duration, final = ramp_time(wave["time"], wave["vpp"], start, meta["final"])
    return {"ramp_us": duration * 1e6, "vpp_final_v": final}


def _first_rise(wave, name, level):
    found = edges(wave["time"], wave[name], level)
    if not len(found):
        raise MeasurementError(f"{name} never rose through {level:.3g} V")
    return found[0]


def regulation_figures(folder):
    columns = {"vpp": "w_vpp", "run": "w_run", "iload": "w_iload", "vdd": "w_vdd", "idd": "w_idd"}
    wave, meta = _load(folder, "regulation", columns, ["vdd", "settle", "cload"])
    light = abs(wave["iload"][-len(wave["iload"]) // 4:]).mean() < FEW_CYCLES_BELOW
    return regulation(wave, meta["vdd"] / 2, meta["settle"], 2 if light else 8, meta["cload"])


def idle(folder):
    columns = {"run": "w_run", "vdd": "w_vdd", "idd": "w_idd", "divider": "w_idivider",
               **{block: f"w_idd_{block}" for block in IDLE_BLOCKS}}
    wave, meta = _load(folder, "idle", columns, ["vdd", "settle"])
    time = wave["time"]
    cycles = limit_cycles(time, wave["run"], meta["vdd"] / 2, meta["settle"], 1)
    start = cycles[0]
    later = [t for t in cycles[1:] if t - start >= IDLE_WINDOW]
    if not later:
        raise MeasurementError(f"whole limit cycles after {start * 1e6:.4g} us span "
                               f"{(cycles[-1] - start) * 1e6:.4g} us, less than {IDLE_WINDOW * 1e6:g} us")
    stop = later[0]
    figures = {"idd_ua": abs(mean_over(time, wave["idd"], start, stop)) * 1e6, "idle_window_us": (stop - start) * 1e6,
               "idle_cycles": int(list(cycles).index(stop))}

    # each block's own supply, drawn current positive
    for block in IDLE_BLOCKS:
        figures[f"idd_{block}_ua"] = mean_over(time, wave[block], start, stop) * 1e6
    figures["idivider_ua"] = mean_over(time, wave["divider"], start, stop) * 1e6
    figures["idd_divider_ua"] = PUMP_RATIO * figures["idivider_ua"]
    figures["idd_bursts_ua"] = figures["idd_pump_ua"] - figures["idd_divider_ua"]
    return figures


def stretch(folder):
    columns = {"vco": "w_vpp_vco", "fixed": "w_vpp_fixed", "en": "w_en", "vdd": "w_vdd",
               "idd_vco": "w_idd_vco", "idd_fixed": "w_idd_fixed"}
    wave, meta = _load(folder, "stretch", columns, ["vdd", "final"])
    time, start = wave["time"], _first_rise(wave, "en", meta["vdd"] / 2)
    figures = {}
    for name in ("vco", "fixed"):
        duration, _ = ramp_time(time, wave[name], start, meta["final"])
        figures[f"ramp_{name}_us"] = duration * 1e6
        figures[f"energy_{name}_nj"] = supply_energy(time, wave["vdd"], wave[f"idd_{name}"], start, start + duration) * 1e9
    figures["ramp_ratio"] = figures["ramp_vco_us"] / figures["ramp_fixed_us"]
    figures["energy_ratio"] = figures["energy_vco_nj"] / figures["energy_fixed_nj"]
    return figures


COMMANDS = {"ramp": ramp, "regulation": regulation_figures, "idle": idle, "stretch": stretch}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vppmeas", description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("bench", choices=sorted(COMMANDS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        print("vppmeas: no --dir and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = COMMANDS[args.bench](Path(args.dir))
    except MeasurementError as error:
        print(f"vppmeas {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
