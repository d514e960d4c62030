from pathlib import Path

import numpy as np
import pytest

from cessa import conditions, model_noload, model_run

CASES = Path(__file__).resolve().parent / "cases"


def test_time_to_a_level():
    seconds = np.array([0.1, 0.2, 0.3])
    vrect = np.array([5.0, 5.4, 5.6])
    assert model_noload.time_to(seconds, vrect, 5.5) == pytest.approx(0.25)
    assert model_noload.time_to(seconds, vrect, 4.0) == pytest.approx(0.1)
    assert model_noload.time_to(seconds, vrect, 6.0) is None


def test_trajectory_needs_every_period():
    text = "climb 1 0.045 5.01 2 2 0\nclimb 2 0.091 5.02 4 3 1\n"
    run = model_noload.trajectory(text, 2)
    assert list(run["vrect"]) == [5.01, 5.02] and list(run["restarted"]) == [0, 1]
    with pytest.raises(model_run.ModelError, match="2 of 3"):
        model_noload.trajectory(text, 3)


def synthetic(periods=400):
    # 0.2 V/s levelling off at 7.6 V, a restart flip every eighth period from period 100
    period = 1 / conditions.FREQUENCY
    seconds = period * np.arange(1, periods + 1)
    vrect = 7.6 - 2.6 * np.exp(-seconds * 0.2 / 2.6)
    restarted = np.where(np.arange(periods) >= 100, (np.arange(periods) - 100) // 8 + 1, 0).astype(float)
    flips = 2.0 * np.arange(1, periods + 1)
    return {"seconds": seconds, "vrect": vrect, "flips": flips, "armed": flips - restarted, "restarted": restarted}


def test_figures_of_a_climb():
    run = synthetic()
    values = model_noload.figures(run)
    assert values["noload_rate_v_per_s"] == pytest.approx(0.2, rel=0.05)
    assert values["noload_seconds_to_5v5"] == pytest.approx(-2.6 / 0.2 * np.log(2.1 / 2.6), rel=1e-3)
    assert values["noload_first_restart_v"] == pytest.approx(run["vrect"][100])
    assert values["noload_peak_v"] == pytest.approx(run["vrect"][-1])
    assert values["noload_tail_flips_per_period"] == pytest.approx(2.0)
    assert values["noload_tail_restart_share"] == pytest.approx(1 / 16, abs=0.01)


def test_a_climb_that_stops_short_is_an_error():
    run = synthetic()
    run["vrect"] = np.minimum(run["vrect"], 5.8)
    with pytest.raises(model_run.ModelError, match="did not reach 6"):
        model_noload.figures(run)
    with pytest.raises(model_run.ModelError, match="too short"):
        model_noload.figures({name: values[:100] for name, values in synthetic().items()})


def test_short_climb_charges_the_storage_capacitor():
    params = model_run.read_params(CASES / "model_params_tt.txt")
    run = model_noload.climb(params, periods=6)
    current = model_run.harvest_power(params, 5.0) * 1e-9 / 5.0
    slope = (run["vrect"][-1] - run["vrect"][0]) / (run["seconds"][-1] - run["seconds"][0])
    assert np.all(np.diff(run["vrect"]) > 0)
    assert run["armed"][-1] - run["armed"][0] == 10 and run["restarted"][-1] == 0
    assert slope == pytest.approx(current / conditions.STORAGE_CAPACITANCE, rel=0.05)
