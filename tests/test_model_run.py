from pathlib import Path

import pytest

from cessa import conditions, model_run

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def typical():
    return model_run.read_params()


def test_ideal_network_gives_the_lossless_coefficient():
    params = model_run.read_params(CASES / "model_params_ideal.txt")
    x = conditions.FLIP_CAPACITANCE / conditions.HARVESTER_CAPACITANCE
    preset = {"v": 3.44, **{f"cf{n + 1}": share * 3.44 for n, share in enumerate(model_run.LOSSLESS)}}
    assert model_run.flip_coefficient(params, 3.3, preset) == pytest.approx(3 * x / (4 * x + 1), abs=2e-3)


def test_flip_polarity_is_symmetric(typical):
    preset = model_run.steady_preset(typical, 3.3)
    mirrored = {**preset, "v": -preset["v"]}
    assert model_run.flip_coefficient(typical, 3.3, mirrored) == pytest.approx(
        model_run.flip_coefficient(typical, 3.3, preset), abs=1e-4)


def test_steady_preset_is_a_fixed_point(typical):
    preset = model_run.steady_preset(typical, 2.0)
    after = model_run.run(typical, 2.0, mode="flip", v=preset["v"], **model_run.caps(preset))
    for name in ("cf1", "cf2", "cf3"):
        assert after[name] == pytest.approx(preset[name], rel=1e-3)


def test_missing_parameter_is_fatal():
    params = model_run.read_params(CASES / "model_params_missing.txt")
    with pytest.raises(model_run.ModelError, match="zcd_delay"):
        model_run.flip_coefficient(params, 3.3, {"v": 3.44, "cf1": 2.4, "cf2": 1.6, "cf3": 0.8})


def test_bridge_above_the_open_circuit_voltage_harvests_nothing(typical):
    assert model_run.harvest_power(typical, 2.0, bridge=True) <= 0.0
