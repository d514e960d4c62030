import numpy as np
import pytest

from cessa import power
from cessa.waves import WaveError


def test_idle_plus_two_flips_over_the_period():
    time = np.linspace(0, 10e-3, 100001)
    values = np.full_like(time, 200e-9)
    values[(time >= 4e-3) & (time < 4.5e-3)] += 2e-6  # 1 nJ of extra energy in the flip
    mean, idle, extra = power.period_power(time, values, [(0.5e-3, 3.9e-3), (5e-3, 9.9e-3)], (3.9e-3, 5e-3), 45.45e-3)
    assert idle == pytest.approx(200e-9, rel=1e-6)
    assert extra == pytest.approx(1e-9, rel=1e-3)
    assert mean == pytest.approx(200e-9 + 2e-9 / 45.45e-3, rel=1e-3)


def test_idle_power_weights_windows_by_length_in_either_order():
    time = np.linspace(0, 4, 4001)
    values = np.where(time < 1, 1.0, 3.0)
    assert power.idle_power(time, values, [(0, 1), (1, 4)]) == pytest.approx(2.5, rel=1e-3)
    assert power.idle_power(time, values, [(1, 4), (0, 1)]) == pytest.approx(2.5, rel=1e-3)


def test_windows_need_idle_time_on_both_sides():
    idle, flip = power.windows_around(5e-3, 5.5e-3, 1e-3, 9e-3)
    assert idle[0][0] < idle[0][1] <= flip[0] < flip[1] <= idle[1][0] < idle[1][1]
    with pytest.raises(WaveError):
        power.windows_around(5e-3, 5.5e-3, 4.8e-3, 9e-3)
    with pytest.raises(WaveError):
        power.period_power(np.linspace(0, 1, 11), np.ones(11), [], (0.2, 0.3), 1.0)


def test_supply_signs():
    class Record(dict):
        pass
    record = Record({"vdd": np.array([1.8]), "i(vdds)": np.array([-1e-7]), "vhv": np.array([3.3]), "i(vhvm)": np.array([2e-9])})
    from_vdd, from_vhv = power.drawn(record)
    assert from_vdd[0] == pytest.approx(1.8e-7)
    assert from_vhv[0] == pytest.approx(6.6e-9)
