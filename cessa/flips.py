"""Flips of the harvester voltage, found in a whole-circuit waveform."""

import dataclasses
import math

import numpy as np

from . import waves
from .waves import WaveError

CAPACITORS = ("1", "2", "3")


@dataclasses.dataclass
class Flip:
    start: float
    end: float
    before: float
    after: float
    capacitors: tuple

    @property
    def coefficient(self):
        return -self.after / self.before

    @property
    def complete(self):
        """The harvester voltage changed sign and kept at least a third of its size."""
        return self.before * self.after < 0 and abs(self.after) > abs(self.before) / 3


def source_zero_crossings(phase_deg, frequency, stop):
    """Times in [0, stop] where a source current sin(2 pi f t + phase) changes sign."""
    first = math.ceil(phase_deg / 180.0 + 1e-9) * 180.0
    times = []
    angle = first
    while True:
        time = (angle - phase_deg) / 360.0 / frequency
        if time > stop:
            return times
        times.append(time)
        angle += 180.0


def find_flips(record, level, start="start", done="done", settle=20e-6):
    """Every flip from a rise of start to the fall of done that follows it.

    level is the logic threshold (half the control rail). The harvester voltage
    is read just before start rises and settle seconds after done falls.
    """
    time = record.time
    harvester = record["vp"] - record["vn"]
    rises = waves.crossings(time, record[start], level, +1)
    falls = waves.crossings(time, record[done], level, -1)
    flips = []
    for rise in rises:
        ends = [fall for fall in falls if fall > rise]
        if not ends or ends[0] + settle > time[-1]:
            continue
        end = ends[0] + settle
        before = waves.at(time, harvester, max(time[0], rise - 2e-6))
        after = waves.at(time, harvester, end)
        capacitors = tuple(waves.at(time, record[f"cf{n}t"] - record[f"cf{n}b"], end) for n in CAPACITORS)
        flips.append(Flip(rise, end, before, after, capacitors))
    return flips


def missed(zero_crossings, flips, half_period, early=0.1, late=0.3):
    """Zero crossings not followed by a complete flip that starts within the window around them."""
    count = 0
    for crossing in zero_crossings:
        window = (crossing - early * half_period, crossing + late * half_period)
        if not any(window[0] <= flip.start <= window[1] and flip.complete for flip in flips):
            count += 1
    return count


def fire_delays(zero_crossings, flips, half_period, early=0.1, late=0.3):
    """Delay from each zero crossing to the start of the flip that answers it, where there is one."""
    delays = []
    for crossing in zero_crossings:
        starts = [flip.start for flip in flips if crossing - early * half_period <= flip.start <= crossing + late * half_period]
        if starts:
            delays.append(starts[0] - crossing)
    return delays


def fixed_point(series, relax_bounds=(0.3, 0.97)):
    """Fixed point of x[k+1] = a x[k] + b from three or more successive values.

    a is taken from the last three values and held inside relax_bounds, since a
    step much smaller than the noise gives a ratio that means nothing.
    """
    values = np.asarray(series, dtype=float)
    if len(values) < 3 or not np.all(np.isfinite(values)):
        raise WaveError("a fixed point needs three finite successive values")
    x0, x1, x2 = values[-3:]
    step = x1 - x0
    if abs(step) < 1e-6 * max(abs(x1), 1e-3):
        return float(x2)
    relax = min(max((x2 - x1) / step, relax_bounds[0]), relax_bounds[1])
    return float(x2 + (x2 - x1) * relax / (1.0 - relax))


def drift(presets, values):
    """Largest relative difference in percent of values from their presets."""
    if len(presets) != len(values) or not presets:
        raise WaveError("drift needs one value for each preset")
    return max(abs(value - preset) / abs(preset) * 100.0 for preset, value in zip(presets, values))
