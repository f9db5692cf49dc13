"""Block results of the model bench, read from what each deck wrote into the arrays that the fits take."""

from pathlib import Path

import numpy as np

from vppmeas.figures import edges, mean_over
from vppmeas.waveform import MeasurementError, read_meta, read_waveform

from . import ModelError

# each pump point averages whole clock periods over the settled part of its level
PUMP_SETTLE_S = 0.15e-6
PARK_S = 0.3e-6
MIN_COPIES = 3
PACKETS = 4


def _read(folder, name, columns, settings=()):
    folder = Path(folder)
    try:
        meta = read_meta(folder / f"{name}.meta", settings) if settings else {}
        wave = read_waveform(folder / f"{name}.dat", columns) if columns else {}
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
    """Pump output, pump supply and clock generator supply current at each held VPP level, at one clock frequency."""
    columns = {"vpp": "w_vpp", "ipump": "w_ipump", "isupply": "w_ipump_supply", "iclock": "w_iclock_supply"}
    wave, meta = _read(folder, "pump", columns, ["fclk", "tfirst", "tlevel", "levels", "tpark"])
    f_hz, time = meta["fclk"], wave["time"]
    ends = meta["tfirst"] + meta["tlevel"] * np.arange(int(meta["levels"]))
    if time[-1] < ends[-1] * (1 - 1e-6):
        raise ModelError(f"pump block result at {f_hz / 1e6:.4g} MHz: the run ends at {time[-1] * 1e6:.4g} us, "
                         f"before its last level at {ends[-1] * 1e6:.4g} us")
    periods = np.floor((meta["tlevel"] - PUMP_SETTLE_S) * f_hz)
    if periods < 2:
        raise ModelError(f"pump block result at {f_hz / 1e6:.4g} MHz: a level holds {periods:.0f} settled clock "
                         f"periods, 2 are needed")
    starts = ends - periods / f_hz
    points = {name: np.array([mean_over(time, wave[name], start, end) for start, end in zip(starts, ends)])
              for name in ("vpp", "ipump", "isupply", "iclock")}
    if points["ipump"].max() <= 0:
        raise ModelError(f"pump block result at {f_hz / 1e6:.4g} MHz: no current reached VPP")

    # parked by run for 0.3 us at the trip, the supply of drivers and clock generator over the last third; the
    # first part holds the tail of the last packet, which the law already counts
    parked = (meta["tpark"] + PARK_S * 2 / 3, meta["tpark"] + PARK_S)
    if time[-1] < parked[1]:
        raise ModelError(f"pump block result at {f_hz / 1e6:.4g} MHz: the run ends before the pump is parked")
    return {"f_hz": np.full(len(ends), float(f_hz)), "vpp_v": points["vpp"], "ipump_a": points["ipump"],
            "isupply_a": points["isupply"], "iclock_a": points["iclock"],
            "parked_supply_a": mean_over(time, wave["isupply"] + wave["iclock"], *parked)}


def vco_points(folder, vdd_v, en_s):
    """Frequency and supply current of bias, vcoctl and VCO for each clock period of the VPP sweep, and the delay
    from run rising to the first clock edge, in half periods at target."""
    columns = {"clk": "w_clk", "vpp": "w_vpp", "isupply": "w_isupply", "run": "w_run"}
    wave, meta = _read(folder, "vco", columns, ["tsettle", "tsweep", "tstop"])
    time, level = wave["time"], vdd_v / 2
    rising = _crossings(wave, "clk", level, True, en_s, count=3)
    first_clock_s = rising[0] - en_s
    swept = rising[(rising >= meta["tsettle"]) & (rising <= meta["tsettle"] + meta["tsweep"])]
    if len(swept) < 20:
        raise ModelError(f"vco block result: {len(swept)} clock edges during the VPP sweep, 20 needed")
    pairs = list(zip(swept[:-1], swept[1:]))

    # each clock edge is a packet, so the half period is the mean of both halves before run first falls
    stopped = _crossings(wave, "run", level, False, meta["tstop"] - 1e-9, count=1)[0]
    restarts = _crossings(wave, "run", level, True, stopped, count=2)
    clock = np.sort(np.concatenate([edges(time, wave["clk"], level, rising=way, after=meta["tsettle"])
                                    for way in (True, False)]))
    held = clock[clock < stopped][-4:]
    if len(held) < 4:
        raise ModelError("vco block result: fewer than 4 clock edges at target before run falls")
    half = float(np.mean(np.diff(held)))
    first = [clock[clock > start] for start in restarts]
    if any(not len(edge) for edge in first):
        raise ModelError("vco block result: no clock edge after run rises again")
    restart_halves = float(np.mean([edge[0] - start for edge, start in zip(first, restarts)])) / half
    stopped_a = float(np.mean([mean_over(time, wave["isupply"], (fall + rise) / 2, rise)
                               for fall, rise in zip(_crossings(wave, "run", level, False, stopped, count=2), restarts)]))
    return {"vpp_v": np.array([mean_over(time, wave["vpp"], a, b) for a, b in pairs]),
            "f_hz": np.array([1 / (b - a) for a, b in pairs]),
            "isupply_a": np.array([mean_over(time, wave["isupply"], a, b) for a, b in pairs]),
            "first_clock_s": first_clock_s, "restart_halves": restart_halves, "stopped_a": stopped_a}


