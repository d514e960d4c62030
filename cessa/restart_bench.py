"""Whole-circuit restart runs: a reset released while nothing conducts, and one unarmed half cycle.

Both start from the harvest bench's steady-state preset and run three source periods past the
event, so they stay out of CI and run once from make.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import circuit
from . import conditions as bench
from . import flips as flipping
from .report import figure

# The low terminal below this is the rectifier conducting; the comparator trips near -0.15 V.
CONDUCTING = -0.1

# An armed flip starts within this time of conduction (the fire delay is at most 1.3 ms).
ARMED_WITHIN = 3e-3

# Reset is held over the first zero crossing and released this far past it, rectifier idle
RELEASE_AFTER_DEG = 30.0

# The unarmed half cycle: the source falls to this share of its amplitude for one half period,
# so the flipped harvester stops short of the rectifier's conduction level.
UNARMED_SHARE = 0.4
ENVELOPE_RAMP = 1e-3
PERIODS = 3


def classify(record, found):
    """Armed or restart for each flip, by whether the rectifier conducted just before it.

    The logic fires as the low terminal rises through the comparator's threshold, which can come
    before the terminal leaves the conduction level here, so conduction is sought in the window
    before the flip's start and not as its end.
    """
    low = np.minimum(record["vp"], record["vn"])
    kinds = []
    for flip in found:
        window = (record.time > flip.start - ARMED_WITHIN) & (record.time <= flip.start)
        kinds.append("armed" if np.any(low[window] < CONDUCTING) else "restart")
    return kinds


def report(record, found, kinds, event, preset):
    for flip, kind in zip(found, kinds):
        print(f"{kind} flip at {flip.start * 1e3:.3f} ms: {flip.before:.4f} V to {flip.after:.4f} V, "
              f"capacitors {', '.join(f'{value:.4f}' for value in flip.capacitors)} V")
    later = [flip for flip, kind in zip(found, kinds) if kind == "armed" and flip.start > event]
    restarts = sum(1 for flip, kind in zip(found, kinds) if kind == "restart" and flip.start > event)
    figure("restart_flips", restarts)
    if later:
        figure("first_armed_periods", (later[0].start - event) * bench.FREQUENCY)
        figure("capacitor_drift_pct", flipping.drift(preset, later[0].capacitors))
    else:
        print(f"no armed flip within {PERIODS} source periods of the event at {event * 1e3:.3f} ms")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("case", choices=["reset", "unarmed"])
    case = parser.parse_args().case
    folder = Path(os.environ["SIGNOFF_DIR"])
    vrect = float(os.environ["SIGNOFF_VRECT"])
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    circuit.link_logic(folder)
    half = 0.5 / bench.FREQUENCY
    preset = circuit.steady_preset(folder, vrect, level)
    crossing = flipping.source_zero_crossings(circuit.START_PHASE, bench.FREQUENCY, 1.0)[0]

    if case == "reset":
        event = crossing + RELEASE_AFTER_DEG / 360.0 / bench.FREQUENCY
        text = circuit.deck("restart", vrect, preset.capacitors, preset.load, event + PERIODS / bench.FREQUENCY,
                            release=event)
    else:
        # The first zero crossing is flipped, the next is not reached by conduction
        start, stop = crossing + ENVELOPE_RAMP, crossing + half
        envelope = [(0, 1), (start, 1), (start + ENVELOPE_RAMP, UNARMED_SHARE), (stop, UNARMED_SHARE),
                    (stop + ENVELOPE_RAMP, 1)]
        event = stop
        text = circuit.deck("restart", vrect, preset.capacitors, preset.load, event + PERIODS / bench.FREQUENCY,
                            source=circuit.harvester_source(circuit.START_PHASE, envelope))
    record = circuit.simulate(folder, "restart", text)
    found = flipping.find_flips(record, level, circuit.START, circuit.DONE)
    report(record, found, classify(record, found), event, preset.capacitors)
    return 0


if __name__ == "__main__":
    sys.exit(main())
