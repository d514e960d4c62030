import numpy as np
import pytest

from cessa import boost_margin, waves
from cessa.waves import WaveError

US = 1e-6
TIME = np.arange(0, 115 * US, 0.1 * US)
VDD = 1.8


def record(low=(1.8, 1.6, 80.0), high=(1.7, 1.7, 90.0), on=5 * US, width=100 * US, current=10e-6):
    """low, high: (drive at the start, drive at the end, on-resistance) of each switch."""
    pulse = np.interp(TIME, [0, on, on + 20e-9, on + width, on + width + 20e-9, 1], [0, 0, VDD, VDD, 0, 0])
    columns = {"time": TIME, "inp": pulse}
    for end, source, (start_drive, end_drive, ohm) in (("low", 0.48, low), ("high", 1.52, high)):
        inside = (TIME >= on) & (TIME <= on + width)
        share = np.clip((TIME - on) / width, 0, 1)
        columns[end] = np.full_like(TIME, source)
        columns[f"gate_{end}"] = source + np.where(inside, start_drive + (end_drive - start_drive) * share, -source)
        columns[f"i(vi{end})"] = np.full_like(TIME, current)
        columns[f"cf2b{end}"] = source + current * np.where(inside, ohm, 5e3)
    return waves.Waves(columns)


def test_drive_and_resistance_of_a_known_record():
    results = boost_margin.measure(record())
    assert results["low"]["drive_start_v"] == pytest.approx(1.8 - 0.2 * 2 / 100, abs=1e-3)
    assert results["low"]["drive_end_v"] == pytest.approx(1.6 + 0.2 * 0.5 / 100, abs=1e-3)
    assert results["low"]["drive_kept"] == pytest.approx(1.601 / 1.796, abs=1e-3)
    assert results["high"]["drive_kept"] == pytest.approx(1.0, abs=1e-6)
    assert results["low"]["ron_end_ohm"] == pytest.approx(80.0, rel=1e-6)
    assert results["high"]["ron_start_ohm"] == pytest.approx(90.0, rel=1e-6)


def test_worst_takes_the_weaker_end_in_either_order():
    one = boost_margin.worst(boost_margin.measure(record(low=(1.8, 1.5, 80.0), high=(1.7, 1.7, 120.0))))
    other = boost_margin.worst(boost_margin.measure(record(low=(1.7, 1.7, 120.0), high=(1.8, 1.5, 80.0))))
    for found in (one, other):
        assert found["drive_kept"] == pytest.approx(1.5 / 1.8, abs=5e-3)
        assert found["drive_end_v"] == pytest.approx(1.5, abs=5e-3)
        assert found["ron_end_ohm"] == pytest.approx(120.0)
        assert found["drive_start_v"] == pytest.approx(1.7, abs=1e-6)


def test_a_short_phase_fails():
    with pytest.raises(WaveError, match="shorter than the longest phase"):
        boost_margin.measure(record(width=50 * US))


def test_a_gate_that_never_rises_fails():
    with pytest.raises(WaveError, match="never rose"):
        boost_margin.measure(record(low=(-0.1, -0.1, 80.0)))


def test_a_missing_probe_fails():
    data = record()
    del data.columns["gate_high"]
    with pytest.raises(WaveError, match="no vector gate_high"):
        boost_margin.measure(data)


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "boost_margin.txt"
    path.write_text(" time v(inp)\n 0 0\n 1e-6 x\n")
    with pytest.raises(WaveError):
        waves.read(path)
