"""How far the harvester terminals and flip-capacitor plates go beyond vss and vhv in a run."""

import numpy as np

from .waves import WaveError

# The harvester terminals and the flip-capacitor plates
PINS = ("vp", "vn", "cf1t", "cf1b", "cf2t", "cf2b", "cf3t", "cf3b")


def excursion(record, pins=PINS, rail="vhv"):
    """(largest excursion in volts, pin): below vss, or above the rail, whichever is further.

    A pin inside the rails gives a negative figure, its smallest distance to either rail.
    """
    high = record[rail]
    worst = None
    for pin in pins:
        values = record[pin]
        beyond = np.maximum(-values, values - high)
        index = int(np.argmax(beyond))
        if not np.isfinite(beyond[index]):
            raise WaveError(f"{pin} holds a value that is not finite")
        if worst is None or beyond[index] > worst[0]:
            worst = (float(beyond[index]), pin)
    if worst is None:
        raise WaveError("no pin was given")
    return worst
