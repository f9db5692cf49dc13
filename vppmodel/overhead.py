"""Supply current of bias, comparator, vcoctl, VCO and clock generator, and the divider load on VPP."""

from dataclasses import dataclass, field

import numpy as np

from .checks import ModelError, columns, number, result, rms


@dataclass
class Overhead:
    """static_a is drawn with the clock stopped; while it runs, running_a (negative where the stopped ring draws
    more than a running one) and q_cycle_c a cycle are added."""
    static_a: float
    q_cycle_c: float
    divider_a_per_v: float
    running_a: float = 0.0
    fit_error: float = field(default=float("nan"), compare=False)

    def supply_current(self, f, running):
        """Static current, plus the VCO and clock charge of each cycle while the clock runs."""
        clocked = np.where(running, self.running_a + np.asarray(f, dtype=float) * self.q_cycle_c, 0.0)
        return result(self.static_a + clocked)

    def vpp_load(self, vpp):
        return result(self.divider_a_per_v * np.asarray(vpp, dtype=float))

    @classmethod
    def fit(cls, f_hz, isupply_a, clock_q_c, comparator_a, divider_a_per_v, stopped_a=None):
        """A line of the VCO side's supply current on frequency, with the clock generator and comparator added;
        stopped_a is the VCO side's current with the clock stopped, the line's intercept where not given."""
        f, isupply = columns("overhead fit", f_hz=f_hz, isupply_a=isupply_a)
        clock_q_c = number("overhead fit", "clock_q_c", clock_q_c)
        comparator_a = number("overhead fit", "comparator_a", comparator_a)
        divider_a_per_v = number("overhead fit", "divider_a_per_v", divider_a_per_v)
        if np.any(isupply <= 0):
            raise ModelError("overhead fit: every supply current must be positive (drawn from vdd)")
        if np.unique(f).size < 2:
            raise ModelError("overhead fit: the VCO supply current is needed at 2 or more frequencies")

        slope, intercept = np.polyfit(f, isupply, 1)
        for name, value in (("static current", intercept), ("charge per cycle", slope)):
            if value < 0:
                raise ModelError(f"overhead fit: the VCO side's {name} came out negative ({value:.4g})")
        stopped = float(intercept) if stopped_a is None else number("overhead fit", "stopped_a", stopped_a)
        overhead = cls(stopped + comparator_a, float(slope) + clock_q_c, divider_a_per_v, float(intercept) - stopped)
        overhead.fit_error = rms((intercept + slope * f) / isupply - 1)
        return overhead
