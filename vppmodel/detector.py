"""Level detector: trip point, hysteresis, stop delay against overdrive and mismatch, all referred to VPP."""

from dataclasses import dataclass, field

import numpy as np

from .checks import ModelError, columns, number

MIN_COPIES = 3
# a packet that ends closer than this to the trip is left out of the delay fit, and the delay law holds no
# smaller overdrive, since near its threshold the comparator is slower than the law
MIN_OVERDRIVE_V = 5e-3
FIT_ROUNDS = 6


@dataclass
class Detector:
    """The comparator stops the clock stop_delay(overdrive) after VPP crosses the trip, where the overdrive is
    the level past the trip that the packet in flight will reach; VPP falling through the release restarts it
    delay_s later. copies holds the (trip, release) of each mismatched copy that the fit saw."""
    trip_v: float
    hysteresis_v: float
    delay_s: float
    sigma_v: float
    start_s: float
    overdrive_vs: float = 0.0
    copies: tuple = field(default=(), compare=False)

    @property
    def release_v(self):
        """VPP falling through this level lets run rise again."""
        return self.trip_v - self.hysteresis_v

    def stop_delay(self, overdrive_v):
        """delay + A / overdrive, the delay of a comparator whose first stage integrates its input."""
        if self.overdrive_vs == 0:
            return self.delay_s
        return self.delay_s + self.overdrive_vs / max(overdrive_v, MIN_OVERDRIVE_V)

    def copy(self, trip_v, release_v):
        """The same detector at one copy's trip and release."""
        return Detector(trip_v, trip_v - release_v, self.delay_s, 0.0, self.start_s, self.overdrive_vs)

    @classmethod
    def fit(cls, stops, starts, packets, start_s):
        """From the slow sweeps and the packets of the detector deck.

        stops and starts hold, for each mismatched copy, VPP and its slope where run fell on the slow rise and
        rose on the slow fall. packets holds rows of (copy, start time, VPP before, final VPP, time constant,
        time run fell), one for each packet that stopped a copy. The trips and releases come from the slow
        sweeps less the slope times the delay of large overdrive, and the delay law from the packets past those
        trips, in turn until both settle. On the slow sweeps the comparator decides well within the law's delay
        at the small overdrive there, so the law is not applied to them.
        """
        stop_v, stop_slope = columns("detector fit", stop_v=stops[0], stop_slope=stops[1])
        start_v, start_slope = columns("detector fit", start_v=starts[0], start_slope=starts[1])
        start_s = number("detector fit", "start_s", start_s)
        if len(stop_v) < MIN_COPIES:
            raise ModelError(f"detector fit: {len(stop_v)} mismatch copies, at least {MIN_COPIES} are needed for sigma")
        if len(start_v) != len(stop_v):
            raise ModelError(f"detector fit: {len(stop_v)} copies stopped and {len(start_v)} restarted")
        if np.any(stop_slope <= 0) or np.any(start_slope >= 0):
            raise ModelError("detector fit: the slow sweep must rise through the trips and fall through the releases")
        rows = np.asarray(packets, dtype=float).reshape(-1, 6)
        copy, begin, before, final, tau, fell = rows.T
        if np.any((copy < 0) | (copy >= len(stop_v))):
            raise ModelError("detector fit: a packet names a copy that the sweeps do not hold")

        delay, overdrive = 0.0, 0.0
        for _ in range(FIT_ROUNDS):
            trips = stop_v - stop_slope * delay
            level = trips[copy.astype(int)]
            reached = final - level
            inside = (reached >= MIN_OVERDRIVE_V) & (level > before)
            if inside.sum() < 3:
                raise ModelError(f"detector fit: {inside.sum()} packets ended past a copy's trip by "
                                 f"{MIN_OVERDRIVE_V * 1e3:g} mV or more, 3 are needed")
            crossing = begin[inside] - tau[inside] * np.log1p(-(level[inside] - before[inside])
                                                              / (final[inside] - before[inside]))
            design = np.column_stack([np.ones(inside.sum()), 1 / reached[inside]])
            (delay, overdrive), *_ = np.linalg.lstsq(design, fell[inside] - crossing, rcond=None)
            if overdrive < 0:
                delay, overdrive = float(np.mean(fell[inside] - crossing)), 0.0
        if delay < 0:
            raise ModelError(f"detector fit: the stop delay at large overdrive came out negative "
                             f"({delay * 1e9:.3g} ns)")
        trips = stop_v - stop_slope * delay
        releases = start_v - start_slope * delay
        above = np.flatnonzero(releases > trips)
        if len(above):
            raise ModelError(f"detector fit: copy {above[0]} restarts at {releases[above[0]]:.4g} V, above its "
                             f"trip at {trips[above[0]]:.4g} V")
        return cls(trip_v=float(trips.mean()), hysteresis_v=float(np.mean(trips - releases)), delay_s=float(delay),
                   sigma_v=float(trips.std(ddof=1)), start_s=start_s, overdrive_vs=float(overdrive),
                   copies=tuple(zip(trips.tolist(), releases.tolist())))

