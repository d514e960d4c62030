import numpy as np
import pytest

from cessa import circuit, conditions
from cessa.waves import WaveError, Waves


def test_first_load_takes_the_harvested_current():
    load = circuit.first_load(3.3, 0.68)
    assert 2e6 < load < 20e6
    assert circuit.first_load(3.3, 0.60) > load
    assert circuit.first_load(5.0, 0.68) > load


def test_clock_edges_are_20_ns():
    width = 2.2 / conditions.EDGE_SHARPNESS / (2 * np.pi / conditions.CLOCK_PERIOD)
    assert width == pytest.approx(20e-9, rel=1e-6)
