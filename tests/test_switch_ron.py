from pathlib import Path

import numpy as np
import pytest

from cessa import switch_ron
from cessa.waves import WaveError

CASES = Path(__file__).parent / "cases"
VRECT = 2.0


def sweep(resistance, swing=(0.0, 0.53), current=10e-6):
    """Time, held and fed voltages for a switch of resistance(held) under a test current."""
    time = np.linspace(0, 200e-6, 2001)
    held = np.interp(time, [0, 15e-6, 105e-6, 200e-6], [swing[0] * VRECT, swing[0] * VRECT, swing[1] * VRECT, swing[1] * VRECT])
    amperes = np.full_like(time, current)
    return time, held, held + resistance(held) * amperes, amperes


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


def test_finds_the_peak_and_where_it_lies():
    time, held, fed, current = sweep(lambda v: 100 + 400 * np.exp(-((v - 0.8) / 0.1) ** 2))
    ohm, volt = switch_ron.on_resistance(time, held, fed, current, (0.0, 0.53), VRECT)
    assert ohm == pytest.approx(500, rel=0.01)
    assert volt == pytest.approx(0.8, abs=0.01)


def test_resistance_scales_with_the_current_it_divides_by():
    time, held, fed, current = sweep(lambda v: np.full_like(v, 300.0), current=20e-6)
    ohm, _ = switch_ron.on_resistance(time, held, fed, current, (0.0, 0.53), VRECT)
    assert ohm == pytest.approx(300, rel=1e-3)


def test_a_reversed_drop_fails():
    time, held, fed, current = sweep(lambda v: np.full_like(v, 300.0))
    with pytest.raises(WaveError):
        switch_ron.on_resistance(time, fed, held, current, (0.0, 0.53), VRECT)


def test_a_sweep_short_of_the_swing_fails():
    time, held, fed, current = sweep(lambda v: np.full_like(v, 300.0), swing=(0.0, 0.4))
    with pytest.raises(WaveError):
        switch_ron.on_resistance(time, held, fed, current, (0.0, 0.53), VRECT)


def test_leakage_takes_the_larger_hold_in_either_order():
    time = np.linspace(0, 200e-6, 2001)
    for first, second in ((2e-12, -7e-12), (-7e-12, 2e-12)):
        current = np.where(time < 160e-6, first, second)
        assert switch_ron.leakage(time, current) == pytest.approx(7e-12, rel=1e-6)


def test_worst_picks_the_largest_in_either_order():
    low, high = ("1bp", 120.0, 1.0), ("3bn", 480.0, 2.4)
    assert switch_ron.worst([low, high]) == high
    assert switch_ron.worst([high, low]) == high
    with pytest.raises(WaveError):
        switch_ron.worst([])


def test_whole_record_names_the_worst_switch(tmp_path):
    columns = {}
    for name, swing in switch_ron.SWINGS.items():
        ohm = 550.0 if name == "2bn" else 150.0
        time, held, fed, current = sweep(lambda v, ohm=ohm: np.full_like(v, ohm), swing=swing)
        current = np.where(time > 120e-6, 3e-12, current)
        columns["time"] = time
        columns[f"v(a{name})"], columns[f"v(b{name})"], columns[f"i(vi{name})"] = held, fed, current
    (name, ohm, _), (_, leak, _), _ = switch_ron.measure(write(tmp_path / "switch_ron.txt", columns), VRECT)
    assert name == "2bn" and ohm == pytest.approx(550, rel=1e-3)
    assert leak == pytest.approx(3e-12, rel=1e-3)


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(WaveError):
        switch_ron.measure(tmp_path / "absent.txt", VRECT)
    with pytest.raises(WaveError):
        switch_ron.measure(CASES / "switch_ron_garbled.txt", VRECT)
