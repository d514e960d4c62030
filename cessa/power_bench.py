"""Power bench: the whole circuit with the logic as its kit-cell netlist, from reset through one flip."""

import os
import sys
from pathlib import Path

from . import circuit
from . import conditions as bench
from . import flips as flipping
from . import power, waves
from .report import figure

POWER_AFTER = 15.0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vrect = float(os.environ["SIGNOFF_VRECT"])
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    circuit.link_logic(folder)
    presets, load = circuit.steady_preset(folder, vrect, level)

    # The logic as kit cells, from reset through one flip with idle time on both sides of it
    logic = Path("build/logic/cessa_ctrl.spice").resolve()
    if not logic.is_file():
        raise FileNotFoundError(f"{logic} is not built; run make logic")
    (folder / "logic.spice").write_text(f'.include "{logic}"\n')
    early = flipping.source_zero_crossings(circuit.PRESET_PHASE, bench.FREQUENCY, 1.0)
    stop = early[0] + POWER_AFTER / 360 / bench.FREQUENCY
    record = circuit.simulate(folder, "power", circuit.deck("power", vrect, presets, load, stop, "logic.spice", phase=circuit.PRESET_PHASE, smooth=False))
    found = flipping.find_flips(record, level, circuit.START, circuit.DONE)
    calibrated = waves.crossings(record.time, record["cal_done"], level, +1)
    if len(found) != 1 or not calibrated:
        raise waves.WaveError(f"the power run made {len(found)} flips and {len(calibrated)} calibrations, and one of each is needed")
    idle, window = power.windows_around(found[0].start, found[0].end, calibrated[0], record.time[-1])
    figures = {}
    for rail, values in zip(("vdd", "vhv"), power.drawn(record)):
        figures[rail] = power.period_power(record.time, values, idle, window, 1 / bench.FREQUENCY)
    mean = sum(value[0] for value in figures.values())
    power.check_finite(mean)
    figure("power_vdd_nw", figures["vdd"][0] * 1e9)
    figure("power_vhv_nw", figures["vhv"][0] * 1e9)
    figure("idle_power_nw", sum(value[1] for value in figures.values()) * 1e9)
    figure("flip_energy_nj", sum(value[2] for value in figures.values()) * 1e9)
    figure("power_nw", mean * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(main())