def detector_points(folder, vdd_v):
    """VPP and slope where each mismatched copy stopped on the slow rise and restarted on the slow fall, the time
    it stopped after each packet, and the valid time."""
    names = ["tsettle", "tfall", "tpacket", "tevery", "tau", "vpre", "copies"]
    names += [f"vp{k}" for k in range(1, PACKETS + 1)]
    _, meta = _read(folder, "detector", {}, names)
    copies = int(meta["copies"])
    if copies < MIN_COPIES:
        raise ModelError(f"detector block result: {copies} copies, at least {MIN_COPIES} are needed")
    columns = {"en": "w_en", "vpp": "w_vpp", "ivpp": "w_ivpp", "icomp": "w_icomp", "valid": "w_valid"}
    columns |= {f"run{k}": f"v(run{k})" for k in range(1, copies + 1)}
    wave, _ = _read(folder, "detector", columns)
    time, level = wave["time"], vdd_v / 2
    en_s = _crossings(wave, "en", level, True, 0.0, count=1)[0]
    valid_s = _crossings(wave, "valid", level, True, en_s, count=1)[0]

    slope = np.gradient(wave["vpp"], time)
    stops, starts, packets = [], [], []
    for k in range(1, copies + 1):
        name = f"run{k}"
        stop = _crossings(wave, name, level, False, meta["tsettle"], count=1)[0]
        start = _crossings(wave, name, level, True, meta["tfall"], count=1)[0]
        if not stop < meta["tfall"] < start < meta["tpacket"]:
            raise ModelError(f"detector block result: copy {k} stopped at {stop * 1e6:.4g} us and restarted at "
                             f"{start * 1e6:.4g} us, not inside the sweep")
        stops.append((np.interp(stop, time, wave["vpp"]), np.interp(stop, time, slope)))
        starts.append((np.interp(start, time, wave["vpp"]), np.interp(start, time, slope)))

        # a packet that never reaches this copy's trip leaves run high until the next one
        for j in range(PACKETS):
            begin = meta["tpacket"] + j * meta["tevery"]
            fell = edges(time, wave[name], level, rising=False, after=begin)
            if len(fell) and fell[0] < begin + meta["tevery"] / 2:
                packets.append((k - 1, begin, meta["vpre"], meta[f"vp{j + 1}"], meta["tau"], fell[0]))

    # supply of one comparator and the divider's draw from VPP, while settled below the trip point
    settled = (0.6 * meta["tsettle"], meta["tsettle"])
    comparator_a = mean_over(time, wave["icomp"], *settled) / copies
    divider_a_per_v = mean_over(time, wave["ivpp"] / wave["vpp"], *settled) / copies
    if comparator_a <= 0 or divider_a_per_v <= 0:
        raise ModelError(f"detector block result: comparator {comparator_a * 1e6:.4g} uA and divider "
                         f"{divider_a_per_v * 1e6:.4g} uA/V, both must be positive")
    return {"stops": np.array(stops).T, "starts": np.array(starts).T, "packets": np.array(packets),
            "valid_s": valid_s - en_s, "comparator_a": comparator_a, "divider_a_per_v": divider_a_per_v}
