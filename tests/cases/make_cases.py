"""Writes the synthetic bench waveforms in this folder. The files it writes are generated: rerun it to change them.

    python3 tests/cases/make_cases.py
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD = 1.8
CLOAD = 1e-9


def write(name, bench, columns, meta):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    lines = [" ".join(f"{key:<15}" for key in names)] + [" ".join(f"{value: .7e}" for value in row) for row in rows]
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


def model_pump_case():
    # 20 MHz, VPP swept 0 to 4.6 V in 3 us; 1.5 mA to 3 V falling 0.5 mA/V beyond, with a ripple at twice
    # the clock that averages out over whole periods; supply 3.2 times the output plus 10 pC per cycle
    f = 20e6
    time = np.linspace(0, 3e-6, 3001)
    vpp = 4.6 * time / 3e-6
    mean = 1.5e-3 - 0.5e-3 * np.clip(vpp - 3.0, 0, None)
    ipump = mean * (1 + 0.8 * np.cos(4 * np.pi * f * time))
    columns = {"time": time, "w_vpp": vpp, "w_ipump": ipump, "w_ipump_supply": 3.2 * ipump + f * 10e-12,
               "w_iclock_supply": np.full_like(time, f * 5e-12)}
    write("model_pump", "pump", columns, {"fclk": f})


def model_vco_case():
    # en at 50 ns, clock from 60 ns; VPP at 0 V to 1.2 us, then to 3.5 V by 4.2 us; f = 60 MHz - 10 MHz/V.
    # A sine clock, so edges interpolate exactly enough at 20 samples a period
    time = np.linspace(0, 4.2e-6, 5251)
    vpp = np.clip((time - 1.2e-6) / 3e-6, 0, 1) * 3.5
    frequency = 60e6 - 10e6 * vpp
    phase = np.concatenate(([0.0], np.cumsum(frequency[1:] * np.diff(time))))
    clk = np.where(time > 60e-9, VDD / 2 * (1 - np.cos(2 * np.pi * (phase - np.interp(60e-9, time, phase)))), 0.0)
    columns = {"time": time, "w_clk": clk, "w_vpp": vpp, "w_isupply": 20e-6 + 2e-12 * frequency}
    write("model_vco", "vco", columns, {"tsettle": 1.2e-6})


def model_detector_case():
    # eight copies with trips 3.250 + 2 mV k, 10 mV of hysteresis and a 9 ns delay, on the deck's VPP; each
    # run edge is 0.2 ns long and placed exactly, so the sampling costs no accuracy
    corners = [(0, 3.2), (0.5e-6, 3.2), (1.1e-6, 3.32), (1.2e-6, 3.32), (1.8e-6, 3.18), (1.9e-6, 3.18),
               (1.902e-6, 3.30), (2.1e-6, 3.30)]
    at, level = (np.array(column) for column in zip(*corners))
    delay, events = 9e-9, {}
    for k in range(1, 9):
        trip = 3.250 + 2e-3 * k
        stop = np.interp(trip, level[1:3], at[1:3]) + delay
        start = np.interp(trip - 10e-3, level[4:2:-1], at[4:2:-1]) + delay
        late = np.interp(trip, level[5:7], at[5:7]) + delay
        events[k] = [(stop, 0.0), (start, 1.0), (late, 0.0)]
    edges_at = [t for k in events for t, _ in events[k]]
    time = np.unique(np.round(np.concatenate([np.linspace(0, 2.1e-6, 1051), at, 99.5e-9 + np.arange(3) * 0.5e-9,
                                     101.5e-9 + np.arange(3) * 0.5e-9, *[[t - 0.1e-9, t + 0.1e-9] for t in edges_at]]), 14))
    vpp = np.interp(time, at, level)
    columns = {"time": time, "w_en": step(time, 99.5e-9), "w_vpp": vpp, "w_ivpp": 8 * vpp / 1.65e6,
               "w_icomp": np.full_like(time, 8 * 10e-6), "w_valid": step(time, 101.5e-9)}
    for k in range(1, 9):
        run = np.full_like(time, VDD)
        for t, state in events[k]:
            run = np.where(time >= t + 0.1e-9, state * VDD, np.where(time > t - 0.1e-9,
                           run + (state * VDD - run) * (time - t + 0.1e-9) / 0.2e-9, run))
        columns[f"v(run{k})"] = run
    write("model_detector", "detector", columns, {"tsettle": 0.5e-6, "tfall": 1.2e-6, "tstep": 1.901e-6, "copies": 8})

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
