from pathlib import Path

import numpy as np
import pytest

from cessa import driver_edge
from cessa.waves import WaveError

CASES = Path(__file__).parent / "cases"
VHV = 3.3


def trapezoid(time, rise, fall, start=45e-6, width=20e-6):
    """0 to VHV pulse with linear edges of the given full durations."""
    return np.interp(time, [0, start, start + rise, start + width, start + width + fall, 1], [0, 0, VHV, VHV, 0, 0])


TIME = np.linspace(0, 90e-6, 90001)


def test_edges_are_eighty_percent_of_a_linear_ramp():
    rises, falls = driver_edge.edges(TIME, trapezoid(TIME, 1e-6, 0.25e-6), VHV)
    assert rises == [pytest.approx(0.8e-6, rel=0.01)]
    assert falls == [pytest.approx(0.2e-6, rel=0.01)]


def test_worst_edge_in_either_order_and_either_direction():
    slow_rise = trapezoid(TIME, 0.5e-6, 0.1e-6)
    slow_fall = trapezoid(TIME, 0.1e-6, 0.3e-6)
    for signals in ({"on": slow_rise, "off": slow_fall}, {"off": slow_fall, "on": slow_rise}):
        name, seconds = driver_edge.worst_edge(TIME, signals, VHV)
        assert name == "on" and seconds == pytest.approx(0.4e-6, rel=0.01)
    name, seconds = driver_edge.worst_edge(TIME, {"off": trapezoid(TIME, 0.1e-6, 0.6e-6)}, VHV)
    assert seconds == pytest.approx(0.48e-6, rel=0.01)


def test_a_signal_that_never_falls_fails():
    stuck = np.interp(TIME, [0, 45e-6, 46e-6, 1], [0, 0, VHV, VHV])
    with pytest.raises(WaveError):
        driver_edge.worst_edge(TIME, {"on": stuck}, VHV)


def test_energy_is_charge_times_rail():
    current = np.where((TIME > 50e-6) & (TIME < 60e-6), 1e-6, 0.0)
    joules = driver_edge.energy(TIME, [current, current], VHV, driver_edge.CYCLE)
    assert joules == pytest.approx(2 * 10e-12 * VHV, rel=0.01)


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(WaveError):
        driver_edge.measure(tmp_path / "absent.txt")
    with pytest.raises(WaveError):
        driver_edge.measure(CASES / "driver_edge_short_row.txt")
