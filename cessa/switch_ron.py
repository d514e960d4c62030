"""On-resistance of the flip switches over their swing, and their off-state leakage."""

import os
from pathlib import Path

import numpy as np

from cessa import waves
from cessa import report
from cessa.report import figure

# Swing of each switch as fractions of vrect. The short pair (sa with sb) is one test.
SWINGS = {
    "1tp": (0.8, 1.0), "1tn": (0.8, 1.0), "1bp": (0.0, 0.53), "1bn": (0.0, 0.53),
    "2tp": (0.8, 1.0), "2tn": (0.8, 1.0), "2bp": (0.24, 0.76), "2bn": (0.24, 0.76),
    "3tp": (0.8, 1.0), "3tn": (0.8, 1.0), "3bp": (0.47, 1.0), "3bn": (0.47, 1.0),
    "sh": (0.7, 1.0),
}

# Bench timing in seconds: the sweep while the switch is on, then two off-state holds
SWEEP = (17e-6, 105e-6)
HOLDS = ((140e-6, 150e-6), (180e-6, 190e-6))

# The held voltage must reach both ends of the swing within this share of vrect
COVERAGE = 0.02


def on_resistance(time, held, fed, current, swing, vrect):
    """Worst (b - a) / i over the sweep, and the held voltage where it occurs."""
    inside = (time >= SWEEP[0]) & (time <= SWEEP[1])
    if np.count_nonzero(inside) < 10:
        raise waves.WaveError("the record holds too few points in the sweep window")
    held, fed, current = held[inside], fed[inside], current[inside]
    low, high = swing[0] * vrect, swing[1] * vrect
    if held.min() > low + COVERAGE * vrect or held.max() < high - COVERAGE * vrect:
        raise waves.WaveError(f"the sweep covers {held.min():.3f} to {held.max():.3f} V, not {low:.3f} to {high:.3f} V")
    if np.any(current <= 0):
        raise waves.WaveError("the test current is not positive throughout the sweep")
    resistance = (fed - held) / current
    if np.any(resistance < 0):
        raise waves.WaveError("the switch shows a negative drop under the test current")
    index = int(np.argmax(resistance))
    return float(resistance[index]), float(held[index])


def leakage(time, current):
    """Largest mean off-state current magnitude over the two holds, in amperes."""
    worst = 0.0
    for start, stop in HOLDS:
        worst = max(worst, abs(waves.mean(time, current, start, stop)))
    return worst


def worst(results):
    """(name, value, extra) with the largest value."""
    if not results:
        raise waves.WaveError("no switch was measured")
    return max(results, key=lambda item: item[1])


def measure(path, vrect):
    record = waves.read(path)
    resistances, leaks = [], []
    for name, swing in SWINGS.items():
        current = record[f"i(vi{name})"]
        ohm, volt = on_resistance(record.time, record[f"a{name}"], record[f"b{name}"], current, swing, vrect)
        resistances.append((name, ohm, volt))
        leaks.append((name, leakage(record.time, current), None))
    return worst(resistances), worst(leaks), resistances


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vrect = float(os.environ["SIGNOFF_VRECT"])
    (name, ohm, volt), (leaker, leak, _), every = measure(folder / "switch_ron.txt", vrect)
    for each, value, at in every:
        print(f"switch {each} worst {value:.1f} Ohm at {at:.3f} V")
    print(f"worst on-resistance in switch {name} at {volt:.3f} V, worst leakage in switch {leaker}")
    figure("ron_worst_ohm", ohm)
    figure("leak_pa", leak * 1e12)


if __name__ == "__main__":
    report.run_post(main, "switch_ron")
