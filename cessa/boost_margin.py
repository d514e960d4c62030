"""Gate drive of the boosted bottom-plate switch held on through the longest phase."""

import os
from pathlib import Path

import numpy as np

from cessa import waves
from cessa import report
from cessa.report import figure

ENDS = ("low", "high")

# The boost settles within a few hundred ns of the input edge. The drive is read this long
# after the input's rising edge and this long before its falling edge.
SETTLE = 2e-6
BEFORE_END = 0.5e-6

# the phase must last at least this long for the figures to stand
LONGEST_PHASE = 99e-6


def phase(record):
    """Rising and falling time of the single input pulse."""
    level = 0.5 * float(np.max(record["inp"]))
    if level <= 0.3:
        raise waves.WaveError("the phase input never rose")
    rises = waves.crossings(record.time, record["inp"], level, +1)
    falls = waves.crossings(record.time, record["inp"], level, -1)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise waves.WaveError(f"the input gives {len(rises)} rising and {len(falls)} falling edges, not one pulse")
    if falls[0] - rises[0] < LONGEST_PHASE:
        raise waves.WaveError(f"the phase lasts {(falls[0] - rises[0]) * 1e6:.1f} us, shorter than the longest phase")
    return rises[0], falls[0]


def held(record, end, when):
    """Gate drive over the held source, and on-resistance, at one time."""
    time = record.time
    source = waves.at(time, record[end], when)
    drive = waves.at(time, record[f"gate_{end}"], when) - source
    current = waves.at(time, record[f"i(vi{end})"], when)
    if current <= 0:
        raise waves.WaveError(f"no test current flows through the {end} switch at {when * 1e6:.1f} us")
    resistance = (waves.at(time, record[f"cf2b{end}"], when) - source) / current
    return drive, resistance


def measure(record):
    on, off = phase(record)
    results = {}
    for end in ENDS:
        start_drive, start_ohm = held(record, end, on + SETTLE)
        end_drive, end_ohm = held(record, end, off - BEFORE_END)
        if start_drive <= 0:
            raise waves.WaveError(f"the {end} switch's gate never rose above its source")
        results[end] = {
            "drive_start_v": start_drive,
            "drive_end_v": end_drive,
            "drive_kept": end_drive / start_drive,
            "ron_start_ohm": start_ohm,
            "ron_end_ohm": end_ohm,
        }
    return results


def worst(results):
    """The smallest drives and share kept, and the largest on-resistances, over both ends."""
    every = list(results.values())
    return {
        "drive_start_v": min(each["drive_start_v"] for each in every),
        "drive_end_v": min(each["drive_end_v"] for each in every),
        "drive_kept": min(each["drive_kept"] for each in every),
        "ron_start_ohm": max(each["ron_start_ohm"] for each in every),
        "ron_end_ohm": max(each["ron_end_ohm"] for each in every),
    }


def main():
    results = measure(waves.read(Path(os.environ["SIGNOFF_DIR"]) / "boost_margin.txt"))
    for end, values in results.items():
        print(f"switch at the {end} end: " + ", ".join(f"{name} {value:.4g}" for name, value in values.items()))
    for name, value in worst(results).items():
        figure(name, value)


if __name__ == "__main__":
    report.run_post(main, "boost_margin")
