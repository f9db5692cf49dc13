"""Level detector: trip point, hysteresis, delay and mismatch sigma, all referred to VPP."""

from dataclasses import dataclass

import numpy as np

from .checks import ModelError, columns, number

MIN_COPIES = 3


@dataclass
class Detector:
    trip_v: float
    hysteresis_v: float
    delay_s: float
    sigma_v: float
    start_s: float

    @property
    def release_v(self):
        """VPP falling through this level lets run rise again."""
        return self.trip_v - self.hysteresis_v

    @classmethod
    def fit(cls, trips_rise_v, trips_fall_v, delays_s, start_s):
        """From the rising and falling trips of each mismatch copy, referred to VPP."""
        rise, fall = columns("detector fit", trips_rise_v=trips_rise_v, trips_fall_v=trips_fall_v)
        (delays,) = columns("detector fit", delays_s=delays_s)
        start_s = number("detector fit", "start_s", start_s)
        if len(rise) < MIN_COPIES:
            raise ModelError(f"detector fit: {len(rise)} mismatch copies, at least {MIN_COPIES} are needed for sigma")
        above = np.flatnonzero(fall > rise)
        if len(above):
            copy = above[0]
            raise ModelError(f"detector fit: copy {copy} falls at {fall[copy]:.4g} V, above its rising trip at "
                             f"{rise[copy]:.4g} V")
        if np.any(delays < 0):
            raise ModelError("detector fit: a comparator delay is negative")
        return cls(trip_v=float(rise.mean()), hysteresis_v=float(np.mean(rise - fall)), delay_s=float(delays.mean()),
                   sigma_v=float(rise.std(ddof=1)), start_s=start_s)
