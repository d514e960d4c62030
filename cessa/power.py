"""Mean power over a source period, from the idle power and the energy of each flip.

A source period holds two flips and idle time in between, and the idle power
is the same from one period to the next once calibration is over. So a run that
covers idle time on both sides of one flip gives the mean over a period as the
idle power plus twice the flip's extra energy over the period.
"""

import numpy as np

from . import waves
from .waves import WaveError


def drawn(record):
    """Power drawn from vdd and from vhv at each time point, in watts."""
    return -record["vdd"] * record["i(vdds)"], record["vhv"] * record["i(vhvm)"]


def energy(time, values, start, stop):
    return waves.mean(time, values, start, stop) * (stop - start)


def idle_power(time, values, windows):
    """Time-weighted mean over the idle windows."""
    if not windows or any(stop <= start for start, stop in windows):
        raise WaveError("idle power needs windows of positive length")
    total = sum(energy(time, values, start, stop) for start, stop in windows)
    return total / sum(stop - start for start, stop in windows)


def period_power(time, values, idle_windows, flip_window, period, flips=2):
    """(mean power over a period, idle power, extra energy of one flip)."""
    if period <= 0 or flip_window[1] <= flip_window[0]:
        raise WaveError("period power needs a positive period and flip window")
    idle = idle_power(time, values, idle_windows)
    extra = energy(time, values, *flip_window) - idle * (flip_window[1] - flip_window[0])
    return idle + flips * extra / period, idle, extra


def windows_around(flip_start, flip_end, calibrated, stop, margin=20e-6, tail=200e-6, settle=500e-6):
    """Idle windows before and after one flip, and the flip's own window."""
    before = (calibrated + settle, flip_start - margin)
    after = (flip_end + tail, stop)
    if before[1] <= before[0] or after[1] <= after[0]:
        raise WaveError("the run leaves no idle time on both sides of the flip")
    return [before, after], (flip_start - margin, flip_end + tail)


def check_finite(*values):
    if not np.all(np.isfinite(values)):
        raise WaveError("a power figure is not finite")
