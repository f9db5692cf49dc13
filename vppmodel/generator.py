"""The whole generator stepped edge by edge, its figures taken as on the transistor benches."""

import math
from collections import deque
from dataclasses import dataclass, replace

import numpy as np

from vppmeas import MeasurementError
from vppmeas.figures import edges, efficiency, mean_over, ramp_time, regulation

from .checks import ModelError, number
from .detector import Detector
from .overhead import Overhead
from .pump import Pump
from .vco import Vco

# the benches' sink loses its current below 0.1 V
SINK_FADE_V = 0.025
STOPPED_STEP_S = 1e-9

# The first edge of a burst comes this long after run rises, not at the same instant, so that a window
# opened or closed on a rising edge of run reads VPP and idd from before that edge.
RESTART_S = 1e-12

# a packet in flight is stepped in this many steps a settling time constant, until this many have passed
PACKET_STEPS = 16
SETTLED_TAUS = 8

# regulation runs
EN_S = 100e-9
PRESET_BELOW_TRIP_V = 0.02
LIMIT_S = 100e-6
STALL_S = 10e-6
SETTLED_PERIODS = 8


@dataclass
class Generator:
    pump: Pump
    vco: Vco
    detector: Detector
    overhead: Overhead
    vdd_v: float
    c_load_f: float = 1e-9

    def run(self, i_load_a, t_stop_s, vpp0_v=0.0, en_s=100e-9):
        """Waveforms from t = 0 with en rising at en_s: time, vpp, run, iload, vdd and idd."""
        return self._step(i_load_a, t_stop_s, vpp0_v, en_s)[0]

    def ramp(self, i_load_a=200e-6, t_stop_s=8.1e-6, en_s=100e-9, final_window_s=1e-6):
        """(ramp_s, final_v) from VPP at 0 V, timed from en rising."""
        wave = self.run(i_load_a, t_stop_s, 0.0, en_s)
        try:
            duration, final = ramp_time(wave["time"], wave["vpp"], en_s, final_window_s)
        except MeasurementError as error:
            raise ModelError(f"model ramp at {i_load_a * 1e6:.4g} uA: {error}") from None
        return float(duration), float(final)

    def regulation(self, i_load_a, cycles=8, settle_s=2e-6):
        """Figures over whole limit cycles, or over the last clock periods where VPP never reaches the trip."""
        preset = self.detector.trip_v - PRESET_BELOW_TRIP_V
        wave, clock_edges, stalled = self._step(i_load_a, settle_s + LIMIT_S, preset, EN_S, settle_s, cycles + 1)
        try:
            if stalled:
                figures = self._settled(wave, clock_edges)
            else:
                found = len(edges(wave["time"], wave["run"], 0.5, after=settle_s))
                if found < cycles + 1:
                    raise ModelError(f"model regulation at {i_load_a * 1e6:.4g} uA: {max(found - 1, 0)} whole limit "
                                     f"cycles in {LIMIT_S * 1e6:g} us, {cycles} needed")
                figures = regulation(wave, 0.5, settle_s, cycles, self.c_load_f)
        except MeasurementError as error:
            raise ModelError(f"model regulation at {i_load_a * 1e6:.4g} uA: {error}") from None
        return {name: value if name == "cycles" else float(value) for name, value in figures.items()}

    def spread(self, i_load_a, cycles=8, settle_s=2e-6):
        """The VPP window over mismatch, taken as the sample rows take it: each of the detector's copies runs its
        own limit cycle, and the window is the mean of their lowest VPP less three standard deviations and the
        mean of their highest plus three. A detector without copies spreads its limit cycle by its own sigma."""
        if not self.detector.copies:
            figures = self.regulation(i_load_a, cycles, settle_s)
            margin = 3 * self.detector.sigma_v
            return {"vpp_low_v": figures["vpp_min_v"] - margin, "vpp_high_v": figures["vpp_max_v"] + margin}
        if len(self.detector.copies) < 2:
            raise ModelError("model spread: one detector copy has no sigma")
        runs = [replace(self, detector=self.detector.copy(trip, release)).regulation(i_load_a, cycles, settle_s)
                for trip, release in self.detector.copies]
        lowest = np.array([figures["vpp_min_v"] for figures in runs])
        highest = np.array([figures["vpp_max_v"] for figures in runs])
        return {"vpp_low_v": float(lowest.mean() - 3 * lowest.std(ddof=1)),
                "vpp_high_v": float(highest.mean() + 3 * highest.std(ddof=1))}

    def _settled(self, wave, clock_edges):
        if len(clock_edges) < 2 * SETTLED_PERIODS + 2:
            raise ModelError(f"model regulation: {len(clock_edges)} clock edges, too few to settle")

        # a window between the midpoints of half periods holds whole clock periods and no step at either end
        middles = (clock_edges[1:] + clock_edges[:-1]) / 2
        start, stop = middles[-1 - 2 * SETTLED_PERIODS], middles[-1]
        time, vpp = wave["time"], wave["vpp"]
        inside = vpp[(time > start) & (time < stop)]
        return {
            "cycles": 0,
            "window_us": (stop - start) * 1e6,
            "vpp_min_v": float(inside.min()),
            "vpp_max_v": float(inside.max()),
            "vpp_mean_v": mean_over(time, vpp, start, stop),
            "ripple_mv": float(inside.max() - inside.min()) * 1e3,
            "iload_ua": mean_over(time, wave["iload"], start, stop) * 1e6,
            "idd_ua": mean_over(time, wave["idd"], start, stop) * 1e6,
            "efficiency_pct": 100 * efficiency(time, vpp, wave["iload"], wave["vdd"], wave["idd"], start, stop,
                                               self.c_load_f),
        }

    def _step(self, i_load_a, t_stop_s, vpp0_v, en_s, watch_s=math.inf, rises=0):
        """Waveforms, clock edge times, and whether the clock ran STALL_S past watch_s without a stop.

        After watch_s the run ends early, once run has risen the given number of times or has stalled.
        """
        pump, vco, detector, overhead = self.pump, self.vco, self.detector, self.overhead
        i_load = number("generator", "i_load_a", i_load_a)
        t_stop = number("generator", "t_stop_s", t_stop_s)
        en_s = number("generator", "en_s", en_s)
        c_load = number("generator", "c_load_f", self.c_load_f, low=1e-18)
        clock_s = en_s + detector.start_s
        packet_step = pump.tau_s / PACKET_STEPS

        def sink(vpp):
            return i_load * -math.expm1(-max(vpp, 0.0) / SINK_FADE_V)

        t, v = 0.0, float(vpp0_v)
        enabled, pumping, run, high_since, risen = False, 0, 0, math.inf, 0
        pending = deque()
        next_edge = math.inf
        # the charge of the last packet not yet in VPP, and the upward crossing of the trip that awaits its stop
        flight, last_edge, held, gate_s = 0.0, -math.inf, False, math.inf
        crossed, overdrive, stop_s = None, 0.0, math.inf
        static_a, spread_a, spread_end = 0.0, 0.0, 0.0
        samples = [(t, v, run, sink(v), 0.0)]
        clock_edges = []
        stalled = False

        def supply(spreading):
            parked = pump.parked_supply_a if enabled and not run else 0.0
            return static_a + parked + (spread_a if spreading else 0.0)

        def record():
            sample = (t, v, run, sink(v), supply(t < spread_end))
            if sample != samples[-1]:
                samples.append(sample)

        def reach(v, flight):
            """The stop comes sooner as the level that the packet in flight will reach rises past the trip."""
            nonlocal overdrive, stop_s
            level = v + flight / c_load - detector.trip_v
            if crossed is not None and level > overdrive:
                overdrive, stop_s = level, max(t, crossed + detector.stop_delay(level))

        def launch(v, flight, last_edge, spread_a, spread_end):
            """A packet of the law at this VPP and clock; the rest of the last one is lost as the switches turn,
            and its supply charge is spread over the half period."""
            nonlocal crossed
            f = vco.frequency(v)
            half = 0.5 / f
            charge = (pump.supply_current(f, v) + overhead.supply_current(f, True) - overhead.static_a) * half
            if spread_end > t:
                charge += spread_a * (spread_end - t)
            if pump.tau_s > 0:
                flight, last_edge = pump.transfer(v), t
            else:
                step = pump.packet(f, v) / c_load
                if pumping and crossed is None and v < detector.trip_v <= v + step:
                    crossed = t
                v += step
            reach(v, flight)
            return v, flight, last_edge, charge / half, t + half

        while t < t_stop:
            target = min(t_stop, next_edge, pending[0][0] if pending else math.inf, stop_s)
            if not enabled:
                target = min(target, en_s)
            if spread_end > t:
                target = min(target, spread_end)
            if flight > 0 and t - last_edge < SETTLED_TAUS * pump.tau_s:
                target = min(target, t + packet_step)
            elif next_edge == math.inf:
                target = min(target, t + STOPPED_STEP_S)

            # packet in flight, load and divider
            step = target - t
            landed = flight * -math.expm1(-step / pump.tau_s) if flight > 0 else 0.0
            flight -= landed
            v_next = v + (landed - (sink(v) + overhead.vpp_load(v)) * step) / c_load

            # the release crossing on the way down decides at once; an upward crossing of the trip while pumping
            # stops the clock after the delay that the overdrive the packet will reach sets, unless VPP falls back.
            # A level already passed when the comparator turned counts from the start of the step, as happens
            # when a heavy load pulls VPP through the release within the stop delay.
            released = enabled and not pumping and v_next < detector.release_v
            if released:
                released_s = t + max(v - detector.release_v, 0.0) / (v - v_next) * step if v > v_next else t
            if enabled and pumping and crossed is None and v_next >= detector.trip_v:
                crossed = t + max(detector.trip_v - v, 0.0) / (v_next - v) * step if v_next > v else t
            t, v = target, v_next
            if crossed is not None and v < detector.trip_v and t < stop_s - detector.delay_s:
                crossed, overdrive, stop_s = None, 0.0, math.inf
            reach(v, flight)
            samples.append((t, v, run, sink(v), supply(t <= spread_end)))

            if released:
                pumping = 1
                pending.append((released_s + detector.delay_s, 1))
            if crossed is not None and t >= stop_s:
                pumping = 0
                pending.append((stop_s, 0))
                crossed, overdrive, stop_s = None, 0.0, math.inf
            if not enabled and t >= en_s:
                enabled, static_a = True, overhead.supply_current(0.0, False)
                pumping = run = int(v < detector.trip_v)
                if run:
                    next_edge, high_since = clock_s, t

            # run changes first, so an edge at the instant run falls is held by the clock generator
            while True:
                while pending and pending[0][0] <= t:
                    run = pending.popleft()[1]
                    if run:
                        restart = max(RESTART_S, vco.restart_halves / (2 * vco.frequency(v)))
                        next_edge, high_since = max(t + restart, clock_s), t
                        if held:
                            held = False
                            v, flight, last_edge, spread_a, spread_end = launch(v, flight, last_edge, spread_a,
                                                                                spread_end)
                        if t >= watch_s:
                            risen += 1
                            if risen >= rises:
                                t_stop = min(t_stop, t + STOPPED_STEP_S)
                    else:
                        high_since = math.inf
                        gate_s = t + vco.gate_halves / (2 * vco.frequency(v))
                        if next_edge > gate_s:
                            next_edge = math.inf
                    record()
                if next_edge > t:
                    break

                # an edge that comes after run falls changes no phase, but the clock generator passes it as soon
                # as run rises again
                half = 0.5 / vco.frequency(v)
                clock_edges.append(t)
                if run:
                    v, flight, last_edge, spread_a, spread_end = launch(v, flight, last_edge, spread_a, spread_end)
                    next_edge = t + half
                else:
                    held = not held
                    next_edge = t + half if t + half <= gate_s else math.inf
                record()
                if crossed is not None and t >= stop_s:
                    break

            record()
            if run and t - max(high_since, watch_s) >= STALL_S:
                stalled = True
                break

        time, vpp, run_wave, iload, idd = np.array(samples).T
        wave = {"time": time, "vpp": vpp, "run": run_wave, "iload": iload, "vdd": np.full_like(time, self.vdd_v),
                "idd": idd}
        return wave, np.array(clock_edges), stalled
