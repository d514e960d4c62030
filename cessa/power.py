"""Mean power over a source period, from the idle power and the energy of each flip.

A source period holds two flips and idle time in between, and the idle power
is the same from one period to the next once calibration is over. So a run that
covers idle time on both sides of one flip gives the mean over a period as the
idle power plus twice the flip's extra energy over the period.
"""

import math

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


def windows_around(flip_start, flip_end, calibrated, stop, margin=20e-6, tail=200e-6, settle=500e-6, period=None):
    """Idle windows before and after one flip, and the flip's own window.

    With a clock period, every window holds a whole number of clock periods, so
    that each holds as many clock edges as its length is worth.
    """
    before = (calibrated + settle, flip_start - margin)
    window = (flip_start - margin, flip_end + tail)
    if period:
        before = whole_cycles(*before, period)
        window = (window[0], window[0] + math.ceil((window[1] - window[0]) / period) * period)
    after = (window[1], stop)
    if period:
        after = whole_cycles(*after, period)
    if before[1] <= before[0] or after[1] <= after[0]:
        raise WaveError("the run leaves no idle time on both sides of the flip")
    return [before, after], window


def whole_cycles(start, stop, period):
    """The longest window from start that holds a whole number of periods."""
    count = math.floor((stop - start) / period + 1e-9)
    if count < 1:
        raise WaveError(f"the window {start:g} to {stop:g} s holds no whole period of {period:g} s")
    return start, start + count * period


def check_finite(*values):
    if not np.all(np.isfinite(values)):
        raise WaveError("a power figure is not finite")


def cycles_until(time, clock, level, release, event):
    """Rising clock edges after the reset release, up to the one that made event."""
    if event <= release:
        raise WaveError(f"the event at {event:g} s does not follow the reset release at {release:g} s")
    edges = [edge for edge in waves.crossings(time, clock, level, +1) if release < edge <= event]
    if not edges:
        raise WaveError("no clock edge between the reset release and the event")
    return len(edges)


def check_flips(zero_crossings, starts, flips, longest_delay):
    """Each zero crossing gets one complete flip that starts after it and within longest_delay, and nothing else starts."""
    if len(starts) != len(zero_crossings) or len(flips) != len(zero_crossings):
        raise WaveError(f"{len(starts)} starts and {len(flips)} whole flips for {len(zero_crossings)} zero crossings")
    delays = []
    for crossing, flip in zip(sorted(zero_crossings), sorted(flips, key=lambda flip: flip.start)):
        delay = flip.start - crossing
        if not 0 < delay <= longest_delay:
            raise WaveError(f"the flip at {flip.start * 1e3:.3f} ms starts {delay * 1e6:.1f} us from its zero crossing at {crossing * 1e3:.3f} ms")
        if not flip.complete:
            raise WaveError(f"the flip at {flip.start * 1e3:.3f} ms left the harvester at {flip.after:.3f} V from {flip.before:.3f} V")
        delays.append(delay)
    return delays
