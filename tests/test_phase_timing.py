import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cessa import phase_timing, waves
from cessa.waves import WaveError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

VDD = 1.8
EDGE = 20e-9
US = 1e-6
WIDTHS = [60, 58, 61, 59, 62, 57, 63]
GAPS = [5, 4.2, 6, 5, 5, 4.5, 5]
RUN = 30e-9
IDLE = 0.5e-9
HOLD = 30e-6


def pulse(time, rise, fall):
    return np.interp(time, [0, rise, rise + EDGE, fall, fall + EDGE, 1], [0, 0, VDD, VDD, 0, 0])


def flip(time, columns, start, sel, widths=WIDTHS, gaps=GAPS, table_sel=None):
    """One flip from start: the phases in order, done after the last gap, start low HOLD after done."""
    table = phase_timing.phase_table(sel if table_sel is None else table_sel)
    rise = start
    for (_, names), width, gap in zip(table, widths, gaps):
        for name in names:
            columns[name] = columns[name] + pulse(time, rise, rise + width * US)
        rise += (width + gap) * US
    done = rise
    stop = done + HOLD
    columns["start"] = columns["start"] + pulse(time, start, stop)
    columns["done"] = columns["done"] + pulse(time, done, stop + 0.1 * US)
    columns["i(vmeas)"] = columns["i(vmeas)"] + np.where((time >= start) & (time < stop), RUN - IDLE, 0.0)
    # reset: 1 uA for 1 us, soon after start falls
    spike = [stop + 2 * US, stop + 2.1 * US, stop + 3 * US, stop + 3.1 * US]
    columns["i(vmeas)"] = columns["i(vmeas)"] + np.interp(time, spike, [0, 1e-6, 1e-6, 0])
    return done - start, stop


def record(flips, end=None, sel_at=None):
    """flips: (start, sel, options) each. sel_at: time at which sel rises."""
    end = end or flips[-1][0] + 800 * US
    time = np.arange(0, end, 0.05 * US)
    columns = {name: np.zeros_like(time) for name in phase_timing.ENABLES + ["start", "done"]}
    columns["time"] = time
    columns["vdd"] = np.interp(time, [0, US, 1], [0, VDD, VDD])
    columns["i(vmeas)"] = np.full_like(time, IDLE)
    columns["sel"] = np.zeros_like(time) if sel_at is None else np.interp(time, [0, sel_at, sel_at + EDGE, 1],
                                                                         [0, 0, VDD, VDD])
    spans = [flip(time, columns, start, sel, **options) for start, sel, options in flips]
    return waves.Waves(columns), spans


def expected_energy(flip_time):
    return VDD * (RUN * flip_time + 1e-6 * US + IDLE * phase_timing.RESET_WINDOW) * 1e9


def test_widths_gaps_and_flip_of_a_known_sequence():
    data, spans = record([(100 * US, 0, {})])
    result = phase_timing.measure(data)
    assert result["phase_min_us"] == pytest.approx(57, abs=0.01)
    assert result["phase_max_us"] == pytest.approx(63, abs=0.01)
    assert result["gap_min_us"] == pytest.approx(4.2, abs=0.01)
    assert result["gap_max_us"] == pytest.approx(6, abs=0.01)
    assert result["flip_us"] == pytest.approx(sum(WIDTHS) + sum(GAPS), abs=0.01)
    assert result["energy_nj"] == pytest.approx(expected_energy(spans[0][0]), rel=1e-3)
    assert result["idle_na"] == pytest.approx(IDLE * 1e9, rel=1e-3)
    assert result["rest_violations"] == 0


def test_extremes_are_found_in_either_order():
    forward = phase_timing.measure(record([(100 * US, 0, {})])[0])
    backward = phase_timing.measure(record([(100 * US, 0, {"widths": WIDTHS[::-1], "gaps": GAPS[::-1]})])[0])
    for name in ("phase_min_us", "phase_max_us", "gap_min_us", "gap_max_us"):
        assert forward[name] == pytest.approx(backward[name], abs=0.01)


def test_an_overlap_reads_as_a_negative_gap():
    gaps = [5, -1.5, 6, 5, 5, 4.5, 5]
    result = phase_timing.measure(record([(100 * US, 0, {"gaps": gaps})])[0])
    assert result["gap_min_us"] == pytest.approx(-1.5, abs=0.01)


