"""Reading the waveform files that the benches write with ngspice's wrdata."""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file is missing, empty or not what the bench should have written."""


class Waves:
    """Columns of one wrdata file, by lower-case vector name, on one time axis."""

    def __init__(self, columns):
        self.columns = columns
        self.time = columns.get("time")
        if self.time is None:
            raise WaveError("the file has no time column")

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise WaveError(f"the file has no vector {name} (it has {', '.join(sorted(self.columns))})")
        return self.columns[key]

    def __contains__(self, name):
        return name.lower() in self.columns


def read(path):
    """Read a file written with 'set wr_singlescale' and 'set wr_vecnames'."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} was not written")
    lines = path.read_text().split("\n")
    header = lines[0].split() if lines else []
    if not header:
        raise WaveError(f"{path} is empty")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise WaveError(f"{path}:{number} is not a row of numbers") from None
        if len(values) != len(header):
            raise WaveError(f"{path}:{number} has {len(values)} values for {len(header)} names")
        rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path} holds fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not finite")
    names = [_plain(name) for name in header]
    columns = {name: data[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(columns.get("time", np.zeros(2))) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return Waves(columns)


def _plain(name):
    """v(xdut.out) -> xdut.out; i(vdd) -> i(vdd) stays, since a current needs its marker."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def crossings(time, values, level, direction=0):
    """Times where values cross level, linearly interpolated. direction +1 rising, -1 falling, 0 both."""
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = above[index + 1]
        if direction and (direction > 0) != rising:
            continue
        v0, v1 = values[index], values[index + 1]
        t0, t1 = time[index], time[index + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def at(time, values, when):
    """The value at a time, linearly interpolated; the time must lie inside the record."""
    if not time[0] <= when <= time[-1]:
        raise WaveError(f"{when:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, values))


def mean(time, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"the window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[at(time, values, start)], values[inside], [at(time, values, stop)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def finite(value, what):
    if value is None or not math.isfinite(value):
        raise WaveError(f"{what} has no finite value")
    return value
