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


def paired(zero_crossings, flips, half_period, reach=0.45):
    """{zero crossing: the complete flip that answers it}, nearest first, each flip used once.

    A flip answers the zero crossing whose half period it falls in. At vrect 5 V the
    harvester's own Rp ends conduction before the source current reverses, so a flip
    may come before its zero crossing as well as after it.
    """
    pairs, used = {}, set()
    for crossing in zero_crossings:
        near = [flip for flip in flips if flip.complete and id(flip) not in used and abs(flip.start - crossing) <= reach * half_period]
        if near:
            best = min(near, key=lambda flip: abs(flip.start - crossing))
            pairs[crossing] = best
            used.add(id(best))
    return pairs


def missed(zero_crossings, flips, half_period):
    """Zero crossings that no complete flip answers."""
    return len(zero_crossings) - len(paired(zero_crossings, flips, half_period))


def fire_delays(zero_crossings, flips, half_period):
    """Start of each answering flip less its zero crossing (negative when it fires before it)."""
    return [flip.start - crossing for crossing, flip in paired(zero_crossings, flips, half_period).items()]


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


def slowest_mode(jacobian):
    """The largest eigenvalue magnitude of the flip map, the rate at which a preset error relaxes."""
    mode = float(np.max(np.abs(np.linalg.eigvals(jacobian))))
    if not 0 < mode < 1:
        raise WaveError(f"the flip map's slowest mode {mode:.4g} does not relax")
    return mode


def drift_after(drift_pct, flips, reference, mode):
    """A drift seen after some flips, scaled to what the same preset error shows after the reference count.

    A preset error e in the slowest mode shows as e (1 - mode**n) after n flips, so a run
    with fewer flips than the reference sees less of it. Faster modes have relaxed further,
    so scaling them by the slowest mode overstates them.
    """
    if flips < 1 or reference < 1:
        raise WaveError("a drift needs at least one flip")
    return drift_pct * (1 - mode ** reference) / (1 - mode ** flips)
