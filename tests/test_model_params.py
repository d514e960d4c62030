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


def staircase_with(name, level, amps):
    """The staircase record with one switch's current replaced over the sampling window of one level."""
    record = waves.read(CASES / "model_switches.txt")
    when = model_params.sample_times()[level]
    # the rows about the window too, since the mean interpolates between them
    window = (record.time >= when - model_params.SAMPLE - 3e-6) & (record.time <= when + 1e-6)
    current = record[f"i(vi_{name})"].copy()
    current[window] = amps
    return waves.Waves({**record.columns, f"i(vi_{name})": current})


def test_open_steps_read_the_ceiling():
    values = model_params.on_resistances(staircase_with("short", 1, 0.0))
    assert values["ron_short_1"] == model_params.OFF
    values = model_params.on_resistances(staircase_with("top", 0, 1e-9))
    assert values["ron_top_0"] == pytest.approx(5e7, rel=0.01)


@pytest.mark.parametrize("name, level", [("bot2", 2), ("top", 2), ("short", 4), ("bot1", 0)])
def test_a_closed_switch_without_current_raises(name, level):
    with pytest.raises(WaveError, match=f"switch {name} at level {level}"):
        model_params.on_resistances(staircase_with(name, level, 0.0))
    with pytest.raises(WaveError, match=f"switch {name} at level {level}"):
        model_params.on_resistances(staircase_with(name, level, -1e-9))


def test_pmos_table_over_vrect():
    printed = {f"pmos_current_{model_params.level_name(level)}": 1e-6 * level for level in model_params.PMOS_LEVELS}
    table = model_params.pmos_table(printed)
    assert table["pmos_ron_0v7"] == pytest.approx(0.01 / 0.7e-6)
    assert table["pmos_ron_5v0"] == pytest.approx(2000)
    assert list(table) == [name for name in model_params.names() if name.startswith("pmos_ron_")]
    del printed["pmos_current_0v7"]
    with pytest.raises(WaveError, match="pmos_current_0v7"):
        model_params.pmos_table(printed)
    printed["pmos_current_0v7"] = -1e-12
    with pytest.raises(WaveError, match="vrect 0.7 V"):
        model_params.pmos_table(printed)
    printed["pmos_current_0v7"] = 1e-6
    printed["pmos_current_0v4"] = 1e-12
    with pytest.raises(WaveError, match="vrect 0.4 V"):
        model_params.pmos_table(printed)


def test_pmos_reads_the_ceiling_only_below_the_bridge():
    printed = {f"pmos_current_{model_params.level_name(level)}": 1e-6 for level in model_params.PMOS_LEVELS}
    printed["pmos_current_0v1"] = -3e-13
    printed["pmos_current_0v3"] = 2e-10
    table = model_params.pmos_table(printed)
    assert table["pmos_ron_0v1"] == model_params.OFF
    assert table["pmos_ron_0v3"] == pytest.approx(5e7)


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
    params = model_params.read(CASES / "model_params_tt.txt")
    preset = model_flip.lossless_preset(3.3, params)
    assert preset.harvester == pytest.approx(3.3 - params["zcd_threshold"])
    assert preset.capacitors[0] == pytest.approx(0.712 * preset.harvester)
    # the comparator trips a little before the source current reverses, and start follows
    assert 170 < preset.phase < 190
    assert model_flip.Preset.from_dict(preset.as_dict()) == preset


def test_committed_params_at_typical():
    path = CASES / "model_params_tt.txt"
    assert path.read_text().startswith("# generated by cessa/model_params.py at tt")
    values = model_params.read(path)
    assert list(values) == model_params.names()
    assert -0.2 < values["zcd_threshold"] < -0.1


def switch_record(open_plate=None):
    """One flip at vrect 3.3 V: each phase 60 us with 5 us gaps, plates at their terminals unless open."""
    time = np.linspace(0, 600e-6, 6001)
    columns = {"time": time}
    prefix = "xv3p3."
    for node in ("vp", "vn", "cf1t", "cf1b", "cf2t", "cf2b", "cf3t", "cf3b"):
        columns[prefix + node] = np.full_like(time, 1.0)
    for number, (phase, switches) in enumerate(model_flip.CONNECTIONS.items()):
        rise, fall = 10e-6 + number * 65e-6, 70e-6 + number * 65e-6
        for enable, plate, _ in switches:
            columns[prefix + enable] = np.where((time > rise) & (time < fall), 1.8, 0.0)
            if plate == open_plate:
                columns[prefix + plate] = np.full_like(time, 1.4)
    return waves.Waves(columns)


def test_every_switch_closed():
    assert model_flip.unclosed(switch_record(), 3.3, 0.9) == []


def test_an_open_switch_is_reported():
    found = model_flip.unclosed(switch_record("cf2b"), 3.3, 0.9)
    assert len(found) == 2 and all("cf2b is 0.400 V from" in line for line in found)


def test_model_figures(capsys):
    from types import SimpleNamespace

    from cessa import flips, model_bench

    params = model_params.read(CASES / "model_params_tt.txt")
    presets = [(vrect, model_flip.lossless_preset(vrect, params)) for vrect in model_flip.VRECTS]
    found = {vrect: flips.Flip(0, 1, 3.0, -3.0 * value, (1, 1, 1)) for vrect, value in zip(model_flip.VRECTS, (0.71, 0.70, 0.72))}
    model = SimpleNamespace(flip_coefficient=lambda params, vrect, preset: 0.705,
                            harvest=lambda params: {name: 1.0 for name in model_bench.MODEL_FIGURES})
    assert model_bench.model_figures(model, params, presets, found) == 0
    printed = capsys.readouterr().out
    assert "flip_error = 0.015" in printed and "harvest_gain = 1" in printed
    model.harvest = lambda params: {}
    assert model_bench.model_figures(model, params, presets, found) == 1
