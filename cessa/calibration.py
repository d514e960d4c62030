"""Clock cycles from the release of reset to cal_done, and the trim code found."""

import os
import sys
from pathlib import Path

from . import waves
from .report import figure
from .waves import WaveError


def cycles_to_done(record, level):
    """Rising clock edges after the release of reset, up to and including the one that raised cal_done."""
    time = record.time
    releases = waves.crossings(time, record["rst_n"], level, +1)
    dones = waves.crossings(time, record["cal_done"], level, +1)
    if not releases:
        raise WaveError("reset is never released")
    dones = [done for done in dones if done > releases[0]]
    if not dones:
        raise WaveError("cal_done never rises after reset")
    edges = [edge for edge in waves.crossings(time, record["clk"], level, +1) if releases[0] < edge <= dones[0]]
    return len(edges)


def code(record, level, names, when):
    """The binary code on the named nodes (most significant first) at a time."""
    value = 0
    for name in names:
        value = 2 * value + int(waves.at(record.time, record[name], when) > level)
    return value


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    record = waves.read(folder / "calibration.txt")
    figure("cycles", cycles_to_done(record, level))
    names = [f"xdut.xcontrol.xsense.trim{bit}" for bit in range(4, -1, -1)]
    figure("trim_code", code(record, level, names, record.time[-1]))
    starts = waves.crossings(record.time, record["xdut.xcontrol.start"], level, +1)
    figure("flips_during_calibration", len(starts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
