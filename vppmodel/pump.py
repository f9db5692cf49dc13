"""Cross-coupled charge pump: charge per half period, supply charge and output resistance."""

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import minimize

from .checks import ModelError, columns, number, result, rms

# Nelder-Mead searches from each start, each from the end of the last with smaller steps
RESTARTS = 3


@dataclass
class Pump:
    c_fly_f: float
    v_drive_v: float
    c_eff_f: float
    v_oc_v: float
    tau_s: float
    dead_s: float
    supply_ratio: float
    q_loss_c: float
    body: float = 0.0
    parked_supply_a: float = 0.0
    fit_error: float = field(default=float("nan"), compare=False)

    def settle(self, f):
        """Fraction of a full transfer made in a half period less the dead time."""
        span = np.maximum(1 / (2 * np.asarray(f, dtype=float)) - self.dead_s, 0)
        if self.tau_s == 0:
            return result(np.ones_like(span))
        return result(-np.expm1(-span / self.tau_s))

    def transfer(self, vpp):
        """Charge that a half period would move into VPP if it settled, the lesser of the two laws."""
        cut_off = self.c_fly_f * (self.v_drive_v - self.body * np.asarray(vpp, dtype=float))
        linear = self.c_eff_f * (self.v_oc_v - np.asarray(vpp, dtype=float))
        return result(np.maximum(0, np.minimum(cut_off, linear)))

    def packet(self, f, vpp):
        """Charge into VPP per half period."""
        return result(self.settle(f) * self.transfer(vpp))

    def current(self, f, vpp):
        return result(2 * np.asarray(f, dtype=float) * self.packet(f, vpp))

    def supply_current(self, f, vpp):
        return result(self.supply_ratio * self.current(f, vpp) + np.asarray(f, dtype=float) * self.q_loss_c)

    def output_resistance(self, f, vpp):
        """1 / (2 f settle c_eff) past the knee, 1 / (2 f settle c_fly body) in cut-off, infinite above v_oc."""
        f, vpp = np.asarray(f, dtype=float), np.asarray(vpp, dtype=float)
        linear = self.c_eff_f * (self.v_oc_v - vpp)
        cut_off = self.c_fly_f * (self.v_drive_v - self.body * vpp)
        slope = np.where(linear < cut_off, self.c_eff_f, self.c_fly_f * self.body)
        with np.errstate(divide="ignore"):
            return result(np.where((linear > 0) & (slope > 0), 1 / (2 * f * self.settle(f) * slope), np.inf))

    @classmethod
    def fit(cls, f_hz, vpp_v, ipump_a, isupply_a, dead_s, c_fly_f):
        """Parameters from VPP sweeps at a few fixed clocks, each point averaged over whole clock periods."""
        f, vpp, ipump, isupply = columns("pump fit", f_hz=f_hz, vpp_v=vpp_v, ipump_a=ipump_a, isupply_a=isupply_a)
        dead_s = number("pump fit", "dead_s", dead_s)
        c_fly_f = number("pump fit", "c_fly_f", c_fly_f, low=1e-18)
        if np.any(f <= 0):
            raise ModelError("pump fit: every clock frequency must be positive")
        clocks = np.unique(f)
        if len(clocks) < 2:
            raise ModelError(f"pump fit: sweeps at {len(clocks)} clock frequency, tau needs at least 2")
        if 1 / (2 * clocks[-1]) <= dead_s:
            raise ModelError(f"pump fit: the dead time of {dead_s * 1e9:.3g} ns fills the half period "
                             f"at {clocks[-1] / 1e6:.4g} MHz")
        sweeps = [f == clock for clock in clocks]
        for clock, sweep in zip(clocks, sweeps):
            if ipump[sweep].max() <= 0:
                raise ModelError(f"pump fit: no positive pump current at {clock / 1e6:.4g} MHz")

        # the law's five parameters by least squares of the current relative to each sweep's largest,
        # so that no point has to be sorted into cut-off or past the knee beforehand
        scale = np.select(sweeps, [ipump[sweep].max() for sweep in sweeps])
        top = np.argmax(ipump / (2 * f))

        def law(x):
            v_drive, body, c_eff, v_oc, tau = x
            return cls(c_fly_f, v_drive, c_eff, v_oc, tau, dead_s, 0.0, 0.0, body)

        def misfit(x):
            if x[0] <= 0 or x[2] <= 0 or x[4] < 0 or x[3] <= vpp.min():
                return np.inf
            return rms((law(x).current(f, vpp) - ipump) / scale)

        # a few starting values of tau, since the settling makes the misfit bumpy; each search runs in units
        # of its first steps, so that volts, farads and seconds converge alike, and starts again from its end
        half = 1 / (2 * clocks[-1])
        fits = []
        for tau in (0.0, 0.2 * half, 0.5 * half, 1.0 * half, 2.0 * half):
            start = np.array([ipump[top] / (2 * f[top]) / c_fly_f, 0.0, 0.2 * c_fly_f, vpp.max() + 1.0, tau])
            steps = np.array([0.1 * start[0], 0.02, 0.05 * c_fly_f, 0.5, 0.2 * half])
            for _ in range(RESTARTS):
                found = minimize(lambda u: misfit(start + u * steps), np.zeros(len(start)), method="Nelder-Mead",
                                 options={"initial_simplex": np.vstack([np.zeros(len(start)), np.eye(len(start))]),
                                          "maxiter": 4000, "xatol": 1e-7, "fatol": 1e-12})
                start, steps = start + found.x * steps, steps * 0.3
            fits.append(start)
        best = min(fits, key=misfit)
        v_drive, body, c_eff, v_oc, tau = (float(value) for value in best)
        knee = (c_eff * v_oc - c_fly_f * v_drive) / (c_eff - c_fly_f * body) if c_eff != c_fly_f * body else np.inf
        if not vpp.min() < knee < vpp.max():
            raise ModelError(f"pump fit: the knee of the law came out at {knee:.3g} V, outside the sweep "
                             f"({vpp.min():.3g} to {vpp.max():.3g} V), so cut-off and output resistance cannot "
                             f"both be fitted")

        # supply current on pump current and clock frequency
        design = np.column_stack([ipump, f])
        (ratio, q_loss), _, rank, _ = np.linalg.lstsq(design, isupply, rcond=None)
        if rank < 2:
            raise ModelError("pump fit: the supply current cannot be split between the pump current and the "
                             "clock, because the two rise together in every point")
        ratio, q_loss = float(ratio), float(q_loss)
        fitted = {"v_oc_v": v_oc, "supply_ratio": ratio, "q_loss_c": q_loss}
        for name, value in fitted.items():
            if value < 0:
                raise ModelError(f"pump fit: {name} came out negative ({value:.4g}); the currents drawn from vdd "
                                 f"and delivered into VPP must both be positive")

        pump = cls(c_fly_f, v_drive, c_eff, v_oc, tau, dead_s, ratio, q_loss, body)
        pump.fit_error = rms((pump.current(f, vpp) - ipump) / scale)
        return pump

