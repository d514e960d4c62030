import numpy as np
import pytest

from cessa import pins
from cessa.waves import WaveError, Waves


def record(**columns):
    time = np.linspace(0, 1e-3, 5)
    base = {"time": time, "vhv": np.full(5, 3.3)}
    for name in pins.PINS:
        base[name] = np.full(5, 1.0)
    base.update({name: np.asarray(values, dtype=float) for name, values in columns.items()})
    return Waves(base)


def test_a_dip_below_ground_and_a_rise_above_the_rail():
    assert pins.excursion(record(vn=[0, -0.3, 0, 0, 0])) == pytest.approx((0.3, "vn"))
    assert pins.excursion(record(cf1t=[3.3, 3.3, 3.75, 3.3, 3.3])) == pytest.approx((0.45, "cf1t"))


def test_the_further_pin_wins_in_either_order():
    first = record(vp=[0, -0.2, 0, 0, 0], cf3b=[0, 0, 3.9, 0, 0])
    second = record(vp=[0, -0.6, 0, 0, 0], cf3b=[0, 0, 3.5, 0, 0])
    assert pins.excursion(first) == pytest.approx((0.6, "cf3b"))
    assert pins.excursion(second) == pytest.approx((0.6, "vp"))


def test_the_rail_moves_with_vhv():
    moving = record(vp=[2.0, 2.0, 2.0, 2.0, 2.0])
    moving.columns["vhv"] = np.array([3.3, 3.3, 1.9, 3.3, 3.3])
    assert pins.excursion(moving, pins=("vp",)) == pytest.approx((0.1, "vp"))


def test_inside_the_rails_is_negative():
    assert pins.excursion(record())[0] == pytest.approx(-1.0)


def test_a_missing_pin_fails():
    broken = record()
    del broken.columns["cf2b"]
    with pytest.raises(WaveError):
        pins.excursion(broken)
