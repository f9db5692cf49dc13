"""Writes the synthetic bench waveforms in this folder. The files it writes are generated: rerun it to change them.

    python3 tests/cases/make_cases.py
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD = 1.8
CLOAD = 1e-9


def write(name, bench, columns, meta, digits=7):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    lines = [" ".join(f"{key:<15}" for key in names)]
    lines += [" ".join(f"{value: .{digits}e}" for value in row) for row in rows]
    (folder / f"{bench}.dat").write_text("\n".join(lines) + "\n")
    (folder / f"{bench}.meta").write_text(" ".join(f"{key} {value:g}" for key, value in meta.items()) + "\n")


def step(time, at, rise=1e-9):
    return VDD * np.clip((time - at) / rise, 0, 1)


def ramp_case():
    # exponential ramp, tau 0.5 us from en at 100 ns: inside 2 % at 100 ns + 0.5 us * ln 50 = 2.056 us
    time = np.linspace(0, 8e-6, 2001)
    en = step(time, 99.5e-9)
    vpp = np.where(time > 100e-9, 3.3 * (1 - np.exp(-(time - 100e-9) / 0.5e-6)), 0.0)
    write("ramp_exponential", "ramp", {"time": time, "w_vpp": vpp, "w_en": en}, {"tstop": 8e-6, "vdd": VDD, "final": 1e-6})


def overshoot_case():
    # linear rise to 3.5 V at 1.1 us, linear fall to 3.3 V at 3.1 us: the last exit from 3.3 +- 66 mV is at
    # 3.1 - 2 us * 66 mV / 200 mV = 2.44 us, so the ramp is 2.34 us; the first entry (1.04 us) must not count
    time = np.linspace(0, 8e-6, 2001)
    en = step(time, 99.5e-9)
    vpp = np.interp(time, [0, 100e-9, 1.1e-6, 3.1e-6, 8e-6], [0, 0, 3.5, 3.3, 3.3])
    write("ramp_overshoot", "ramp", {"time": time, "w_vpp": vpp, "w_en": en}, {"tstop": 8e-6, "vdd": VDD, "final": 1e-6})


def limit_cycle(start_phase=0.0, period=400e-9, cycles=10, idd_sign=-1, dip_first=True, iload=500e-6, tstop=None):
    """A sawtooth VPP of 3.25 to 3.31 V; run is high while VPP falls below the trip, for a quarter period.

    The supply draws 3 mA while run is high and 500 uA otherwise, so the mean is 1.125 mA, and with 500 uA
    out at a mean of 3.28 V the efficiency is 3.28 * 0.5 / (1.8 * 1.125) = 80.99 %.
    """
    tstop = tstop or (cycles + 1) * period
    time = np.linspace(0, tstop, int(round(tstop / (period / 100))) + 1)
    phase = ((time / period) + start_phase) % 1.0
    running = phase < 0.25
    vpp = np.where(running, 3.25 + 0.06 * phase / 0.25, 3.31 - 0.06 * (phase - 0.25) / 0.75)
    if not dip_first:
        vpp = 6.56 - vpp
    run = np.where(running, VDD, 0.0)
    # smooth the run edges over two samples so that crossings are well defined
    run = np.convolve(np.pad(run, 1, mode="edge"), np.ones(3) / 3, mode="valid")
    idd = idd_sign * np.where(running, 3e-3, 500e-6)
    return time, vpp, run, np.full_like(time, iload), np.full_like(time, VDD), idd


def regulation_cases():
    for name, phase in (("regulation_phase0", 0.0), ("regulation_phase37", 0.37), ("regulation_phase81", 0.81)):
        time, vpp, run, iload, vdd, idd = limit_cycle(start_phase=phase)
        write(name, "regulation", {"time": time, "w_vpp": vpp, "w_run": run, "w_iload": iload, "w_vdd": vdd, "w_idd": idd},
              {"tstop": time[-1], "vdd": VDD, "settle": 100e-9, "cload": CLOAD})
    time, vpp, run, iload, vdd, idd = limit_cycle(idd_sign=+1)
    write("regulation_positive_supply", "regulation",
          {"time": time, "w_vpp": vpp, "w_run": run, "w_iload": iload, "w_vdd": vdd, "w_idd": idd},
          {"tstop": time[-1], "vdd": VDD, "settle": 100e-9, "cload": CLOAD})
    time, vpp, run, iload, vdd, idd = limit_cycle(dip_first=False)
    write("regulation_peak_first", "regulation",
          {"time": time, "w_vpp": vpp, "w_run": run, "w_iload": iload, "w_vdd": vdd, "w_idd": idd},
          {"tstop": time[-1], "vdd": VDD, "settle": 100e-9, "cload": CLOAD})
    # truncated: the deck asked for 6 us, the run stopped at 5.2 us
    time, vpp, run, iload, vdd, idd = limit_cycle()
    write("regulation_truncated", "regulation",
          {"time": time, "w_vpp": vpp, "w_run": run, "w_iload": iload, "w_vdd": vdd, "w_idd": idd},
          {"tstop": 6e-6, "vdd": VDD, "settle": 100e-9, "cload": CLOAD})
    # light load: 2 whole cycles are enough, 1 is not
    time, vpp, run, iload, vdd, idd = limit_cycle(period=8e-6, cycles=2, iload=10e-6, tstop=26e-6)
    write("regulation_light_two", "regulation",
          {"time": time, "w_vpp": vpp, "w_run": run, "w_iload": iload, "w_vdd": vdd, "w_idd": idd},
          {"tstop": time[-1], "vdd": VDD, "settle": 100e-9, "cload": CLOAD})
    time, vpp, run, iload, vdd, idd = limit_cycle(period=8e-6, cycles=1, iload=10e-6, tstop=18e-6)
    write("regulation_light_one", "regulation",
          {"time": time, "w_vpp": vpp, "w_run": run, "w_iload": iload, "w_vdd": vdd, "w_idd": idd},
          {"tstop": time[-1], "vdd": VDD, "settle": 100e-9, "cload": CLOAD})


def idle_case():
    # cycles of 7 us: 20 us of whole cycles takes 3 of them (21 us), at a mean of 1.125 mA; the blocks add up to
    # it, with the clock generator at 200 uA and the pump at 2.75 mA in a burst (0 and 450 uA between), so their
    # means are 50 uA and 1.025 mA, and the divider's 100 uA from VPP is 300 uA referred to vdd
    time, vpp, run, iload, vdd, idd = limit_cycle(period=7e-6, cycles=4, iload=0.0, tstop=30e-6)
    running = np.abs(idd) > 1e-3
    blocks = {"bias": 10e-6, "comp": 20e-6, "vcoctl": 15e-6, "vco": 5e-6, "wells": 0.0}
    columns = {"time": time, "w_run": run, "w_vdd": vdd, "w_idd": idd,
               **{f"w_idd_{name}": np.full_like(time, value) for name, value in blocks.items()},
               "w_idd_clkgen": np.where(running, 200e-6, 0.0), "w_idd_pump": np.where(running, 2.75e-3, 450e-6),
               "w_idivider": np.full_like(time, 100e-6)}
    write("idle_cycles", "idle", columns, {"tstop": time[-1], "vdd": VDD, "settle": 100e-9})


def garbled_cases():
    time, vpp, run, iload, vdd, idd = limit_cycle(cycles=3)
    columns = {"time": time, "w_vpp": vpp, "w_run": run, "w_iload": iload, "w_vdd": vdd, "w_idd": idd}
    meta = {"tstop": time[-1], "vdd": VDD, "settle": 100e-9, "cload": CLOAD}
    write("garbled_text", "regulation", columns, meta)
    path = HERE / "garbled_text" / "regulation.dat"
    lines = path.read_text().split("\n")
    lines[200] = lines[200][:20] + "nan?" + lines[200][24:]
    path.write_text("\n".join(lines))
    write("garbled_short_row", "regulation", columns, meta)
    path = HERE / "garbled_short_row" / "regulation.dat"
    lines = path.read_text().split("\n")
    lines[300] = " ".join(lines[300].split()[:4])
    path.write_text("\n".join(lines))
    write("missing_column", "regulation", {key: value for key, value in columns.items() if key != "w_idd"}, meta)


def stretch_case():
    # the VCO clock ramps with tau 0.4 us on 2 mA, the fixed clock with tau 0.8 us on 1.5 mA
    time = np.linspace(0, 8e-6, 2001)
    en = step(time, 99.5e-9)
    after = np.clip(time - 100e-9, 0, None)
    columns = {"time": time, "w_vpp_vco": 3.3 * (1 - np.exp(-after / 0.4e-6)), "w_vpp_fixed": 3.3 * (1 - np.exp(-after / 0.8e-6)),
               "w_en": en, "w_vdd": np.full_like(time, VDD), "w_idd_vco": np.where(time > 100e-9, -2e-3, 0.0),
               "w_idd_fixed": np.where(time > 100e-9, -1.5e-3, 0.0)}
    write("stretch_known", "stretch", columns, {"tstop": 8e-6, "vdd": VDD, "final": 1e-6})


def logic(time, events):
    """A logic level, high at first, that steps to each (time, state) in 0.2 ns; time holds both ends of each step."""
    level = np.full_like(time, VDD)
    for at, state in sorted(events):
        # the ends of the step, rounded to the grid, stay on its line
        low, high = at - 0.1e-9 - 1e-12, at + 0.1e-9 + 1e-12
        ramp = (1 - state) * VDD + (2 * state - 1) * VDD * (time - at + 0.1e-9) / 0.2e-9
        level = np.where(time > high, state * VDD, np.where(time >= low, ramp, level))
    return level


def grid(*parts):
    # rounded to 1 ps so that no two rows merge in the written text
    return np.unique(np.round(np.concatenate([np.ravel(part) for part in parts]), 12))


def model_pump_case():
    # 20 MHz on the deck's levels: 1.5 mA to 3 V, falling 0.5 mA/V beyond, with a ripple at twice the clock
    # that averages out over whole periods and a 2 mA tail over the first 0.1 us of each level that the
    # settled window must leave out. VPP sits 10 ohm below the held level. The supply is 3.2 times the output
    # plus 10 pC a cycle, the clock generator 5 pC a cycle. Parked, after a 0.1 us tail, 2 uA still reaches
    # VPP, and drivers and clock generator draw 30 and 15 uA.
    f, tfirst, tlevel = 20e6, 0.5e-6, 0.3e-6
    tpark = tfirst + 10 * tlevel + 0.15e-6
    end = tpark + 0.65e-6
    time = np.linspace(0, end, int(round(end / 1e-9)) + 1)
    starts = np.concatenate(([0.0], tfirst + tlevel * np.arange(11)))
    index = np.clip(np.searchsorted(starts, time) - 1, 0, None)
    held = np.array([0.4, 1.2, 2.0, 2.6, 2.9, 3.1, 3.25, 3.4, 3.6, 3.9, 4.3, 3.25])[index]
    tail = 2e-3 * np.clip(1 - (time - starts[index]) / 0.1e-6, 0, None)
    law = 1.5e-3 - 0.5e-3 * np.clip(held - 3.0, 0, None)
    running = law * (1 + 0.8 * np.cos(4 * np.pi * f * time)) + tail

    # run low for 0.3 us and 0.05 us; the pump follows run 2 ns late
    parks = [(tpark, tpark + 0.3e-6), (tpark + 0.45e-6, tpark + 0.5e-6)]
    parked = np.zeros_like(time, dtype=bool)
    fade = np.zeros_like(time)
    for low, high in parks:
        inside = (time >= low + 2e-9) & (time < high + 2e-9)
        parked |= inside
        fade = np.where(inside, np.clip(1 - (time - low - 2e-9) / 0.1e-6, 0, None), fade)
    ipump = np.where(parked, 2e-6 + fade * (running - 2e-6), running)
    isupply = np.where(parked, 30e-6 + fade * 3.2 * running, 3.2 * running + f * 10e-12)
    run = logic(time, [(at, state) for park in parks for at, state in zip(park, (0.0, 1.0))])
    phase = np.where(parked | ((time * f) % 1 < 0.5), VDD, 0.0)
    columns = {"time": time, "w_vpp": held - 10 * ipump, "w_ipump": ipump, "w_ipump_supply": isupply,
               "w_iclock_supply": np.where(parked, 15e-6, f * 5e-12), "w_run": run, "w_phase": phase}
    write("model_pump", "pump", columns, {"fclk": f, "tfirst": tfirst, "tlevel": tlevel, "levels": 11, "tpark": tpark})


def model_vco_case():
    # en at 50 ns, a triangle clock from 60 ns at f = 60 MHz - 10 MHz/V, on the deck's VPP. Each time run
    # falls, the ring runs on to the next peak or valley and holds there; each time run rises, it resumes 0.3
    # half periods later, so its first edge comes 0.8 half periods after run. The supply draws 20 uA plus
    # 2 pC a cycle while the ring turns and 12 uA while it holds.
    tsettle, tsweep = 1.2e-6, 3e-6
    tstop = tsettle + tsweep + 0.1e-6
    falls, rises = [tstop, tstop + 0.35e-6], [tstop + 0.2e-6, tstop + 0.55e-6]
    end = tstop + 0.7e-6
    time = grid(np.linspace(0, end, int(round(end / 1e-9)) + 1), [[t - 0.1e-9, t + 0.1e-9] for t in falls + rises])
    vpp = np.interp(time, [0, tsettle, tsettle + tsweep, tsettle + tsweep + 20e-9, end], [0, 0, 3.5, 3.3, 3.3])
    frequency = 60e6 - 10e6 * vpp

    # trapezoid rule up to the first stop, exact since VPP is piecewise linear on the grid
    turning = time >= 60e-9
    phase = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))))
    phase -= np.interp(60e-9, time, phase)

    # at target: turning from begin to the next half cycle after run falls, then held
    target_hz = 60e6 - 10e6 * 3.3
    begin, cycles = tstop, np.interp(tstop, time, phase)
    for fall, rise in zip(falls, rises):
        stop = begin + (np.ceil(2 * (cycles + target_hz * (fall - begin))) / 2 - cycles) / target_hz
        inside = time >= begin
        phase = np.where(inside, cycles + target_hz * (np.minimum(time, stop) - begin), phase)
        turning = np.where(inside, time < stop, turning)
        begin, cycles = rise + 0.3 / (2 * target_hz), cycles + target_hz * (stop - begin)
    phase = np.where(time >= begin, cycles + target_hz * (time - begin), phase)
    turning = np.where(time >= begin, True, turning)

    columns = {"time": time, "w_clk": np.where(time >= 60e-9, VDD * (1 - np.abs(2 * (phase % 1) - 1)), 0.0),
               "w_vpp": vpp, "w_isupply": np.where(turning, 20e-6 + 2e-12 * frequency, 12e-6),
               "w_run": logic(time, [(t, 0.0) for t in falls] + [(t, 1.0) for t in rises])}
    write("model_vco", "vco", columns, {"tsettle": tsettle, "tsweep": tsweep, "tstop": tstop})


def model_detector_case():
    # eight copies with trips 3.250 + 2 mV k and 10 mV of hysteresis on the deck's VPP. On the slow sweeps
    # run moves 8 ns after VPP crosses; a packet stops a copy 8 ns + 150 mV ns / (final - trip) after it
    # crosses the trip, provided that falls inside the packet, and run rises 8 ns after the packet ends.
    # Every run edge is 0.2 ns long and placed exactly, so the sampling costs no accuracy, and 13 digits keep
    # the slope exact between samples that close.
    tsettle, tfall, tpacket, tevery, tau, vpre = 0.5e-6, 1.2e-6, 2.0e-6, 0.25e-6, 8e-9, 3.225
    finals = (3.262, 3.272, 3.29, 3.32)
    end = tpacket + 4 * tevery
    at = np.array([0, tsettle, 1.1e-6, tfall, 1.8e-6, 1.9e-6, end])
    level = np.array([3.2, 3.2, 3.32, 3.32, 3.18, vpre, vpre])
    events = {}
    for k in range(1, 9):
        trip = 3.250 + 2e-3 * k
        events[k] = [(np.interp(trip, level[1:3], at[1:3]) + 8e-9, 0.0),
                     (np.interp(trip - 10e-3, level[4:2:-1], at[4:2:-1]) + 8e-9, 1.0)]
        for j, final in enumerate(finals):
            begin = tpacket + j * tevery
            if trip >= final:
                continue
            fell = begin - tau * np.log1p(-(trip - vpre) / (final - vpre)) + 8e-9 + 0.15e-9 / (final - trip)
            if fell < begin + tevery / 2:
                events[k] += [(fell, 0.0), (begin + tevery / 2 + 8e-9, 1.0)]
    edges_at = [t for k in events for t, _ in events[k]]
    time = grid(np.linspace(0, tpacket, 1001), np.linspace(tpacket, end, 1001), at,
                99.5e-9 + np.arange(3) * 0.5e-9, 101.5e-9 + np.arange(3) * 0.5e-9,
                [[t - 0.1e-9, t + 0.1e-9] for t in edges_at])
    vpp = np.interp(time, at, level)
    for j, final in enumerate(finals):
        begin = tpacket + j * tevery
        inside = (time >= begin) & (time < begin + tevery / 2)
        vpp += np.where(inside, (final - vpre) * (1 - np.exp(-(time - begin) / tau)), 0.0)
    columns = {"time": time, "w_en": step(time, 99.5e-9), "w_vpp": vpp, "w_ivpp": 8 * vpp / 1.65e6,
               "w_icomp": np.full_like(time, 8 * 10e-6), "w_valid": step(time, 101.5e-9)}
    columns |= {f"v(run{k})": logic(time, events[k]) for k in range(1, 9)}
    meta = {"tsettle": tsettle, "tfall": tfall, "tpacket": tpacket, "tevery": tevery, "tau": tau, "vpre": vpre}
    meta |= {f"vp{j + 1}": final for j, final in enumerate(finals)} | {"copies": 8}
    write("model_detector", "detector", columns, meta, digits=12)


if __name__ == "__main__":
    ramp_case()
    overshoot_case()
    regulation_cases()
    idle_case()
    garbled_cases()
    stretch_case()
    model_pump_case()
    model_vco_case()
    model_detector_case()
