"""Phase widths and gaps, flip time, energy per flip and idle current of the phase generator."""

import itertools
import os
from pathlib import Path

import numpy as np

from cessa import waves
from cessa import report
from cessa.report import figure

ORDER = ["d1", "d2", "d3", "sh", "c3", "c2", "c1"]
ENABLES = [f"e{n}{plate}{side}" for n in (1, 2, 3) for plate in "tb" for side in "pn"] + ["esa", "esb"]

# reset of the chain after start falls, inside the energy window and outside the rest check
RESET_WINDOW = 20e-6
RESET_LATENCY = 2e-6

# d1 rises with start, and the record's samples may put it a little ahead of start's crossing
EDGE_SLACK = 1e-6

# idle current is taken this long after the last flip
IDLE_SETTLE = 50e-6
IDLE_MIN = 20e-6

# the rail counts as up this long after it reaches 98% of its final value
RAIL_SETTLE = 5e-6

def phase_table(sel):
    """(phase, enables) in flip order for one value of sel."""
    enables = {"sh": ("esa", "esb")}
    for n in (1, 2, 3):
        straight = (f"e{n}tp", f"e{n}bn")
        crossed = (f"e{n}tn", f"e{n}bp")
        enables[f"d{n}"] = crossed if sel else straight
        enables[f"c{n}"] = straight if sel else crossed
    return [(phase, enables[phase]) for phase in ORDER]


def pulses(time, values, level, start, stop):
    """(rise, fall) pairs of values above level inside [start, stop], and the counts of each edge."""
    rises = [t for t in waves.crossings(time, values, level, +1) if start <= t <= stop]
    falls = [t for t in waves.crossings(time, values, level, -1) if start <= t <= stop]
    return list(zip(rises, falls)), len(rises), len(falls)


def separation(first, second):
    """Gap between two pulses, negative when they overlap."""
    return max(second[0] - first[1], first[0] - second[1])


def measure_flip(record, level, start, stop):
    time = record.time
    sel = waves.at(time, record["sel"], start) > level
    done = [t for t in waves.crossings(time, record["done"], level, +1) if start <= t <= stop]
    if not done:
        raise waves.WaveError(f"done never rose in the flip at {start * 1e6:.1f} us")

    groups = []
    for phase, names in phase_table(sel):
        group = []
        for name in names:
            found, rises, falls = pulses(time, record[name], level, start - EDGE_SLACK, stop)
            if len(found) != 1 or rises != 1 or falls != 1:
                raise waves.WaveError(f"{name} gives {rises} rising and {falls} falling edges "
                                      f"in the flip at {start * 1e6:.1f} us, not one pulse")
            group.append(found[0])
        groups.append((phase, group))

    # every switch once per flip: no enable outside the table may pulse
    used = {name for _, names in phase_table(sel) for name in names}
    if used != set(ENABLES):
        raise waves.WaveError("the phase table does not use every enable")

    firsts = [min(pulse[0] for pulse in group) for _, group in groups]
    if firsts != sorted(firsts):
        raise waves.WaveError(f"the phases of the flip at {start * 1e6:.1f} us run out of order")

    widths = [pulse[1] - pulse[0] for _, group in groups for pulse in group]
    gaps = [separation(a, b)
            for (_, group_a), (_, group_b) in itertools.combinations(groups, 2)
            for a in group_a for b in group_b]
    neighbour_gaps = [separation(a, b)
                      for (_, group_a), (_, group_b) in zip(groups, groups[1:])
                      for a in group_a for b in group_b]

    # energy: the flip up to done, and the reset after start falls
    current = record["i(vmeas)"]
    power = record["vdd"] * current
    energy = waves.mean(time, power, start, done[0]) * (done[0] - start)
    reset_end = min(stop + RESET_WINDOW, time[-1])
    energy += waves.mean(time, power, stop, reset_end) * (reset_end - stop)
    return {
        "widths": widths,
        "gaps": gaps,
        "neighbour_gaps": neighbour_gaps,
        "flip": done[0] - start,
        "energy": energy,
    }


def rest_violations(record, level, up, starts, stops):
    """Enables (and done) that are high while start is low, once the rail is up."""
    time = record.time
    quiet = (time >= up) & (record["start"] < level)
    for stop in stops:
        quiet &= ~((time >= stop) & (time < stop + RESET_LATENCY))
    return sum(1 for name in ENABLES + ["done"] if np.any(record[name][quiet] > level))


def measure(record):
    time = record.time
    rail = record["vdd"]
    final = float(rail[-1])
    level = final / 2
    reached = np.nonzero(rail >= 0.98 * final)[0]
    if final <= 0 or reached.size == 0:
        raise waves.WaveError("the control rail never came up")
    up = time[reached[0]] + RAIL_SETTLE

    starts = [t for t in waves.crossings(time, record["start"], level, +1) if t >= up]
    stops = [t for t in waves.crossings(time, record["start"], level, -1) if t >= up]
    if not starts:
        raise waves.WaveError("start never rose")
    flips = []
    for start in starts:
        later = [t for t in stops if t > start]
        if not later:
            raise waves.WaveError(f"start never fell after {start * 1e6:.1f} us")
        flips.append(measure_flip(record, level, start, later[0]))

    idle_start = stops[-1] + IDLE_SETTLE
    if time[-1] - idle_start < IDLE_MIN or starts[-1] > stops[-1]:
        raise waves.WaveError("the record leaves no idle time after the last flip")
    idle = waves.mean(time, record["i(vmeas)"], idle_start, time[-1])

    widths = [w for flip in flips for w in flip["widths"]]
    gaps = [g for flip in flips for g in flip["gaps"]]
    neighbour_gaps = [g for flip in flips for g in flip["neighbour_gaps"]]
    return {
        "phase_min_us": min(widths) * 1e6,
        "phase_max_us": max(widths) * 1e6,
        "phase_mean_us": float(np.mean(widths)) * 1e6,
        "gap_min_us": min(gaps) * 1e6,
        "gap_max_us": max(neighbour_gaps) * 1e6,
        "flip_us": max(flip["flip"] for flip in flips) * 1e6,
        "energy_nj": max(flip["energy"] for flip in flips) * 1e9,
        "idle_na": idle * 1e9,
        "rest_violations": rest_violations(record, level, up, starts, stops),
        "flips": len(flips),
    }


def bias_current(record):
    """izcd while the first flip runs, in amperes; the tails are copies of the same core."""
    time = record.time
    level = float(record["vdd"][-1]) / 2
    starts = waves.crossings(time, record["start"], level, +1)
    dones = [t for t in waves.crossings(time, record["done"], level, +1) if starts and t > starts[0]]
    if not starts or not dones:
        raise waves.WaveError("no complete flip to read izcd in")
    izcd = waves.mean(time, record["i(vmz)"], starts[0], dones[0])
    if izcd <= 0:
        raise waves.WaveError(f"izcd reads {izcd:g} A, not positive")
    return izcd


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = waves.read(folder / "phase_timing.txt")
    for name, value in measure(record).items():
        figure(name, value)
    figure("izcd_na", bias_current(record) * 1e9)


if __name__ == "__main__":
    report.run_post(main, "phase_timing")
