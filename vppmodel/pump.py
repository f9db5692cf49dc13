"""Cross-coupled charge pump: charge per half period, supply charge and output resistance."""

from dataclasses import dataclass, field

import numpy as np

from .checks import ModelError, columns, number, result, rms

# first guess of the cut-off points and of the points past the knee, relative to the flat current
FLAT_BAND = 0.02
KNEE_BAND = 0.05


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
    fit_error: float = field(default=float("nan"), compare=False)

    def settle(self, f):
        """Fraction of a full transfer made in a half period less the dead time."""
        span = np.maximum(1 / (2 * np.asarray(f, dtype=float)) - self.dead_s, 0)
        if self.tau_s == 0:
            return result(np.ones_like(span))
        return result(-np.expm1(-span / self.tau_s))

    def packet(self, f, vpp):
        """Charge into VPP per half period, the lesser of the cut-off law and the linear law."""
        cut_off = self.c_fly_f * (self.v_drive_v - self.body * np.asarray(vpp, dtype=float))
        linear = self.c_eff_f * (self.v_oc_v - np.asarray(vpp, dtype=float))
        return result(self.settle(f) * np.maximum(0, np.minimum(cut_off, linear)))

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

        # a few starting values of tau, since the settling makes the misfit bumpy
        half = 1 / (2 * clocks[-1])
        fits = []
        for tau in (0.0, 0.2 * half, 0.5 * half, 1.0 * half, 2.0 * half):
            start = np.array([ipump[top] / (2 * f[top]) / c_fly_f, 0.0, 0.2 * c_fly_f, vpp.max() + 1.0, tau])
            steps = np.array([0.1 * start[0], 0.02, 0.05 * c_fly_f, 0.5, 0.2 * half])
            fits.append(_simplex(misfit, start, steps))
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


def _simplex(misfit, start, steps, rounds=2000, restarts=4):
    """Nelder and Mead's downhill simplex, restarted from its own end with smaller steps."""
    best = np.asarray(start, dtype=float)
    for _ in range(restarts):
        points = [best] + [best + np.eye(len(best))[k] * steps[k] for k in range(len(best))]
        values = [misfit(point) for point in points]
        for _ in range(rounds):
            order = np.argsort(values)
            points, values = [points[k] for k in order], [values[k] for k in order]
            centre = np.mean(points[:-1], axis=0)
            reflected = centre + (centre - points[-1])
            tried = misfit(reflected)
            if tried < values[0]:
                expanded = centre + 2 * (centre - points[-1])
                points[-1], values[-1] = max(((expanded, misfit(expanded)), (reflected, tried)), key=lambda p: -p[1])
            elif tried < values[-2]:
                points[-1], values[-1] = reflected, tried
            else:
                inner = centre + 0.5 * (points[-1] - centre)
                if (value := misfit(inner)) < values[-1]:
                    points[-1], values[-1] = inner, value
                else:
                    points = [points[0] + 0.5 * (point - points[0]) for point in points]
                    values = [misfit(point) for point in points]
            if abs(values[-1] - values[0]) <= 1e-15 + 1e-12 * abs(values[0]):
                break
        best = points[int(np.argmin(values))]
        steps = np.abs(steps) * 0.3
    return best