def test_the_wait_for_done_is_not_a_gap():
    gaps = [5, 4.2, 6, 5, 5, 4.5, 9]
    result = phase_timing.measure(record([(100 * US, 0, {"gaps": gaps})])[0])
    assert result["gap_max_us"] == pytest.approx(6, abs=0.01)


def test_sel_one_swaps_the_plates_and_a_wrong_decode_fails():
    data, _ = record([(100 * US, 1, {})], sel_at=50 * US)
    assert phase_timing.measure(data)["phase_min_us"] == pytest.approx(57, abs=0.01)
    wrong, _ = record([(100 * US, 1, {"table_sel": 0})], sel_at=50 * US)
    with pytest.raises(WaveError):
        phase_timing.measure(wrong)


def test_the_worst_flip_is_taken_in_either_order():
    slow = {"widths": [w + 10 for w in WIDTHS]}
    first = phase_timing.measure(record([(100 * US, 0, slow), (700 * US, 1, {})], sel_at=650 * US)[0])
    second = phase_timing.measure(record([(100 * US, 0, {}), (700 * US, 1, slow)], sel_at=650 * US)[0])
    flip_time = (sum(WIDTHS) + 70 + sum(GAPS)) * US
    for result in (first, second):
        assert result["flips"] == 2
        assert result["flip_us"] == pytest.approx(flip_time / US, abs=0.01)
        assert result["energy_nj"] == pytest.approx(expected_energy(flip_time), rel=1e-3)
        assert result["phase_max_us"] == pytest.approx(73, abs=0.01)


def test_a_missing_or_repeated_enable_fails():
    data, _ = record([(100 * US, 0, {})])
    data.columns["e2tp"] = np.zeros_like(data.time)
    with pytest.raises(WaveError):
        phase_timing.measure(data)
    data, _ = record([(100 * US, 0, {})])
    data.columns["esa"] = data.columns["esa"] + pulse(data.time, 120 * US, 121 * US)
    with pytest.raises(WaveError):
        phase_timing.measure(data)


def test_a_flip_without_done_fails():
    data, _ = record([(100 * US, 0, {})])
    data.columns["done"] = np.zeros_like(data.time)
    with pytest.raises(WaveError):
        phase_timing.measure(data)


def test_an_enable_high_at_rest_is_counted():
    data, ((_, stop),) = record([(100 * US, 0, {})])
    data.columns["e3bn"] = data.columns["e3bn"] + pulse(data.time, stop + 100 * US, stop + 110 * US)
    assert phase_timing.measure(data)["rest_violations"] == 1


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "cessa.phase_timing"], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_post_prints_figures_from_a_case():
    done = run_post(CASES / "phase_one_flip")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["phase_min_us"]) == pytest.approx(57, abs=0.05)
    assert float(figures["gap_min_us"]) == pytest.approx(4.2, abs=0.05)
    assert float(figures["gap_max_us"]) == pytest.approx(6, abs=0.05)
    assert float(figures["izcd_na"]) == pytest.approx(20, abs=0.01)


def test_post_fails_on_a_missing_or_garbled_record(tmp_path):
    assert run_post(tmp_path).returncode != 0
    assert run_post(CASES / "phase_garbled").returncode != 0


def test_mean_phase_of_a_known_flip():
    data, _ = record([(100 * US, 0, {})])
    assert phase_timing.measure(data)["phase_mean_us"] == pytest.approx(sum(WIDTHS) / len(WIDTHS), abs=0.01)


def bias_record(izcd=20e-9):
    data, _ = record([(100 * US, 0, {})])
    data.columns["i(vmz)"] = np.full_like(data.time, izcd)
    return data


def test_bias_current_of_a_known_record():
    assert phase_timing.bias_current(bias_record(izcd=17e-9)) == pytest.approx(17e-9, rel=1e-3)


def test_bias_current_needs_its_meter():
    data, _ = record([(100 * US, 0, {})])
    with pytest.raises(WaveError):
        phase_timing.bias_current(data)


def test_a_reversed_meter_fails():
    with pytest.raises(WaveError, match="not positive"):
        phase_timing.bias_current(bias_record(izcd=-10e-9))
