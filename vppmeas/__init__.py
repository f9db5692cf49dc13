"""Waveform measurements of the VPP generator's benches."""

from .waveform import MeasurementError, read_meta, read_waveform
from .figures import (edges, efficiency, limit_cycles, mean_over, ramp_time, regulation, settled_value,
                      supply_energy)

__all__ = ["MeasurementError", "read_meta", "read_waveform", "edges", "efficiency", "limit_cycles", "mean_over",
           "ramp_time", "regulation", "settled_value", "supply_energy"]
