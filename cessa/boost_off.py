"""Off state of the boosted bottom-plate switches: from a half-on start, and while vhv rises after vdd.

Usage: python3 -m cessa.boost_off op|power
"""

import os
import sys
from pathlib import Path

import numpy as np

from cessa import power_up, waves
from cessa import report
from cessa.report import figure

COPIES = ("up", "low")
GATES = tuple(f"x{copy}.g{switch}" for copy in COPIES for switch in power_up.BOOSTED)

# The op bench starts every boosted gate here, and runs this long
HALF_ON = 0.6
START_TOLERANCE = 0.05
STOP = 10e-6

# the final gate voltage is the largest over this last stretch of the run
FINAL_WINDOW = 2e-6

# vdd must be up before vhv leaves ground, and vhv must end near its rail
VDD_UP = 1.0
VHV_LEAVES = 0.1
VHV_END = 1.5


def final_gates(record):
    """(gate, volts): the largest voltage of each boosted gate over the end of the run, once each started half on."""
    time = record.time
    if time[-1] < STOP * 0.99:
        raise waves.WaveError(f"the run ends at {time[-1] * 1e6:.1f} us, before {STOP * 1e6:.0f} us")
    window = time >= time[-1] - FINAL_WINDOW
    found = []
    for gate in GATES:
        values = record[gate]
        if abs(values[0] - HALF_ON) > START_TOLERANCE:
            raise waves.WaveError(f"{gate} starts at {values[0]:.3f} V, not half on at {HALF_ON} V")
        found.append((gate, float(np.max(values[window]))))
    return found


def measure_op(path):
    every = final_gates(waves.read(path))
    return max(every, key=lambda item: item[1]), every


def boost_drive(record):
    """(switch, volts): the largest gate drive of a boosted NMOS over its lower terminal."""
    found = []
    for switch in power_up.BOOSTED:
        first, second = power_up.TERMINALS[switch]
        found.append((switch, power_up.nmos_drive(record[f"xsw.g{switch}"], record[first], record[second])))
    return max(found, key=lambda item: item[1])


def pmos_drive(record):
    """(switch, volts): the largest drive of a PMOS below the higher of its terminals."""
    found = []
    for switch, (first, second) in power_up.TERMINALS.items():
        found.append((switch, power_up.pmos_drive(record[f"off{switch}"], record[first], record[second])))
    return max(found, key=lambda item: item[1])


def check_sequence(record):
    """vdd is up before vhv leaves ground, and vhv reaches its rail."""
    vhv = record["vhv"]
    rising = np.nonzero(vhv > VHV_LEAVES)[0]
    if rising.size == 0 or np.max(vhv) < VHV_END:
        raise waves.WaveError(f"vhv never rose above {VHV_END} V")
    vdd = record["vdd"][rising[0]]
    if vdd < VDD_UP:
        raise waves.WaveError(f"vdd is only {vdd:.2f} V when vhv leaves ground")


def measure_power(path):
    record = waves.read(path)
    check_sequence(record)
    return boost_drive(record), pmos_drive(record)


def op():
    (gate, volts), every = measure_op(Path(os.environ["SIGNOFF_DIR"]) / "boost_off_op.txt")
    print("final gate voltages: " + ", ".join(f"{name} {value:.4g}" for name, value in every))
    print(f"highest on {gate}")
    figure("gate_final_v", volts)


def power():
    (switch, volts), (pmos, pmos_volts) = measure_power(Path(os.environ["SIGNOFF_DIR"]) / "boost_off_power.txt")
    print(f"largest boosted gate drive on {switch}, largest PMOS drive on {pmos}")
    figure("boost_drive_max_v", volts)
    figure("pmos_drive_max_v", pmos_volts)


MODES = {"op": op, "power": power}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        sys.exit(f"usage: python3 -m cessa.boost_off {'|'.join(MODES)}")
    report.run_post(MODES[sys.argv[1]], f"boost_off {sys.argv[1]}")
