from pathlib import Path

import numpy as np
import pytest

from cessa import power_up
from cessa.waves import WaveError

CASES = Path(__file__).parent / "cases"
TIME = np.linspace(0, 100e-6, 101)


def test_pmos_drive_counts_only_a_gate_below_the_higher_terminal():
    high, low = np.full_like(TIME, 5.0), np.full_like(TIME, 1.0)
    gate = np.where(TIME > 50e-6, 3.8, 5.0)
    assert power_up.pmos_drive(gate, high, low) == pytest.approx(1.2)
    assert power_up.pmos_drive(gate, low, high) == pytest.approx(1.2)
    assert power_up.pmos_drive(np.full_like(TIME, 5.0), high, low) == 0.0


def test_nmos_drive_counts_only_a_gate_above_the_lower_terminal():
    high, low = np.full_like(TIME, 3.0), np.full_like(TIME, 1.0)
    gate = np.where(TIME > 50e-6, 1.7, 0.0)
    assert power_up.nmos_drive(gate, high, low) == pytest.approx(0.7)
    assert power_up.nmos_drive(gate, low, high) == pytest.approx(0.7)
    assert power_up.nmos_drive(np.zeros_like(TIME), high, low) == 0.0


def record(tmp_path, drive=None, spike=None):
    columns = {"time": TIME, "v(vdd)": np.linspace(0, 1.8, TIME.size)}
    levels = {"vp": 5.0, "vn": 0.0, "cf1t": 5.0, "cf1b": 1.4, "cf2t": 5.0, "cf2b": 2.6, "cf3t": 5.0, "cf3b": 3.8}
    for pin, level in levels.items():
        columns[f"v({pin})"] = np.full_like(TIME, level)
        columns[f"i(vm{pin})"] = np.full_like(TIME, 1e-12)
    for switch in power_up.TERMINALS:
        columns[f"v(off{switch})"] = np.full_like(TIME, 5.0)
    for switch in power_up.BOOSTED:
        columns[f"v(xsw.g{switch})"] = np.zeros_like(TIME)
    if drive:
        name, values = drive
        columns[name] = values
    if spike:
        pin, amperes = spike
        columns[f"i(vm{pin})"] = np.where(TIME > 60e-6, amperes, 1e-12)
    path = tmp_path / "power_up.txt"
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


def test_quiet_power_up_reads_zero(tmp_path):
    (_, volts), (_, amperes) = power_up.measure(record(tmp_path))
    assert volts == 0.0
    assert amperes == pytest.approx(1e-12)


def test_a_boosted_gate_that_rises_is_found(tmp_path):
    gate = np.where(TIME > 30e-6, 2.5, 0.0)
    (device, volts), _ = power_up.measure(record(tmp_path, drive=("v(xsw.g2bn)", gate)))
    assert device == "2bn NMOS" and volts == pytest.approx(2.5)


def test_a_short_gate_that_drops_is_found(tmp_path):
    gate = np.where(TIME > 30e-6, 3.9, 5.0)
    (device, volts), _ = power_up.measure(record(tmp_path, drive=("v(offsb)", gate)))
    assert device == "sb PMOS" and volts == pytest.approx(1.1)


def test_pin_current_takes_the_largest_magnitude_of_either_sign(tmp_path):
    _, (pin, amperes) = power_up.measure(record(tmp_path, spike=("cf2b", -3e-4)))
    assert pin == "cf2b" and amperes == pytest.approx(3e-4)


def test_missing_or_empty_records_fail(tmp_path):
    with pytest.raises(WaveError):
        power_up.measure(tmp_path / "absent.txt")
    with pytest.raises(WaveError):
        power_up.measure(CASES / "power_up_header_only.txt")
