"""Mean power over a source period, split into idle power and the extra energy of each flip."""

import math

import numpy as np

from . import waves
from .waves import WaveError


def drawn(record):
    """Power drawn from vdd and from vhv at each time point, in watts."""
    return -record["vdd"] * record["i(vdds)"], record["vhv"] * record["i(vhvm)"]


def energy(time, values, start, stop):
    return waves.mean(time, values, start, stop) * (stop - start)


def split(total, flips, length, flip_lengths):
    """(mean power, idle power, [extra energy of each flip]) from the energy over a period and over each flip window.

    The idle power is the mean over the period less the flip windows, and a flip's extra
    energy is what its own window drew above that idle power.
    """
    if length <= 0 or any(flip_length <= 0 for flip_length in flip_lengths):
        raise WaveError("the period and every flip window need a positive length")
    idle_time = length - sum(flip_lengths)
    if idle_time <= 0:
        raise WaveError("the flip windows leave no idle time")
    idle = (total - sum(flips)) / idle_time
    extra = [flip - idle * flip_length for flip, flip_length in zip(flips, flip_lengths)]
    return total / length, idle, extra


def period_split(time, values, window, flip_windows):
    """split() of a waveform over the window, with the flip windows inside it."""
    start, stop = window
    if stop <= start:
        raise WaveError("the period window has no length")
    for flip_start, flip_stop in flip_windows:
        if not start <= flip_start < flip_stop <= stop:
            raise WaveError(f"the flip window {flip_start:g} to {flip_stop:g} s does not lie inside the period")
    ordered = sorted(flip_windows)
    if any(later[0] < earlier[1] for earlier, later in zip(ordered, ordered[1:])):
        raise WaveError("the flip windows overlap")
    total = energy(time, values, start, stop)
    flips = [energy(time, values, *flip) for flip in flip_windows]
    return split(total, flips, stop - start, [flip_stop - flip_start for flip_start, flip_stop in flip_windows])


def check_finite(*values):
    if not all(np.isfinite(value) for value in values):
        raise WaveError("a power figure is not finite")


def rising_edges(first, period, start, stop):
    """Rising clock edges first + k period that lie in (start, stop]."""
    if period <= 0:
        raise WaveError("the clock period must be positive")
    count = max(0, math.floor((start - first) / period) + 1)
    edges = []
    while first + count * period <= stop:
        edges.append(first + count * period)
        count += 1
    return edges


def cycles_until(edges, release, event):
    """Rising clock edges after the reset release, up to the one that made event."""
    if event <= release:
        raise WaveError(f"the event at {event:g} s does not follow the reset release at {release:g} s")
    counted = [edge for edge in edges if release < edge <= event]
    if not counted:
        raise WaveError("no clock edge between the reset release and the event")
    return len(counted)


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
