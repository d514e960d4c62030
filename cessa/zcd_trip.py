"""Comparator trip points, trim step, delay and rest current from the zcd_trip bench."""

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cessa import waves
from cessa import report
from cessa.report import figure

BITS = ("t0", "t1", "t2", "t3", "t4")

# vn slopes that tell the bench's ramps apart, in V/s (the slow ramps run at 20 to 40, the
# delay ramp at 200, and the ratio and code changes happen with vn held)
SLOW = (5.0, 80.0)
FAST = 120.0

NEAR_CODES = (14, 15, 16, 17, 18)
END_CODES = (0, 31)


@dataclass
class Trip:
    time: float
    level: float
    code: int
    ratio: int
    slope: float
    rising: bool


def _logic(record, name, when, half):
    return int(waves.at(record.time, record[name], when) > half)


def _slope(time, values, when, span=20e-6):
    start = max(time[0], when - span)
    stop = min(time[-1], when + span)
    if stop <= start:
        raise waves.WaveError(f"no record around {when:g} s")
    return (waves.at(time, values, stop) - waves.at(time, values, start)) / (stop - start)


def trips(record):
    """Every crossing of cmp through half the supply, with vn, the code and the ratio there."""
    time = record.time
    supply = record["vdda"]
    half = 0.5 * float(np.median(supply))
    if half <= 0.3:
        raise waves.WaveError(f"the supply reads {2 * half:g} V")
    found = []
    for direction in (1, -1):
        for when in waves.crossings(time, record["cmp"], half, direction):
            code = sum(_logic(record, name, when, half) << bit for bit, name in enumerate(BITS))
            found.append(Trip(
                time=when,
                level=waves.at(time, record["vn"], when),
                code=code,
                ratio=_logic(record, "ratio", when, half),
                slope=_slope(time, record["vn"], when),
                rising=direction > 0,
            ))
    return sorted(found, key=lambda trip: trip.time)


def _one(found, what, **match):
    """The single trip that fits, or an error naming what was looked for."""
    slow = match.pop("slow", None)
    chosen = [trip for trip in found if all(getattr(trip, key) == value for key, value in match.items())]
    if slow is True:
        chosen = [trip for trip in chosen if SLOW[0] <= abs(trip.slope) <= SLOW[1]]
    elif slow is False:
        chosen = [trip for trip in chosen if abs(trip.slope) >= FAST]
    if len(chosen) != 1:
        raise waves.WaveError(f"{what}: found {len(chosen)} matching cmp edges, expected one")
    trip = chosen[0]
    if slow is not False and (trip.slope > 0) != trip.rising:
        raise waves.WaveError(f"{what}: cmp moved against the input at {trip.time:g} s")
    return trip


def stepped(record):
    """Figures from the stepped-code run."""
    found = trips(record)
    rising = {}
    for code in NEAR_CODES + END_CODES:
        rising[code] = _one(found, f"rising trip at ratio 0, code {code}", code=code, ratio=0,
                            rising=True, slow=True).level
    falling = _one(found, "falling trip at ratio 0, code 16", code=16, ratio=0, rising=False, slow=True)
    operating = _one(found, "rising trip at ratio 1, code 16", code=16, ratio=1, rising=True, slow=True)
    fast = _one(found, "fast rising edge at ratio 1", code=16, ratio=1, rising=True, slow=False)

    crossed = [when for when in waves.crossings(record.time, record["vn"], operating.level, 1)
               if when <= fast.time]
    if not crossed:
        raise waves.WaveError("vn never reached the operating threshold before the fast edge")
    delay = fast.time - crossed[-1]

    return {
        "trip_mv": 1e3 * rising[16],
        "trip_fall_mv": 1e3 * falling.level,
        "trip_op_mv": 1e3 * operating.level,
        "op_shift_mv": 1e3 * (operating.level - rising[16]),
        "lsb_mv": 1e3 * (rising[14] - rising[18]) / 4,
        "range_mv": 1e3 * (rising[0] - rising[31]),
        "delay_us": 1e6 * delay,
        "zcd_na": 1e9 * rest_current(record),
    }


def rest_current(record, level=-0.28, least=200e-6):
    """Mean supply current over the second half of the hold with vn below level at ratio 1."""
    time = record.time
    below = (record["vn"] < level) & (record["ratio"] > 0.5 * float(np.median(record["vdda"])))
    edges = np.flatnonzero(np.diff(below.astype(int)))
    if not below.any() or len(edges) < 2 or below[0] or below[-1]:
        raise waves.WaveError(f"no single hold with vn below {level} V at ratio 1")
    start, stop = time[edges[0] + 1], time[edges[1]]
    if len(edges) != 2 or stop - start < least:
        raise waves.WaveError(f"the hold below {level} V is not one stretch of {least * 1e6:g} us or more")
    return -waves.mean(time, record["i(vsupz)"], (start + stop) / 2, stop)


def trimmed(record):
    """Figures from the run at the code that the search found."""
    found = trips(record)
    codes = {trip.code for trip in found}
    if len(codes) != 1:
        raise waves.WaveError(f"the trimmed run shows codes {sorted(codes)}, expected one")
    code = codes.pop()
    zero = _one(found, "rising trip at ratio 0, trimmed", ratio=0, rising=True, slow=True)
    operating = _one(found, "rising trip at ratio 1, trimmed", ratio=1, rising=True, slow=True)
    return {
        "trim_code": code,
        "trip_trimmed_mv": 1e3 * zero.level,
        "trip_op_trimmed_mv": 1e3 * operating.level,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    folder = Path(folder)
    results = stepped(waves.read(folder / "zcd_trip.txt"))
    results.update(trimmed(waves.read(folder / "zcd_trim.txt")))
    for name, value in results.items():
        figure(name, waves.finite(float(value), name))


if __name__ == "__main__":
    report.run_post(main, "zcd_trip")
