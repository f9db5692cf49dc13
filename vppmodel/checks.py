"""Checks on block results, shared by the fits."""

import numpy as np


class ModelError(Exception):
    pass


def columns(block, **named):
    """Named inputs as float arrays of one length, every value finite."""
    arrays = []
    for name, values in named.items():
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"{block}: {name} is not a list of numbers") from None
        if array.ndim != 1:
            raise ModelError(f"{block}: {name} must be a list of values, not an array of {array.ndim} dimensions")
        if not array.size:
            raise ModelError(f"{block}: {name} is empty")
        if not np.all(np.isfinite(array)):
            raise ModelError(f"{block}: {name} holds nan or inf")
        arrays.append(array)
    lengths = {name: len(array) for name, array in zip(named, arrays)}
    if len(set(lengths.values())) > 1:
        listed = ", ".join(f"{name} {length}" for name, length in lengths.items())
        raise ModelError(f"{block}: the inputs differ in length ({listed})")
    return arrays


def number(block, name, value, low=0.0):
    """A finite scalar at or above low."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{block}: {name} is not a number") from None
    if not np.isfinite(value) or value < low:
        raise ModelError(f"{block}: {name} = {value:.4g}, a finite value of at least {low:g} is needed")
    return value


def result(values):
    """A float for a scalar input, the array otherwise."""
    return float(values) if np.ndim(values) == 0 else values


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))
