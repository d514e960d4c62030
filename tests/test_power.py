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


def clock_wave(period=30.5e-6, stop=2e-3):
    time = np.arange(0, stop, period / 40)
    return time, np.where(((time - 10e-6) % period < period / 2) & (time >= 10e-6), 1.8, 0.0)


def test_cycles_count_the_edges_after_release():
    period = 30.5e-6
    time, clock = clock_wave(period)
    release = 3 * period
    event = 10e-6 + 55 * period + 1e-6
    assert power.cycles_until(time, clock, 0.9, release, event) == 53
    assert power.cycles_until(time, clock, 0.9, release, event - period) == 52
    with pytest.raises(WaveError):
        power.cycles_until(time, clock, 0.9, event, release)
    with pytest.raises(WaveError):
        power.cycles_until(time, np.zeros_like(time), 0.9, release, event)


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


def test_windows_of_whole_clock_periods_take_the_clock_energy_exactly():
    period = 30.5e-6
    index = np.arange(int(6e-3 / period * 200))
    time = index * period / 200
    values = np.where(index % 200 < 10, 2.1e-6, 100e-9)  # a burst at each clock edge, half of the idle power
    idle, flip = power.windows_around(3.01e-3, 3.6e-3, 1.0e-3, 5.99e-3, settle=0.2e-3, period=period)
    for start, stop in idle + [flip]:
        assert (stop - start) / period == pytest.approx(round((stop - start) / period), abs=1e-6)
    assert flip[1] == idle[1][0]
    assert power.idle_power(time, values, idle) == pytest.approx(200e-9, rel=2e-3)
    assert power.period_power(time, values, idle, flip, 45.45e-3)[2] == pytest.approx(0, abs=2e-13)
    with pytest.raises(WaveError):
        power.whole_cycles(1e-3, 1e-3 + period / 2, period)


def test_power_deck_keeps_the_default_charge_tolerance(monkeypatch):
    from cessa import conditions, power_bench
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = power_bench.power_deck(3.3, 3.8e-3)
    assert power_bench.corner_clock(3.8e-3) in text and conditions.PULSE_CLOCK not in text and "pulse(" not in text
    assert "minbreak=1e-12" in text and "chgtol" not in text
    assert "wrdata power_clock.txt v(clk)" in text and "v(clk)" in text.split("save", 1)[1].split("\n", 1)[0]
    monkeypatch.setattr(conditions, "clock_and_reset", lambda smooth=True, release=None: conditions.SMOOTH_CLOCK)
    with pytest.raises(ValueError):
        power_bench.power_deck(3.3, 3.8e-3)


def test_clock_has_a_corner_at_each_end_of_every_edge():
    from cessa import conditions, power_bench
    words = power_bench.corner_clock(1e-3).split("pwl(", 1)[1].rstrip(")").split()
    times = [float(word) for word in words[::2]]
    assert len(times) == 1 + 4 * 33 and times == sorted(times)
    assert times[2] - times[1] == pytest.approx(power_bench.FAST_EDGE)
    assert times[5] - times[1] == pytest.approx(conditions.CLOCK_PERIOD)
