"""Gate drive and pin current of the flip switches while vdd ramps up with vrect charged."""

import os
from pathlib import Path

import numpy as np

from cessa import waves
from cessa import report
from cessa.report import figure

PINS = ("vp", "vn", "cf1t", "cf1b", "cf2t", "cf2b", "cf3t", "cf3b")

# switch: its two terminals
TERMINALS = {f"{n}{plate}{side}": (f"cf{n}{plate}", f"v{side}") for n in (1, 2, 3) for plate in "tb" for side in "pn"}
TERMINALS |= {"sa": ("vp", "vn"), "sb": ("vn", "vp")}
BOOSTED = tuple(f"{n}b{side}" for n in (1, 2, 3) for side in "pn")


def pmos_drive(gate, first, second):
    """How far a PMOS gate dropped below the higher terminal, never below 0."""
    return float(max(0.0, np.max(np.maximum(first, second) - gate)))


def nmos_drive(gate, first, second):
    """How far an NMOS gate rose above the lower terminal, never below 0."""
    return float(max(0.0, np.max(gate - np.minimum(first, second))))


def drives(record):
    """(device, volts) for every PMOS gate on an off pin and every boosted NMOS gate."""
    found = []
    for switch, (first, second) in TERMINALS.items():
        a, b = record[first], record[second]
        found.append((f"{switch} PMOS", pmos_drive(record[f"off{switch}"], a, b)))
        if switch in BOOSTED:
            found.append((f"{switch} NMOS", nmos_drive(record[f"xsw.g{switch}"], a, b)))
    return found


def pin_current(record):
    """(pin, amperes) with the largest current magnitude drawn through a pin."""
    peaks = [(pin, float(np.max(np.abs(record[f"i(vm{pin})"])))) for pin in PINS]
    return max(peaks, key=lambda item: item[1])


def measure(path):
    record = waves.read(path)
    if np.max(record["vdd"]) < 1.0:
        raise waves.WaveError("vdd never ramped above 1 V")
    every = drives(record)
    return max(every, key=lambda item: item[1]), pin_current(record)


def main():
    (device, volts), (pin, amperes) = measure(Path(os.environ["SIGNOFF_DIR"]) / "power_up.txt")
    print(f"largest gate drive on {device}, largest current on pin {pin}")
    figure("sw_on_max_v", volts)
    figure("sw_leak_ua", amperes * 1e6)


if __name__ == "__main__":
    report.run_post(main, "power_up")
