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
    fit_error: float = field(default=float("nan"), compare=False)

    def settle(self, f):
        """Fraction of a full transfer made in a half period less the dead time."""
        span = np.maximum(1 / (2 * np.asarray(f, dtype=float)) - self.dead_s, 0)
        if self.tau_s == 0:
            return result(np.ones_like(span))
        return result(-np.expm1(-span / self.tau_s))

    def packet(self, f, vpp):
        """Charge into VPP per half period, the lesser of the cut-off law and the linear law."""
        cut_off = self.c_fly_f * self.v_drive_v
        linear = self.c_eff_f * (self.v_oc_v - np.asarray(vpp, dtype=float))
        return result(self.settle(f) * np.maximum(0, np.minimum(cut_off, linear)))

    def current(self, f, vpp):
        return result(2 * np.asarray(f, dtype=float) * self.packet(f, vpp))

    def supply_current(self, f, vpp):
        return result(self.supply_ratio * self.current(f, vpp) + np.asarray(f, dtype=float) * self.q_loss_c)

    def output_resistance(self, f, vpp):
        """1 / (2 f settle c_eff) past the knee, infinite in cut-off and above v_oc."""
        f = np.asarray(f, dtype=float)
        linear = self.c_eff_f * (self.v_oc_v - np.asarray(vpp, dtype=float))
        past = (linear > 0) & (linear < self.c_fly_f * self.v_drive_v)
        with np.errstate(divide="ignore"):
            return result(np.where(past, 1 / (2 * f * self.settle(f) * self.c_eff_f), np.inf))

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

        # cut-off points start as the top of each sweep, then are those below the fitted knee
        flat = np.zeros(len(f), dtype=bool)
        for sweep in sweeps:
            flat |= sweep & (ipump >= (1 - FLAT_BAND) * ipump[sweep].max())
        past = None
        for _ in range(8):
            for clock, sweep in zip(clocks, sweeps):
                if not np.any(flat & sweep):
                    raise ModelError(f"pump fit: no point in cut-off at {clock / 1e6:.4g} MHz, the sweep must "
                                     f"start below the knee at {knee:.3g} V")
            levels = np.array([ipump[flat & sweep].mean() for sweep in sweeps])
            tau, q_cut = _cut_off(clocks, levels / (2 * clocks), dead_s)

            # charge per half period with the settling taken out, a line past the knee
            settle = cls(c_fly_f, 0.0, 0.0, 0.0, tau, dead_s, 0.0, 0.0).settle(f)
            charge = ipump / (2 * f * settle)
            if past is None:
                past = ~flat & (charge < (1 - KNEE_BAND) * q_cut) & (ipump > 0)
            if np.unique(vpp[past]).size < 2:
                raise ModelError("pump fit: fewer than 2 VPP values past the knee (5 % below the cut-off current), "
                                 "so c_eff and v_oc cannot be fitted")
            slope, intercept = np.polyfit(vpp[past], charge[past], 1)
            if slope >= 0:
                raise ModelError("pump fit: past the knee the charge per half period does not fall as VPP rises")
            c_eff, v_oc = float(-slope), float(-intercept / slope)
            knee = v_oc - q_cut / c_eff

            classes = vpp <= knee, (vpp > knee) & (ipump > 0)
            if np.array_equal(classes[0], flat) and np.array_equal(classes[1], past):
                break
            flat, past = classes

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

        pump = cls(c_fly_f, q_cut / c_fly_f, c_eff, v_oc, tau, dead_s, ratio, q_loss)
        scale = np.select(sweeps, levels)
        pump.fit_error = rms((pump.current(f, vpp) - ipump) / scale)
        return pump


def _cut_off(clocks, charges, dead_s):
    """tau and the fully settled cut-off charge, from the cut-off charge per half period at each clock."""
    spans = 1 / (2 * clocks) - dead_s
    logs = np.log(charges)

    def misfit(tau):
        return np.var(logs - np.log(-np.expm1(-spans / tau)))

    # a log grid, then golden section around its best point
    grid = np.geomspace(1e-3 * spans.min(), 1e3 * spans.max(), 121)
    best = int(np.argmin([misfit(tau) for tau in grid]))
    if best == len(grid) - 1:
        raise ModelError("pump fit: the cut-off current does not rise with the clock frequency, so tau cannot "
                         "be fitted")
    if best == 0:
        tau = 0.0
    else:
        low, high = np.log(grid[best - 1]), np.log(grid[best + 1])
        golden = (np.sqrt(5) - 1) / 2
        for _ in range(80):
            left, right = high - golden * (high - low), low + golden * (high - low)
            if misfit(np.exp(left)) < misfit(np.exp(right)):
                high = right
            else:
                low = left
        tau = float(np.exp((low + high) / 2))
    settle = np.ones_like(spans) if tau == 0 else -np.expm1(-spans / tau)
    return tau, float(np.exp(np.mean(logs - np.log(settle))))
