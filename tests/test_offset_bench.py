import numpy as np
import pytest

from cessa import conditions, offset_bench
from cessa.waves import WaveError, Waves


def ramp_record(trip_volts=-0.012):
    time = np.linspace(0, 10e-3, 10001)
    vn = -0.025 + 5.0 * time
    cmp = np.where(vn > trip_volts, 1.8, 0.0)
    return Waves({"time": time, "vn": vn, "vp": np.full_like(time, 3.3), "cmp": cmp})


def test_trip_reads_the_sensed_terminal_at_the_comparator_rise():
    rec = ramp_record(-0.012)
    assert offset_bench.trip(rec, 0.9, "vn", (0.0, 10e-3)) == pytest.approx(-0.012, abs=1e-5)
    rec = ramp_record(0.007)
    assert offset_bench.trip(rec, 0.9, "vn", (0.0, 10e-3)) == pytest.approx(0.007, abs=1e-5)


def test_trip_outside_the_window_fails():
    with pytest.raises(WaveError):
        offset_bench.trip(ramp_record(-0.012), 0.9, "vn", (0.0, 1e-3))


def trim_record(rise=1.7e-3, levels=(0, 1, 1, 1, 1)):
    time = np.linspace(0, 3e-3, 3001)
    columns = {"time": time, "cal_done": np.where(time > rise, 1.8, 0.0)}
    for line, level in zip(offset_bench.TRIM, levels):
        columns[f"{line}_b"] = np.full_like(time, 1.8 * level)
    return Waves(columns)


def test_trim_code_from_the_buffered_lines_before_the_take_over():
    assert offset_bench.trim_code(trim_record(), 0.9) == 15
    assert offset_bench.trim_code(trim_record(levels=(1, 0, 0, 0, 1)), 0.9) == 17


def test_trim_code_needs_cal_done_before_the_take_over():
    with pytest.raises(WaveError):
        offset_bench.trim_code(trim_record(rise=2.5e-3), 0.9)
    with pytest.raises(WaveError):
        offset_bench.trim_code(trim_record(rise=5e-3), 0.9)


def test_nominal_turns_mismatch_off_and_needs_the_switch():
    text = offset_bench.nominal(".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert ".param MC_MM_SWITCH=0" in text
    with pytest.raises(ValueError):
        offset_bench.nominal(".param MC_PR_SWITCH=0\n")


def test_ramps_follow_the_take_over_with_their_codes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    plan = [(None, 0, (0, -0.025, 0.025)), (20, 1, (1, -0.22, -0.08))]
    text, windows = offset_bench.offset_deck("r", "header.spice", plan, 1.8, 3.3)
    assert len(windows) == 2 and offset_bench.TAKE_OVER < windows[0][0] < windows[0][1] < windows[1][0]
    assert windows[1][1] - windows[1][0] == pytest.approx(0.14 / offset_bench.SLOPE, rel=1e-3)
    # code 20 on the trim lines from the second ramp, when the bench takes them over
    second = windows[0][1] + 2e-6
    assert f"vtaketrim taketrim 0 pwl(0 0 {second:.9g} 0" in text
    assert f"vtrim4s trim4s 0 pwl(0 0 {second:.9g} 0 {second + 20e-9:.9g} 1.8)" in text
    assert f"vtrim3s trim3s 0 pwl(0 0 {second:.9g} 0 {second + 20e-9:.9g} 0)" in text
    assert f"vtrim2s trim2s 0 pwl(0 0 {second:.9g} 0 {second + 20e-9:.9g} 1.8)" in text


def test_a_fixed_code_before_the_logic_code_is_refused(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    with pytest.raises(ValueError):
        offset_bench.offset_deck("r", "h.spice", [(16, 0, offset_bench.SEARCH_RAMP), (None, 1, offset_bench.SEARCH_RAMP)], 1.8, 3.3)


def test_the_clock_stops_before_the_take_over():
    corners = conditions.clock_corners(offset_bench.CLOCK_STOP).split()
    times = [float(value) for value in corners[0::2]]
    assert max(times) < offset_bench.TAKE_OVER - 20e-6 and corners[-1] == "0"
    cycles = sum(1 for value in corners[1::2] if value == "{vdd}") // 2
    assert cycles == 64


def current_record(amperes):
    time = np.linspace(0, 10e-3, 101)
    return Waves({"time": time, "i(vmz)": np.full_like(time, amperes) * (1 + 0.1 * np.sin(2 * np.pi * time / 10e-3))})


def test_bias_current_is_the_mean_over_the_ramps():
    assert offset_bench.bias_current(current_record(18e-9)) == pytest.approx(18e-9, rel=1e-3)
    assert offset_bench.bias_current(current_record(9e-9)) == pytest.approx(9e-9, rel=1e-3)


def test_a_reversed_or_missing_bias_meter_fails():
    with pytest.raises(WaveError, match="izcd reads"):
        offset_bench.bias_current(current_record(-18e-9))
    with pytest.raises(WaveError):
        offset_bench.bias_current(ramp_record())


def test_the_deck_meters_izcd_and_feeds_cal_to_the_dac(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    text, _ = offset_bench.offset_deck("offset", "header.spice", offset_bench.ramps(), 1.6, 2.0)
    assert "vmz izcd izcd_bias 0" in text
    assert "xdac trim0 trim1 trim2 trim3 trim4 cal idac ntrim vdd 0 trim_dac" in text
    assert "i(vmz)" in text.split("wrdata")[1]
    for line in offset_bench.CONTROL + offset_bench.TRIM:
        assert f"bl{line} {line}_b {line} i = " in text and f"bb{line} {line}s {line} i = " in text
