import numpy as np
import pytest

from cessa import calibration
from cessa.waves import WaveError, Waves

PERIOD = 30.5e-6


def record(release=100e-6, done_after=53, stop=2e-3, code=(1, 0, 1, 1, 0)):
    time = np.arange(0, stop, 0.5e-6)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    rst_n = np.where(time > release, 1.8, 0.0)
    first_edge = (np.floor(release / PERIOD) + 1) * PERIOD
    done_time = first_edge + (done_after - 1) * PERIOD + 1e-6
    cal_done = np.where(time > done_time, 1.8, 0.0)
    columns = {"time": time, "clk": clock, "rst_n": rst_n, "cal_done": cal_done}
    for bit, level in zip(range(4, -1, -1), code):
        columns[f"xdut.xcontrol.xsense.trim{bit}"] = np.full_like(time, 1.8 * level)
    return Waves(columns)


def test_counts_clock_edges_from_release_to_done():
    assert calibration.cycles_to_done(record(done_after=53), 0.9) == 53
    assert calibration.cycles_to_done(record(done_after=27), 0.9) == 27


def test_reads_the_code_most_significant_bit_first():
    rec = record(code=(1, 0, 1, 1, 0))
    names = [f"xdut.xcontrol.xsense.trim{bit}" for bit in range(4, -1, -1)]
    assert calibration.code(rec, 0.9, names, rec.time[-1]) == 22
    rec = record(code=(0, 1, 1, 0, 1))
    assert calibration.code(rec, 0.9, names, rec.time[-1]) == 13


def test_no_release_or_no_done_fails():
    rec = record(release=5e-3)
    with pytest.raises(WaveError):
        calibration.cycles_to_done(rec, 0.9)
    rec = record(done_after=200)
    with pytest.raises(WaveError):
        calibration.cycles_to_done(rec, 0.9)
