from pathlib import Path

import numpy as np
import pytest

from cessa import boost_off, power_up
from cessa.waves import WaveError

CASES = Path(__file__).parent / "cases"


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


# op bench: every gate starts half on and decays to off unless told otherwise
OP_TIME = np.linspace(0, boost_off.STOP, 401)


def op_record(tmp_path, finals=None, start=0.6, stop=boost_off.STOP):
    time = np.linspace(0, stop, 401)
    columns = {"time": time}
    for gate in boost_off.GATES:
        end = (finals or {}).get(gate, 1e-5)
        columns[f"v({gate})"] = end + (start - end) * np.exp(-time / 0.2e-6)
    return write(tmp_path / "boost_off_op.txt", columns)


def test_gates_that_fall_read_near_zero(tmp_path):
    (_, volts), every = boost_off.measure_op(op_record(tmp_path))
    assert volts == pytest.approx(1e-5, abs=1e-6)
    assert len(every) == 12


def test_a_latched_gate_is_found_in_either_copy_and_order(tmp_path):
    (gate, volts), _ = boost_off.measure_op(op_record(tmp_path, {"xlow.g2bn": 1.6, "xup.g1bp": 0.3}))
    assert gate == "xlow.g2bn" and volts == pytest.approx(1.6)
    (gate, volts), _ = boost_off.measure_op(op_record(tmp_path, {"xlow.g2bn": 0.3, "xup.g1bp": 1.6}))
    assert gate == "xup.g1bp" and volts == pytest.approx(1.6)


def test_a_gate_that_is_still_falling_reads_its_highest_in_the_window(tmp_path):
    time = OP_TIME
    columns = {"time": time}
    for gate in boost_off.GATES:
        columns[f"v({gate})"] = np.full_like(time, 0.6) * np.exp(-time / 0.2e-6)
    columns["v(xup.g3bp)"] = 0.6 - 0.5 * time / time[-1]
    (gate, volts), _ = boost_off.measure_op(write(tmp_path / "slow.txt", columns))
    assert gate == "xup.g3bp" and volts == pytest.approx(0.6 - 0.5 * 8 / 10, abs=2e-3)


def test_a_start_that_missed_the_half_on_state_fails(tmp_path):
    with pytest.raises(WaveError, match="not half on"):
        boost_off.measure_op(op_record(tmp_path, start=0.0))


def test_a_short_run_fails(tmp_path):
    with pytest.raises(WaveError, match="before"):
        boost_off.measure_op(op_record(tmp_path, stop=boost_off.STOP / 2))


def test_missing_or_garbled_op_records_fail(tmp_path):
    with pytest.raises(WaveError):
        boost_off.measure_op(tmp_path / "absent.txt")
    with pytest.raises(WaveError):
        boost_off.measure_op(CASES / "boost_off_garbled.txt")
    columns = {"time": OP_TIME, "v(xup.g1bp)": np.full_like(OP_TIME, 0.6)}
    with pytest.raises(WaveError, match="no vector"):
        boost_off.measure_op(write(tmp_path / "one_gate.txt", columns))


# power bench: vdd up by 20 us, vhv from 60 to 61 us
POWER_TIME = np.linspace(0, 120e-6, 1201)


def power_record(tmp_path, vdd_at=10e-6, vhv_at=60e-6, vhv_top=2.0, gates=None, offs=None):
    time = POWER_TIME
    columns = {"time": time}
    columns["v(vdd)"] = np.interp(time, [0, vdd_at, vdd_at + 10e-6, 1], [0, 0, 1.8, 1.8])
    vhv = np.interp(time, [0, vhv_at, vhv_at + 1e-6, 1], [0, 0, vhv_top, vhv_top])
    columns["v(vhv)"] = vhv
    for pin in power_up.PINS:
        columns[f"v({pin})"] = 0.3 * vhv
    for switch in power_up.TERMINALS:
        columns[f"v(off{switch})"] = (offs or {}).get(switch, vhv)
    for switch in power_up.BOOSTED:
        columns[f"v(xsw.g{switch})"] = (gates or {}).get(switch, np.zeros_like(time))
    return write(tmp_path / "boost_off_power.txt", columns)


def test_a_quiet_power_up_reads_zero_drive(tmp_path):
    (_, volts), (_, pmos) = boost_off.measure_power(power_record(tmp_path))
    assert volts == 0.0 and pmos == 0.0


def test_a_boosted_gate_lifted_before_vhv_is_found(tmp_path):
    lifted = np.where((POWER_TIME > 20e-6) & (POWER_TIME < 60e-6), 0.9, 0.0)
    lower = np.where((POWER_TIME > 20e-6) & (POWER_TIME < 60e-6), 0.4, 0.0)
    (switch, volts), _ = boost_off.measure_power(power_record(tmp_path, gates={"3bp": lifted, "1bn": lower}))
    assert switch == "3bp" and volts == pytest.approx(0.9)
    (switch, volts), _ = boost_off.measure_power(power_record(tmp_path, gates={"3bp": lower, "1bn": lifted}))
    assert switch == "1bn" and volts == pytest.approx(0.9)


def test_a_pmos_gate_left_low_is_reported_apart(tmp_path):
    (_, volts), (switch, pmos) = boost_off.measure_power(power_record(tmp_path, offs={"2tn": np.zeros_like(POWER_TIME)}))
    assert volts == 0.0
    assert switch == "2tn" and pmos == pytest.approx(0.6)


def test_vhv_before_vdd_or_never_up_fails(tmp_path):
    with pytest.raises(WaveError, match="when vhv leaves ground"):
        boost_off.measure_power(power_record(tmp_path, vdd_at=80e-6))
    with pytest.raises(WaveError, match="never rose"):
        boost_off.measure_power(power_record(tmp_path, vhv_top=1.0))


def test_missing_or_garbled_power_records_fail(tmp_path):
    with pytest.raises(WaveError):
        boost_off.measure_power(tmp_path / "absent.txt")
    with pytest.raises(WaveError):
        boost_off.measure_power(CASES / "boost_off_garbled.txt")
