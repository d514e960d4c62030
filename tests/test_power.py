import numpy as np
import pytest

from cessa import power
from cessa.waves import WaveError


def test_period_split_of_idle_power_and_two_flips():
    time = np.linspace(0, 50e-3, 500001)
    values = np.full_like(time, 200e-9)
    values[(time >= 4e-3) & (time < 4.5e-3)] += 2e-6  # 1 nJ above idle in each flip
    values[(time >= 27e-3) & (time < 27.5e-3)] += 2e-6
    mean, idle, extra = power.period_split(time, values, (2e-3, 47.45e-3), [(3.9e-3, 5e-3), (26.9e-3, 28e-3)])
    assert idle == pytest.approx(200e-9, rel=1e-4)
    assert extra == pytest.approx([1e-9, 1e-9], rel=1e-3)
    assert mean == pytest.approx(200e-9 + 2e-9 / 45.45e-3, rel=1e-4)


def test_split_counts_activity_outside_the_flips_as_idle():
    mean, idle, extra = power.split(10e-9, [3e-9, 2e-9], 50e-3, [1e-3, 1e-3])
    assert mean == pytest.approx(200e-9)
    assert idle == pytest.approx(5e-9 / 48e-3)
    assert extra == pytest.approx([3e-9 - idle * 1e-3, 2e-9 - idle * 1e-3])
    with pytest.raises(WaveError):
        power.split(1e-9, [1e-9], 1e-3, [1e-3])


def test_flip_windows_lie_apart_inside_the_period():
    time = np.linspace(0, 1, 1001)
    values = np.ones_like(time)
    with pytest.raises(WaveError):
        power.period_split(time, values, (0.2, 0.8), [(0.1, 0.3)])
    with pytest.raises(WaveError):
        power.period_split(time, values, (0.1, 0.9), [(0.2, 0.4), (0.3, 0.5)])
    with pytest.raises(WaveError):
        power.period_split(time, values, (0.5, 0.5), [])


def test_supply_signs():
    class Record(dict):
        pass
    record = Record({"vdd": np.array([1.8]), "i(vdds)": np.array([-1e-7]), "vhv": np.array([3.3]), "i(vhvm)": np.array([2e-9])})
    from_vdd, from_vhv = power.drawn(record)
    assert from_vdd[0] == pytest.approx(1.8e-7)
    assert from_vhv[0] == pytest.approx(6.6e-9)


def test_rising_edges_in_a_half_open_span():
    period = 30.5e-6
    edges = power.rising_edges(10e-6, period, 10e-6, 10e-6 + 3 * period)
    assert edges == pytest.approx([10e-6 + period, 10e-6 + 2 * period, 10e-6 + 3 * period])
    assert power.rising_edges(10e-6, period, 0, 5e-6) == []
    with pytest.raises(WaveError):
        power.rising_edges(10e-6, 0, 0, 1)


def test_cycles_count_the_edges_after_release():
    period = 30.5e-6
    edges = power.rising_edges(10e-6, period, 0, 2e-3)
    release = 3 * period
    event = 10e-6 + 55 * period + 1e-6
    assert power.cycles_until(edges, release, event) == 53
    assert power.cycles_until(edges, release, event - period) == 52
    with pytest.raises(WaveError):
        power.cycles_until(edges, event, release)
    with pytest.raises(WaveError):
        power.cycles_until([], release, event)


def test_period_starts_on_the_clock_edge_ten_cycles_after_calibration():
    from cessa import conditions, power_bench
    start, stop = power_bench.period_window()
    edges = power.rising_edges(power_bench.FIRST_EDGE, conditions.CLOCK_PERIOD, 0, start + 1e-9)
    assert power.cycles_until(edges, conditions.RESET_RELEASE + conditions.EDGE, start + 1e-9) == 63
    assert stop - start == pytest.approx(1 / conditions.FREQUENCY)


def test_flips_follow_their_zero_crossings():
    from cessa.flips import Flip
    crossings = [3.0e-3, 25.7e-3]
    good = [Flip(3.1e-3, 3.7e-3, 3.9, -2.8, (0, 0, 0)), Flip(25.8e-3, 26.4e-3, -3.9, 2.8, (0, 0, 0))]
    starts = [flip.start for flip in good]
    delays = power.check_flips(crossings, starts, good, 0.5e-3)
    assert delays == pytest.approx([0.1e-3, 0.1e-3])
    assert power.check_flips(crossings, starts[::-1], good[::-1], 0.5e-3) == pytest.approx(delays)
    early = [Flip(2.9e-3, 3.5e-3, 3.9, -2.8, (0, 0, 0)), good[1]]
    with pytest.raises(WaveError):
        power.check_flips(crossings, [flip.start for flip in early], early, 0.5e-3)
    with pytest.raises(WaveError):
        power.check_flips(crossings[:1], starts, good, 0.5e-3)
    with pytest.raises(WaveError):
        power.check_flips(crossings, starts + [27e-3], good, 0.5e-3)
    late = [Flip(3.7e-3, 4.3e-3, 3.9, -2.8, (0, 0, 0)), good[1]]
    with pytest.raises(WaveError):
        power.check_flips(crossings, [flip.start for flip in late], late, 0.5e-3)
    kept = [Flip(3.1e-3, 3.7e-3, 3.9, 0.5, (0, 0, 0)), good[1]]
    with pytest.raises(WaveError):
        power.check_flips(crossings, starts, kept, 0.5e-3)
