"""Ramp, limit-cycle, ripple and efficiency figures from sampled waveforms."""

import numpy as np

from .waveform import MeasurementError


def _window(time, values, start, stop):
    """Samples inside [start, stop] with values interpolated at both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start * 1e6:.4g} to {stop * 1e6:.4g} us lies outside the run "
                               f"({time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us)")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))


def integral(time, values, start, stop):
    times, part = _window(time, values, start, stop)
    return float(np.sum((part[1:] + part[:-1]) * np.diff(times)) / 2)


def mean_over(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def edges(time, values, level, rising=True, after=None):
    """Interpolated times at which values cross level in one direction."""
    above = values > level
    turns = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    found = [time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]) for k in turns]
    return np.array([t for t in found if after is None or t >= after])


def settled_value(time, values, window):
    """The mean over the last window of the run."""
    return mean_over(time, values, time[-1] - window, time[-1])


def ramp_time(time, vpp, start, final_window, band=0.02):
    """Time from start to the last exit from the band around the final value. Returns (ramp, final)."""
    final = settled_value(time, vpp, final_window)
    if final <= 0:
        raise MeasurementError(f"final value {final:.4g} V: the output never rose")
    limit = band * final
    outside = np.flatnonzero((np.abs(vpp - final) > limit) & (time >= start))
    if not len(outside):
        raise MeasurementError("the output was inside the final band from the start, so there is no ramp to time")
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] > time[-1] - final_window:
        raise MeasurementError("the output left the final band inside the final window, so it never settled")
    # interpolate where the band edge is crossed on the way in
    edge = final + np.sign(vpp[last] - final) * limit
    t0, t1, v0, v1 = time[last], time[last + 1], vpp[last], vpp[last + 1]
    cross = t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return cross - start, final


def limit_cycles(time, run, level, after, needed):
    """Rising edges of run after a time, enough of them to hold the needed whole limit cycles."""
    found = edges(time, run, level, rising=True, after=after)
    if len(found) < needed + 1:
        raise MeasurementError(f"{max(len(found) - 1, 0)} whole limit cycles after {after * 1e6:.4g} us, "
                               f"{needed} needed")
    return found


def supply_energy(time, volts, amps, start, stop):
    """Energy drawn from a supply, the same whichever way its current is signed."""
    return abs(integral(time, volts * amps, start, stop))


def efficiency(time, vpp, iload, vdd, idd, start, stop, cload):
    """Energy delivered (load plus the change on cload) over the energy drawn from vdd."""
    delivered = abs(integral(time, vpp * iload, start, stop))
    v0, v1 = np.interp([start, stop], time, vpp)
    delivered += cload * (v1 * v1 - v0 * v0) / 2
    drawn = supply_energy(time, vdd, idd, start, stop)
    if drawn <= 0:
        raise MeasurementError("no energy was drawn from the supply")
    return delivered / drawn


def regulation(wave, level, after, needed, cload):
    """Figures over whole limit cycles between rising edges of run."""
    time = wave["time"]
    cycles = limit_cycles(time, wave["run"], level, after, needed)
    start, stop = cycles[0], cycles[-1]
    _, vpp = _window(time, wave["vpp"], start, stop)
    figures = {
        "cycles": len(cycles) - 1,
        "window_us": (stop - start) * 1e6,
        "vpp_min_v": float(vpp.min()),
        "vpp_max_v": float(vpp.max()),
        "vpp_mean_v": mean_over(time, wave["vpp"], start, stop),
        "ripple_mv": float(vpp.max() - vpp.min()) * 1e3,
        "iload_ua": abs(mean_over(time, wave["iload"], start, stop)) * 1e6,
        "idd_ua": abs(mean_over(time, wave["idd"], start, stop)) * 1e6,
    }
    figures["efficiency_pct"] = 100 * efficiency(time, wave["vpp"], wave["iload"], wave["vdd"], wave["idd"], start, stop, cload)
    return figures
