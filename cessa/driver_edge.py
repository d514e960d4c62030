"""Output edges of the level-shifting driver and its energy per switching cycle."""

import os
from pathlib import Path

import numpy as np

from cessa import waves
from cessa import report
from cessa.report import figure

OUTPUTS = ("ontop", "offtop", "onbottom", "offbottom")

# Second input cycle of the bench, in seconds: rising edge at 45 us, period 40 us
CYCLE = (44e-6, 84e-6)

# driver: its supply meters (vdd, vhv). The bottom-plate driver is charged with
# the network's own supply too, which only its boost capacitor draws on.
SUPPLIES = {
    "top": (("i(vmdt)",), ("i(vmht)",)),
    "bottom": (("i(vmdb)", "i(vmdn)"), ("i(vmhb)", "i(vmhn)")),
}


def edges(time, values, swing):
    """10-90% durations of every complete rising and falling edge, as two lists."""
    low, high = 0.1 * swing, 0.9 * swing
    rises, falls = [], []
    for t90 in waves.crossings(time, values, high, +1):
        starts = [t for t in waves.crossings(time, values, low, +1) if t <= t90]
        if starts:
            rises.append(t90 - starts[-1])
    for t10 in waves.crossings(time, values, low, -1):
        starts = [t for t in waves.crossings(time, values, high, -1) if t <= t10]
        if starts:
            falls.append(t10 - starts[-1])
    return rises, falls


def worst_edge(time, signals, swing):
    """(signal, seconds) of the slowest edge; every signal must show both edges."""
    worst = None
    for name, values in signals.items():
        rises, falls = edges(time, values, swing)
        if not rises or not falls:
            raise waves.WaveError(f"{name} does not swing both ways between 10% and 90% of {swing:.3f} V")
        slowest = max(rises + falls)
        if worst is None or slowest > worst[1]:
            worst = (name, slowest)
    return worst


def energy(time, currents, volts, window):
    """Energy drawn over the window from a rail at volts through the summed currents."""
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 10:
        raise waves.WaveError("the record holds too few points in the cycle window")
    total = sum(current[inside] for current in currents)
    return float(np.trapezoid(total, time[inside]) * volts)


def measure(path):
    record = waves.read(path)
    vdd, vhv = float(np.median(record["vdd"])), float(np.median(record["vhv"]))
    if vdd <= 0 or vhv <= 0:
        raise waves.WaveError("a supply is not positive")
    edge = worst_edge(record.time, {name: record[name] for name in OUTPUTS}, vhv)
    energies = {}
    for driver, (low_side, high_side) in SUPPLIES.items():
        energies[driver] = energy(record.time, [record[name] for name in low_side], vdd, CYCLE) + energy(
            record.time, [record[name] for name in high_side], vhv, CYCLE)
    return edge, max(energies.items(), key=lambda item: item[1])


def main():
    (signal, seconds), (driver, joules) = measure(Path(os.environ["SIGNOFF_DIR"]) / "driver_edge.txt")
    print(f"slowest edge on {signal}, most energy in the {driver} driver")
    figure("edge_us", seconds * 1e6)
    figure("energy_pj", joules * 1e12)


if __name__ == "__main__":
    report.run_post(main, "driver_edge")
