from pathlib import Path

import numpy as np
import pytest

from cessa import model_flip, model_params, waves
from cessa.waves import WaveError

CASES = Path(__file__).parent / "cases"


def test_switch_staircase():
    values = model_params.on_resistances(waves.read(CASES / "model_switches.txt"))
    assert values["ron_bot2_2"] == pytest.approx(93, rel=1e-4)
    assert values["ron_top_4"] == pytest.approx(44.9, rel=1e-4)
    assert values["ron_short_3"] == pytest.approx(130, rel=1e-4)
    assert values["ron_top_0"] == values["ron_short_1"] == model_params.OFF
    assert len(values) == 5 * model_params.LEVELS


def test_phase_widths_and_gaps():
    values = model_params.phase_timing(waves.read(CASES / "model_phases.txt"), 0.9)
    assert values["phase_d1"] == pytest.approx(64e-6, abs=1e-9)
    assert values["phase_c1"] == pytest.approx(66e-6, abs=1e-9)
    # both switches of a phase: from the later rise to the earlier fall
    assert values["gap_2"] == pytest.approx(6.0e-6, abs=1e-9)
    assert values["phase_delay"] == pytest.approx(1.5e-6, abs=1e-9)


def test_diode_fit_recovers_a_law():
    volts = np.linspace(0.05, 0.45, 81)
    amps = 3e-9 * np.expm1(volts / (1.6 * model_params.thermal_voltage(25)))
    saturation, ideality, spread = model_params.fit_diode(volts, amps, 25)
    assert saturation == pytest.approx(3e-9, rel=1e-3)
    assert ideality == pytest.approx(1.6, rel=1e-4)
    assert spread < 1e-6


def test_diode_fit_on_a_sweep():
    saturation, ideality, _ = model_params.diode_law(model_params.read_sweep(CASES / "model_diode_tt.txt"), 25)
    assert 1e-10 < saturation < 1e-7
    assert 1.0 < ideality < 2.5


def test_diode_fit_needs_the_range():
    volts = np.linspace(0.05, 0.1, 20)
    amps = 3e-9 * np.expm1(volts / 0.04)
    with pytest.raises(WaveError):
        model_params.fit_diode(volts, amps, 25)


def test_garbled_sweep_raises():
    with pytest.raises(WaveError):
        model_params.read_sweep(CASES / "model_diode_garbled.txt")


def test_garbled_params_raise():
    with pytest.raises(ValueError):
        model_params.read(CASES / "model_params_garbled.txt")


def test_params_round_trip(tmp_path):
    params = {name: float(index + 1) for index, name in enumerate(model_params.names())}
    path = tmp_path / "params.txt"
    model_params.write(path, model_params.ordered(params), "generated here")
    assert model_params.read(path) == params
    del params["zcd_delay"]
    with pytest.raises(WaveError):
        model_params.ordered(params)


def test_echoed_values():
    text = "trim_code = 16\nc_vp = 1.16825e-11\nthreshold              =  -1.395670e-01\nNo. of Data Rows : 1\n"
    assert model_params.echoed(text) == {"trim_code": 16, "c_vp": 1.16825e-11, "threshold": -0.139567}


def test_lossless_preset():
    preset = model_flip.lossless_preset(3.3, -0.14, 150e-6)
    assert preset.harvester == pytest.approx(3.44)
    assert preset.capacitors[0] == pytest.approx(0.712 * 3.44)
    # start rises after the source current's zero crossing
    assert 180 < preset.phase < 230
    assert model_flip.Preset.from_dict(preset.as_dict()) == preset
