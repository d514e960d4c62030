"""Whole-circuit harvest bench: finds its own steady-state preset, then runs zero crossings from reset."""

import os
import sys
from pathlib import Path

from . import circuit
from . import conditions as bench
from . import flips as flipping
from . import oxide, waves
from .report import figure

# The steady-state gate holds the capacitor drift to 0.5% as five flips from the preset would show it.
CROSSINGS = 2
HELD_PERCENT = 0.5
HELD_FLIPS = 5


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vrect = float(os.environ["SIGNOFF_VRECT"])
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    circuit.link_logic(folder)
    half = 0.5 / bench.FREQUENCY
    presets, load = circuit.steady_preset(folder, vrect, level)

    # Zero crossings from reset, with the gate-oxide stress of every 5 V device
    crossings = flipping.source_zero_crossings(circuit.START_PHASE, bench.FREQUENCY, 1.0)
    stop = crossings[CROSSINGS - 1] + circuit.AFTER_LAST_CROSSING
    lines, names, nodes = oxide.measures(circuit.stressed_devices())
    record = circuit.simulate(folder, "harvest", circuit.deck("harvest", vrect, presets, load, stop, measures=lines, extra=nodes))
    stress, device = oxide.worst(circuit.measured(folder, "harvest"), names)
    print(f"largest gate-oxide voltage {stress:.3f} V on {device}")
    found = flipping.find_flips(record, level, circuit.START, circuit.DONE)
    crossings = [crossing for crossing in crossings if crossing <= stop]
    for flip in found:
        print(f"flip at {flip.start * 1e3:.3f} ms: {flip.before:.4f} V to {flip.after:.4f} V, coefficient {flip.coefficient:.4f}")
    figure("missed_flips", flipping.missed(crossings, found, half))
    delays = flipping.fire_delays(crossings, found, half)
    if delays:
        figure("fire_delay_max_us", max(delays) * 1e6)
        figure("fire_delay_min_us", min(delays) * 1e6)
    figure("vrect_end", waves.at(record.time, record["vrect"], record.time[-1]))
    figure("gate_oxide_v", stress)
    if len(found) >= 2:
        drift = flipping.drift(presets, found[-1].capacitors)
        mode = flipping.slowest_mode(flipping.flip_jacobian(bench.HARVESTER_CAPACITANCE, bench.FLIP_CAPACITANCE))
        held = flipping.drift_after(drift, len(found), HELD_FLIPS, mode)
        figure("capacitor_drift_pct", drift)
        figure("steady_drift_pct", held)
        if held <= HELD_PERCENT:
            for flip in found[-2:]:
                figure("flip_coefficient", flip.coefficient)
        else:
            print(f"no flip_coefficient: a capacitor drifted {drift:.3f}% from its preset in {len(found)} flips, "
                  f"{held:.3f}% as {HELD_FLIPS} flips would show it, more than {HELD_PERCENT}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
