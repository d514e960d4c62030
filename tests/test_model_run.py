from pathlib import Path

import pytest

from cessa import conditions, model_run

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def typical():
    return model_run.read_params(CASES / "model_params_tt.txt")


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


def test_pmos_resistance_between_levels():
    params = {"pmos_ron_0v5": 1e6, "pmos_ron_0v7": 1e4, "pmos_ron_2v0": 2000.0, "zcd_delay": 1e-5}
    assert model_run.pmos_ron(params, 0.6) == pytest.approx(1e5)
    assert model_run.pmos_ron(params, 0.7) == pytest.approx(1e4)
    assert model_run.pmos_ron(params, 0.3) == pytest.approx(1e6)
    assert model_run.pmos_ron(params, 5.0) == pytest.approx(2000.0)
    assert model_run.plusargs(params, 0.6)[-1] == "+pmos_ron=100000"


def test_pmos_resistance_needs_its_table():
    with pytest.raises(model_run.ModelError, match="PMOS"):
        model_run.pmos_ron({"pmos_ron": 1624.0}, 3.3)
    with pytest.raises(model_run.ModelError, match="PMOS"):
        model_run.pmos_ron({"pmos_ron_0v5": 1e6, "pmos_ron_0v7": 0.0}, 0.6)



def test_bridge_takes_the_pmos_at_its_own_vrect(typical):
    # The PMOS reads about 112 kOhm at 0.6 V against 1.7 kOhm at 3.3 V, which costs the bridge about 6% there
    flat = {name: (model_run.pmos_ron(typical, 3.3) if name.startswith("pmos_ron_") else value)
            for name, value in typical.items()}
    assert model_run.pmos_ron(typical, 0.6) > 50 * model_run.pmos_ron(typical, 3.3)
    assert model_run.harvest_power(typical, 0.6, bridge=True) < 0.97 * model_run.harvest_power(flat, 0.6, bridge=True)
