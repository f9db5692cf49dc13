"""VCO frequency against VPP, a table read by linear interpolation; the delay of its first edge after run rises,
and the time after run falls within which an edge already in the ring still reaches clk, both in half periods."""

import numpy as np

from .checks import ModelError, columns, number, result, rms

MIN_SPAN_V = 1.0


class Vco:
    def __init__(self, vpp_v, f_hz, restart_halves=0.0, gate_halves=0.0):
        self.vpp_v, self.f_hz = columns("vco table", vpp_v=vpp_v, f_hz=f_hz)
        self.restart_halves = number("vco table", "restart_halves", restart_halves)
        self.gate_halves = number("vco table", "gate_halves", gate_halves)
        if np.any(np.diff(self.vpp_v) <= 0):
            raise ModelError("vco table: VPP must rise at every entry")
        if np.any(self.f_hz <= 0):
            raise ModelError("vco table: every frequency must be positive")
        self.fit_error = float("nan")

    def __repr__(self):
        return f"Vco({len(self.vpp_v)} entries, {self.vpp_v[0]:.3g} to {self.vpp_v[-1]:.3g} V)"

    def frequency(self, vpp):
        """Flat beyond either end of the table."""
        return result(np.interp(vpp, self.vpp_v, self.f_hz))

    @classmethod
    def fit(cls, vpp_v, f_hz, bin_v=0.05, restart_halves=0.0, gate_halves=0.0):
        """A table of (vpp, f) points averaged in VPP bins, f from edge-to-edge periods."""
        vpp, f = columns("vco fit", vpp_v=vpp_v, f_hz=f_hz)
        bin_v = number("vco fit", "bin_v", bin_v, low=1e-6)
        if np.any(f <= 0):
            raise ModelError("vco fit: every frequency must be positive")
        if len(vpp) < 2:
            raise ModelError(f"vco fit: {len(vpp)} point, too few for a table")

        bins = np.floor((vpp - vpp.min()) / bin_v).astype(int)
        _, index = np.unique(bins, return_inverse=True)
        counts = np.bincount(index)
        table_v = np.bincount(index, weights=vpp) / counts
        table_f = np.bincount(index, weights=f) / counts
        span = table_v[-1] - table_v[0]
        if span < MIN_SPAN_V:
            raise ModelError(f"vco fit: the points cover {span:.3g} V of VPP, at least {MIN_SPAN_V:g} V is needed")

        vco = cls(table_v, table_f, restart_halves, gate_halves)
        vco.fit_error = rms(vco.frequency(vpp) / f - 1)
        return vco
