"""Diode and PMOS drops of the rectifier at 2 uA, and its reverse leakage."""

import os
from pathlib import Path

import numpy as np

from cessa import waves
from cessa import report
from cessa.report import figure

DRIVE = 2e-6

# conduction counts as "at 2 uA" within this share of the drive
CONDUCTION_SHARE = 0.01

# leakage from the tail of the record, once the harvester drive is off
TAIL_SHARE = 0.1
DRIVE_OFF = 0.05 * DRIVE


def conduction_window(time, bridge_current):
    """Samples where the bridge carries the full drive (current flows out of ground into the bridge)."""
    inside = np.abs(-bridge_current - DRIVE) <= CONDUCTION_SHARE * DRIVE
    if np.count_nonzero(inside) < 2:
        raise waves.WaveError("the bridge never carried the 2 uA drive")
    return inside


def measure(record):
    time = record.time
    vp, vn, vrect = record["vp"], record["vn"], record["vrect"]
    harvester = record["i(vmp)"]
    bridge = record["i(vmg)"]

    # forward drops with vp high
    inside = conduction_window(time, bridge)
    vd = float(np.mean(-vn[inside]))
    vpmos = float(np.mean(vp[inside] - vrect[inside]))

    # reverse leakage: drive off, both terminals between 0 and vrect
    start = time[-1] - TAIL_SHARE * (time[-1] - time[0])
    tail = time >= start
    if np.max(np.abs(harvester[tail])) > DRIVE_OFF:
        raise waves.WaveError("the harvester drive is still on at the end of the record")
    if np.min(vp[tail]) < 0 or np.min(vn[tail]) < 0 or \
            np.max(vp[tail] - vrect[tail]) > 0 or np.max(vn[tail] - vrect[tail]) > 0:
        raise waves.WaveError("the terminals are not between 0 and vrect at the end of the record")
    leak = waves.mean(time, bridge, start, time[-1])

    # vp is held at vrect, so what the harvester loses flows into the bridge at vn, out of vp
    lost = -waves.mean(time, harvester, start, time[-1])
    return {
        "vd_mv": vd * 1e3,
        "vpmos_mv": vpmos * 1e3,
        "leak_na": leak * 1e9,
        "leak_harvester_na": lost * 1e9,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in measure(waves.read(folder / "rectifier_drop.txt")).items():
        figure(name, value)


if __name__ == "__main__":
    report.run_post(main, "rectifier_drop")
