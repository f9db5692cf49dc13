"""Block results of the model bench, read from what each deck wrote into the arrays that the fits take."""

from pathlib import Path

import numpy as np

from vppmeas.figures import edges, mean_over
from vppmeas.waveform import MeasurementError, read_meta, read_waveform

from . import ModelError

# pump points are averages over this many whole clock periods
PUMP_WINDOW_PERIODS = 2
# the pump's inner nodes start from 0 V, so the first part of a sweep is left out
PUMP_SKIP_S = 0.3e-6
DETECTOR_COPIES = 8


def _read(folder, name, columns, settings=()):
    folder = Path(folder)
    try:
        wave = read_waveform(folder / f"{name}.dat", columns)
        meta = read_meta(folder / f"{name}.meta", settings) if settings else {}
    except MeasurementError as error:
        raise ModelError(f"{name} block result: {error}") from None
    return wave, meta


def _crossings(wave, name, level, rising, after, count=None):
    found = edges(wave["time"], wave[name], level, rising=rising, after=after)
    if count is not None and len(found) < count:
        direction = "rises" if rising else "falls"
        raise ModelError(f"{name} {direction} through {level:.3g} V {len(found)} times after "
                         f"{after * 1e6:.4g} us, {count} needed")
    return found


def pump_points(folder):
    """Pump output, pump supply and clock generator supply current against VPP at one clock frequency."""
    columns = {"vpp": "w_vpp", "ipump": "w_ipump", "isupply": "w_ipump_supply", "iclock": "w_iclock_supply"}
    wave, meta = _read(folder, "pump", columns, ["fclk"])
    f_hz = meta["fclk"]
    time = wave["time"]
    window = PUMP_WINDOW_PERIODS / f_hz
    starts = np.arange(PUMP_SKIP_S, time[-1] - window, window)
    if len(starts) < 10:
        raise ModelError(f"pump block result at {f_hz / 1e6:.4g} MHz: the run ends at {time[-1] * 1e6:.4g} us, "
                         f"too short for ten windows of {PUMP_WINDOW_PERIODS} clock periods")
    points = {name: np.array([mean_over(time, wave[name], start, start + window) for start in starts])
              for name in ("vpp", "ipump", "isupply", "iclock")}
    if points["ipump"].max() <= 0:
        raise ModelError(f"pump block result at {f_hz / 1e6:.4g} MHz: no current reached VPP")
    return {"f_hz": np.full(len(starts), float(f_hz)), "vpp_v": points["vpp"], "ipump_a": points["ipump"],
            "isupply_a": points["isupply"], "iclock_a": points["iclock"]}


def vco_points(folder, vdd_v, en_s):
    """Frequency and supply current of bias, vcoctl and VCO for each clock period of the VPP sweep."""
    wave, meta = _read(folder, "vco", {"clk": "w_clk", "vpp": "w_vpp", "isupply": "w_isupply"}, ["tsettle"])
    time = wave["time"]
    rising = _crossings(wave, "clk", vdd_v / 2, True, en_s, count=3)
    first_clock_s = rising[0] - en_s
    swept = rising[rising >= meta["tsettle"]]
    if len(swept) < 20:
        raise ModelError(f"vco block result: {len(swept)} clock edges during the VPP sweep, 20 needed")
    pairs = list(zip(swept[:-1], swept[1:]))
    return {"vpp_v": np.array([mean_over(time, wave["vpp"], a, b) for a, b in pairs]),
            "f_hz": np.array([1 / (b - a) for a, b in pairs]),
            "isupply_a": np.array([mean_over(time, wave["isupply"], a, b) for a, b in pairs]),
            "first_clock_s": first_clock_s}


def detector_points(folder, vdd_v):
    """Trip and release of each mismatched copy on the slow VPP sweep, its delay after the step, and the valid time."""
    columns = {"en": "w_en", "vpp": "w_vpp", "ivpp": "w_ivpp", "icomp": "w_icomp", "valid": "w_valid"}
    columns |= {f"run{k}": f"v(run{k})" for k in range(1, DETECTOR_COPIES + 1)}
    wave, meta = _read(folder, "detector", columns, ["tsettle", "tfall", "tstep", "copies"])
    if int(meta["copies"]) != DETECTOR_COPIES:
        raise ModelError(f"detector block result: {int(meta['copies'])} copies, {DETECTOR_COPIES} expected")
    time, level = wave["time"], vdd_v / 2
    en_s = _crossings(wave, "en", level, True, 0.0, count=1)[0]
    valid_s = _crossings(wave, "valid", level, True, en_s, count=1)[0]

    # trip on the slow rise and release on the slow fall, each less the slope times the copy's delay, which
    # comes from the step's crossing of the copy's own trip point
    slope = np.gradient(wave["vpp"], time)
    rise, fall, delay = [], [], []
    for k in range(1, DETECTOR_COPIES + 1):
        name = f"run{k}"
        stop = _crossings(wave, name, level, False, meta["tsettle"], count=1)[0]
        start = _crossings(wave, name, level, True, meta["tfall"], count=1)[0]
        late = _crossings(wave, name, level, False, meta["tstep"], count=1)[0]
        if not stop < meta["tfall"] < start < meta["tstep"]:
            raise ModelError(f"detector block result: copy {k} stopped at {stop * 1e6:.4g} us and restarted at "
                             f"{start * 1e6:.4g} us, not inside the sweep")
        crossing = edges(time, wave["vpp"], np.interp(stop, time, wave["vpp"]), rising=True, after=meta["tstep"])
        if not len(crossing) or crossing[0] > late:
            raise ModelError(f"detector block result: copy {k} stopped before the step reached its trip point")
        delay.append(late - crossing[0])
        rise.append(np.interp(stop, time, wave["vpp"]) - np.interp(stop, time, slope) * delay[-1])
        fall.append(np.interp(start, time, wave["vpp"]) - np.interp(start, time, slope) * delay[-1])

    # supply of one comparator and the divider's draw from VPP, while settled below the trip point
    settled = (0.6 * meta["tsettle"], meta["tsettle"])
    comparator_a = mean_over(time, wave["icomp"], *settled) / DETECTOR_COPIES
    divider_a_per_v = mean_over(time, wave["ivpp"] / wave["vpp"], *settled) / DETECTOR_COPIES
    if comparator_a <= 0 or divider_a_per_v <= 0:
        raise ModelError(f"detector block result: comparator {comparator_a * 1e6:.4g} uA and divider "
                         f"{divider_a_per_v * 1e6:.4g} uA/V, both must be positive")
    return {"trips_rise_v": np.array(rise), "trips_fall_v": np.array(fall), "delays_s": np.array(delay),
            "valid_s": valid_s - en_s, "comparator_a": comparator_a, "divider_a_per_v": divider_a_per_v}
