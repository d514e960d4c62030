"""Whole-circuit harvest bench: a preset run and a measured run, one zero crossing of each polarity from reset."""

import os
import sys
from pathlib import Path

from . import circuit
from . import conditions as bench
from . import flips as flipping
from . import oxide, pins, waves
from .report import children_cpu, figure

# The steady-state gate holds the capacitor drift to 0.5% as five flips from the preset would show it.
HELD_PERCENT = 0.5
HELD_FLIPS = 5

# The measured run starts half a source period after the preset run, so its zero crossing has the
# other polarity and the two runs together flip through both halves of the switch network.
MEASURED_PHASE = circuit.START_PHASE + 180.0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vrect = float(os.environ["SIGNOFF_VRECT"])
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    circuit.link_logic(folder)
    half = 0.5 / bench.FREQUENCY
    lines, names, nodes = oxide.measures(circuit.stressed_devices())
    thin_lines, thin_names, thin_nodes = oxide.measures(circuit.stressed_devices(oxide.LOW_VOLTAGE), prefix="ot")
    lines, nodes = lines + thin_lines, sorted(set(nodes) | set(thin_nodes))
    preset = circuit.steady_preset(folder, vrect, level, measures=lines, extra=nodes)

    # Measured run, with the gate-oxide stress of every 5 V and 1.8 V device in both runs
    crossings = flipping.source_zero_crossings(MEASURED_PHASE, bench.FREQUENCY, 1.0)[:1]
    stop = crossings[0] + circuit.AFTER_LAST_CROSSING
    record = circuit.simulate(folder, "harvest", circuit.deck("harvest", vrect, preset.capacitors, preset.load, stop,
                                                              measures=lines, extra=nodes, phase=MEASURED_PHASE, reverse=True))
    stress, device = max(oxide.worst(circuit.measured(folder, run), names) for run in ("preset", "harvest"))
    print(f"largest gate-oxide voltage {stress:.3f} V on {device}")
    thin, thin_device = max(oxide.worst(circuit.measured(folder, run), thin_names) for run in ("preset", "harvest"))
    print(f"largest gate-oxide voltage of a 1.8 V device {thin:.3f} V on {thin_device}")
    excursion, pin = max(pins.excursion(run) for run in (preset.record, record))
    print(f"largest pin excursion beyond the rails {excursion:.3f} V on {pin}")
    found = flipping.find_flips(record, level, circuit.START, circuit.DONE)
    for flip in preset.flips + found:
        print(f"flip at {flip.start * 1e3:.3f} ms: {flip.before:.4f} V to {flip.after:.4f} V, coefficient {flip.coefficient:.4f}")
    missed = flipping.missed(preset.crossings, preset.flips, half) + flipping.missed(crossings, found, half)
    figure("missed_flips", missed)
    delays = flipping.fire_delays(preset.crossings, preset.flips, half) + flipping.fire_delays(crossings, found, half)
    if delays:
        figure("fire_delay_max_us", max(delays) * 1e6)
        figure("fire_delay_min_us", min(delays) * 1e6)
    figure("vrect_end", waves.at(record.time, record["vrect"], record.time[-1]))
    figure("gate_oxide_v", stress)
    figure("oxide_1v8_v", thin)
    figure("pin_excursion_v", excursion)
    if found:
        drift = flipping.drift(preset.capacitors, found[-1].capacitors)
        mode = flipping.slowest_mode(flipping.flip_jacobian(bench.HARVESTER_CAPACITANCE, bench.FLIP_CAPACITANCE))
        held = flipping.drift_after(drift, len(found), HELD_FLIPS, mode)
        figure("capacitor_drift_pct", drift)
        figure("steady_drift_pct", held)
        if held <= HELD_PERCENT:
            for flip in found:
                figure("flip_coefficient", flip.coefficient)
        else:
            print(f"no flip_coefficient: a capacitor drifted {drift:.3f}% from its preset in {len(found)} flips, "
                  f"{held:.3f}% as {HELD_FLIPS} flips would show it, more than {HELD_PERCENT}%")
    figure("cpu_s", children_cpu())
    return 0


if __name__ == "__main__":
    sys.exit(main())
