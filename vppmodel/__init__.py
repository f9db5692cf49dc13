"""Behavioural model of the VPP generator, its parameters fitted to the block benches."""

from .checks import ModelError
from .detector import Detector
from .generator import Generator
from .overhead import Overhead
from .pump import Pump
from .vco import Vco

__all__ = ["ModelError", "Pump", "Vco", "Detector", "Overhead", "Generator"]
