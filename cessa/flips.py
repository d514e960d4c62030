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


def ideal_flip(capacitors, harvester, cp, cf):
    """Flip capacitor voltages and harvester voltage after a lossless flip with sel = 0.

    The harvester shares charge with capacitors 1, 2 and 3 in turn, is shorted, and
    then shares charge with 3, 2 and 1 connected the other way round.
    """
    voltages, volts = list(capacitors), harvester
    for n in range(3):
        volts = (cp * volts + cf * voltages[n]) / (cp + cf)
        voltages[n] = volts
    volts = 0.0
    for n in (2, 1, 0):
        volts = (cp * volts - cf * voltages[n]) / (cp + cf)
        voltages[n] = -volts
    return np.array(voltages), volts


def flip_jacobian(cp, cf, harvester=1.0):
    """How the capacitor voltages after a lossless flip follow those before it (the map is linear)."""
    base, _ = ideal_flip(np.zeros(3), harvester, cp, cf)
    return np.column_stack([ideal_flip(np.eye(3)[n], harvester, cp, cf)[0] - base for n in range(3)])


def coupled_fixed_point(states, jacobian):
    """Fixed point of x[k+1] = J x[k] + b for the capacitors together, from two or more successive states.

    The capacitors are coupled through the harvester, so each relaxes with a mix of
    the map's modes and a ratio taken capacitor by capacitor means nothing. J comes
    from the lossless flip and b from the states, by least squares.
    """
    states = np.asarray(states, dtype=float)
    if states.ndim != 2 or len(states) < 2 or not np.all(np.isfinite(states)):
        raise WaveError("a fixed point needs two or more finite successive states")
    size = states.shape[1]
    rows = np.vstack([np.eye(size) - jacobian] * (len(states) - 1))
    targets = np.concatenate([states[k + 1] - jacobian @ states[k] for k in range(len(states) - 1)])
    return np.linalg.lstsq(rows, targets, rcond=None)[0]


def drift(presets, values):
    """Largest relative difference in percent of values from their presets."""
    if len(presets) != len(values) or not presets:
        raise WaveError("drift needs one value for each preset")
    return max(abs(value - preset) / abs(preset) * 100.0 for preset, value in zip(presets, values))
