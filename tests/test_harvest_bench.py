import numpy as np
import pytest

from cessa import harvest_bench
from cessa.waves import WaveError, Waves


def test_first_load_takes_the_harvested_current():
    load = harvest_bench.first_load(3.3, 0.68)
    assert 2e6 < load < 20e6
    assert harvest_bench.first_load(3.3, 0.60) > load
    assert harvest_bench.first_load(5.0, 0.68) > load


def test_next_load_holds_vrect_from_the_storage_charge():
    time = np.linspace(0, 20e-3, 2001)
    # 1 uA flows into the load while vrect rises at 0.1 V/s: the storage takes 0.21 uA more
    vrect = 3.3 + 0.1 * time
    record = Waves({"time": time, "vrect": vrect})
    load = harvest_bench.next_load(record, 0.0, 20e-3, 3.301e6)
    mean = 3.3 + 0.1 * 10e-3
    expected = mean / (mean / 3.301e6 + harvest_bench.STORAGE_CAPACITANCE * 0.1)
    assert load == pytest.approx(expected, rel=1e-6)
    assert load < 3.301e6


def test_next_load_fails_when_storage_drains_faster_than_the_load():
    time = np.linspace(0, 20e-3, 2001)
    record = Waves({"time": time, "vrect": 3.3 - 100 * time})
    with pytest.raises(WaveError):
        harvest_bench.next_load(record, 0.0, 20e-3, 5e6)


def test_clock_edges_are_20_ns():
    width = 2.2 / harvest_bench.EDGE_SHARPNESS / (2 * np.pi / harvest_bench.CLOCK_PERIOD)
    assert width == pytest.approx(20e-9, rel=1e-6)
