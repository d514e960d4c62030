import math

import numpy as np
import pytest

from cessa import flips
from cessa.waves import WaveError, Waves


def record(events, stop=10e-3, points=20001):
    """A harvester that holds +before and steps to after during each (start, done_fall, before, after) event."""
    time = np.linspace(0, stop, points)
    harvester = np.full_like(time, events[0][2])
    start = np.zeros_like(time)
    done = np.zeros_like(time)
    for rise, fall, before, after in events:
        start[(time >= rise) & (time < fall - 50e-6)] = 1.8
        done[(time >= fall - 100e-6) & (time < fall)] = 1.8
        harvester[time >= rise] = before
        harvester[time >= fall] = after
    columns = {"time": time, "vp": harvester, "vn": np.zeros_like(time), "start": start, "done": done}
    for n, value in zip("123", (2.0, 1.4, 0.7)):
        columns[f"cf{n}t"] = np.full_like(time, 3.0)
        columns[f"cf{n}b"] = np.full_like(time, 3.0 - value)
    return Waves(columns)


def test_finds_each_flip_and_its_coefficient():
    found = flips.find_flips(record([(1e-3, 1.6e-3, 3.0, -2.0), (5e-3, 5.6e-3, -2.0, 1.3)]), 0.9)
    assert len(found) == 2
    assert found[0].coefficient == pytest.approx(2.0 / 3.0, abs=1e-6)
    assert found[1].coefficient == pytest.approx(0.65, abs=1e-6)
    assert found[0].start == pytest.approx(1e-3, abs=1e-6)
    assert found[0].capacitors == pytest.approx((2.0, 1.4, 0.7))


def test_a_flip_that_keeps_its_sign_is_not_complete():
    flip = flips.Flip(0, 1, 3.0, 0.5, (0, 0, 0))
    assert not flip.complete
    assert flips.Flip(0, 1, 3.0, -0.5, (0, 0, 0)).complete is False
    assert flips.Flip(0, 1, -3.0, 2.0, (0, 0, 0)).complete


def test_zero_crossings_of_the_source():
    crossings = flips.source_zero_crossings(100.0, 22.0, 0.05)
    period = 1 / 22.0
    assert crossings == pytest.approx([80 / 360 * period, 260 / 360 * period])


def test_missed_counts_crossings_without_a_flip_in_either_order():
    half = 10e-3
    good = flips.Flip(10.2e-3, 10.8e-3, 3.0, -2.1, (0, 0, 0))
    late = flips.Flip(25e-3, 25.5e-3, -3.0, 2.1, (0, 0, 0))
    assert flips.missed([10e-3, 20e-3], [good, late], half) == 1
    assert flips.missed([20e-3, 10e-3], [late, good], half) == 1
    assert flips.missed([10e-3], [good], half) == 0


def test_an_early_flip_answers_its_crossing_once():
    half = 22.7e-3
    early = flips.Flip(7.5e-3, 7.9e-3, 5.1, -3.6, (0, 0, 0))
    assert flips.missed([10.1e-3], [early], half) == 0
    assert flips.missed([10.1e-3, 32.8e-3], [early], half) == 1
    incomplete = flips.Flip(10.2e-3, 10.6e-3, 3.0, 0.4, (0, 0, 0))
    assert flips.missed([10.1e-3], [incomplete], half) == 1


def test_fire_delays_are_signed():
    half = 10e-3
    found = [flips.Flip(10.3e-3, 11e-3, 3.0, -2.0, (0, 0, 0)), flips.Flip(19.6e-3, 21e-3, -3.0, 2.0, (0, 0, 0))]
    assert flips.fire_delays([10e-3, 20e-3], found, half) == pytest.approx([0.3e-3, -0.4e-3])


def test_lossless_flip_has_the_known_coefficient():
    state = np.array([0.712, 0.475, 0.237]) * 3.9
    for _ in range(80):
        state, after = flips.ideal_flip(state, 3.9, 10e-9, 47e-9)
    assert -after / 3.9 == pytest.approx(3 * 4.7 / (4 * 4.7 + 1), abs=2e-3)
    assert state[0] > state[1] > state[2] > 0


def test_coupled_fixed_point_of_a_known_map():
    jacobian = flips.flip_jacobian(10e-9, 47e-9)
    assert max(abs(np.linalg.eigvals(jacobian))) == pytest.approx(0.878, abs=0.005)
    target = np.array([2.52, 1.77, 0.91])
    offset = target - jacobian @ target
    states = [np.array([2.78, 1.85, 0.92])]
    for _ in range(2):
        states.append(jacobian @ states[-1] + offset)
    assert flips.coupled_fixed_point(states, jacobian) == pytest.approx(target, abs=1e-9)
    assert flips.coupled_fixed_point(states[::-1][:2][::-1], jacobian) == pytest.approx(target, abs=1e-9)


def test_coupled_fixed_point_needs_two_finite_states():
    jacobian = flips.flip_jacobian(10e-9, 47e-9)
    with pytest.raises(WaveError):
        flips.coupled_fixed_point([[1.0, 2.0, 3.0]], jacobian)
    with pytest.raises(WaveError):
        flips.coupled_fixed_point([[1.0, 2.0, 3.0], [1.0, math.nan, 3.0]], jacobian)


def test_slowest_mode_of_the_lossless_map():
    jacobian = flips.flip_jacobian(10e-9, 47e-9)
    assert flips.slowest_mode(jacobian) == pytest.approx(0.878, abs=0.003)


def test_drift_scaled_to_the_reference_count():
    mode = 0.88
    # a preset error of 1% shows as 1 - 0.88**3 after three flips
    seen = 1.0 * (1 - mode**3)
    assert flips.drift_after(seen, 3, 5, mode) == pytest.approx(1.0 - mode**5, rel=1e-9)
    assert flips.drift_after(0.2, 3, 5, mode) > 0.2
    assert flips.drift_after(0.2, 5, 5, mode) == pytest.approx(0.2)
    assert flips.drift_after(0.2, 7, 5, mode) < 0.2


def test_drift_needs_a_flip_and_a_relaxing_map():
    with pytest.raises(WaveError):
        flips.drift_after(0.1, 0, 5, 0.88)
    with pytest.raises(WaveError):
        flips.slowest_mode(np.eye(3) * 1.2)
