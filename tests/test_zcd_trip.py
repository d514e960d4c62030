import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cessa import waves, zcd_trip

CASES = Path(__file__).parent / "cases"
VDD = 1.8

# the bench's vn drive, in ms and V
DRIVE = [(0, -0.03), (0.4, -0.03), (3.4, 0.03), (6.4, -0.03), (6.6, -0.22), (6.8, -0.22),
         (9.8, -0.1), (9.9, -0.3), (10.3, -0.3), (11.8, 0), (12, -0.06),
         (12.3, -0.02), (14.3, 0.02), (14.5, -0.06), (14.8, -0.02), (16.8, 0.02), (17, -0.06),
         (17.3, -0.02), (19.3, 0.02), (19.5, -0.06), (19.8, -0.02), (21.8, 0.02), (22, -0.06),
         (22.3, -0.06), (27.3, 0.14), (27.55, -0.06), (27.85, -0.06), (32.85, 0.14), (33.1, -0.06)]
CODES = [(0, 16), (12.05, 14), (14.55, 15), (17.05, 17), (19.55, 18), (22.05, 0), (27.6, 31)]
RATIO = [(0, 0), (6.7, 1), (12.0, 0)]


def threshold(code, ratio, zero=1.0e-3, lsb=1.8e-3, shift=-0.140):
    return zero - lsb * (code - 16) + ratio * shift


def steps(time, schedule):
    values = np.zeros_like(time)
    for start, value in schedule:
        values[time >= start * 1e-3] = value
    return values


def record(delay=30e-6, lsb=1.8e-3, stop=33.1, codes=CODES, rest=80e-9, drop=None):
    time = np.arange(0, stop * 1e-3, 1e-6)
    vn = np.interp(time, [t * 1e-3 for t, _ in DRIVE], [v for _, v in DRIVE])
    code = steps(time, codes)
    ratio = steps(time, RATIO)
    seen = np.interp(time - delay, time, vn)
    cmp = np.where(seen > threshold(code, ratio, lsb=lsb), VDD, 0.0)
    hold = (vn < -0.28) & (ratio > 0)
    columns = {
        "time": time,
        "vdda": np.full_like(time, VDD),
        "vn": vn,
        "cmp": cmp,
        "ratio": ratio * VDD,
        "cal": np.zeros_like(time),
        "i(vsupz)": np.where(hold, -rest, -60e-9),
    }
    for bit in range(5):
        columns[f"t{bit}"] = ((code.astype(int) >> bit) & 1) * VDD
    for name in drop or ():
        del columns[name]
    return waves.Waves(columns)


def test_stepped_known_answers():
    result = zcd_trip.stepped(record())
    # a 30 us delay reads 0.6 mV late on the 20 mV/ms ramps and 1.2 mV on the 40 mV/ms ones
    assert result["trip_mv"] == pytest.approx(1.0 + 0.6, abs=0.02)
    assert result["trip_fall_mv"] == pytest.approx(1.0 - 0.6, abs=0.02)
    assert result["trip_op_mv"] == pytest.approx(-139.0 + 1.2, abs=0.03)
    assert result["lsb_mv"] == pytest.approx(1.8, abs=0.01)
    assert result["range_mv"] == pytest.approx(31 * 1.8, abs=0.05)
    # the fast ramp is read against the slow trip, which itself sits 1.2 mV late
    assert result["delay_us"] == pytest.approx(30 * (1 - 40 / 200), abs=0.5)
    assert result["zcd_na"] == pytest.approx(80, abs=0.5)


def test_reversed_trim_shows_as_negative_step():
    result = zcd_trip.stepped(record(lsb=-1.8e-3))
    assert result["lsb_mv"] == pytest.approx(-1.8, abs=0.01)
    assert result["range_mv"] == pytest.approx(-31 * 1.8, abs=0.05)


def test_delay_scales():
    short = zcd_trip.stepped(record(delay=10e-6))["delay_us"]
    long = zcd_trip.stepped(record(delay=50e-6))["delay_us"]
    assert short == pytest.approx(8, abs=0.5)
    assert long == pytest.approx(40, abs=0.5)


def test_trimmed_run():
    result = zcd_trip.trimmed(record(stop=9.8, codes=[(0, 21)]))
    assert result["trim_code"] == 21
    assert result["trip_trimmed_mv"] == pytest.approx(1.0 - 5 * 1.8 + 0.6, abs=0.02)
    assert result["trip_op_trimmed_mv"] == pytest.approx(1.0 - 5 * 1.8 - 140 + 1.2, abs=0.03)


def test_trimmed_run_with_two_codes_fails():
    with pytest.raises(waves.WaveError):
        zcd_trip.trimmed(record(stop=9.8, codes=[(0, 21), (5.0, 22)]))


def test_cut_record_fails():
    # stops before the end codes are stepped
    with pytest.raises(waves.WaveError):
        zcd_trip.stepped(record(stop=20.0))


def test_missing_column_fails():
    with pytest.raises(waves.WaveError):
        zcd_trip.stepped(record(drop=["i(vsupz)"]))


def test_comparator_that_never_moves_fails():
    dead = record()
    dead.columns["cmp"] = np.zeros_like(dead.time)
    with pytest.raises(waves.WaveError):
        zcd_trip.stepped(dead)


def test_garbled_file_fails():
    with pytest.raises(waves.WaveError):
        waves.read(CASES / "zcd_trip_garbled.txt")


def test_missing_files_exit_nonzero(tmp_path):
    shutil.copy(CASES / "zcd_trip_garbled.txt", tmp_path / "zcd_trip.txt")
    for folder in (tmp_path, tmp_path / "empty"):
        run = subprocess.run([sys.executable, "-m", "cessa.zcd_trip"], capture_output=True, text=True,
                             env={"SIGNOFF_DIR": str(folder), "PATH": ""},
                             cwd=Path(__file__).parent.parent)
        assert run.returncode != 0
        assert "=" not in run.stdout
