"""Reading what ngspice's wrdata and echo wrote, with every way it can be broken turned into an error."""

import math
import re
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_waveform(path, wanted):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as numpy arrays by name.

    wanted maps the names used here to the vector names that ngspice wrote (compared in lower case).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: {max(len(lines) - 1, 0)} rows, too few for a waveform")
    header = lines[0].lower().split()
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: the first line names no time column")
    index = {}
    for name, vector in wanted.items():
        if vector.lower() not in header:
            raise MeasurementError(f"{path}: no column {vector} (has {', '.join(header)})")
        index[name] = header.index(vector.lower())
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasurementError(f"{path}, line {number}: {len(words)} values for {len(header)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: not a number in {line.strip()[:80]!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds nan or inf")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not rise at every row")
    found = {"time": time}
    found.update({name: data[:, column] for name, column in index.items()})
    return found


def read_meta(path, needed):
    """Settings that the deck echoed as 'name value' pairs on one or more lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file of settings")
    words = path.read_text(errors="replace").split()
    if len(words) % 2:
        raise MeasurementError(f"{path}: settings come in pairs of name and value")
    meta = {}
    for name, value in zip(words[::2], words[1::2]):
        if not re.fullmatch(r"[a-z_]\w*", name, re.I):
            raise MeasurementError(f"{path}: {name!r} is no setting name")
        try:
            meta[name.lower()] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: {name} = {value!r} is not a number") from None
        if not math.isfinite(meta[name.lower()]):
            raise MeasurementError(f"{path}: {name} = {value}")
    if absent := [name for name in needed if name not in meta]:
        raise MeasurementError(f"{path}: no setting {', '.join(absent)}")
    return meta


def require_complete(wave, stop, path="waveform"):
    """A run that ngspice cut short ends before the stop time that the deck asked for."""
    end = wave["time"][-1]
    if end < stop * (1 - 1e-6):
        raise MeasurementError(f"{path}: truncated at {end * 1e6:.4g} us, before the stop time {stop * 1e6:.4g} us")
