import numpy as np
import pytest

from cessa import offset_bench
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


def test_trim_code_after_cal_done():
    time = np.linspace(0, 2e-3, 2001)
    columns = {"time": time, "cal_done": np.where(time > 1.7e-3, 1.8, 0.0)}
    for bit, level in zip(range(4, -1, -1), (0, 1, 1, 1, 1)):
        columns[f"xsense.trim{bit}"] = np.full_like(time, 1.8 * level)
    assert offset_bench.trim_code(Waves(columns), 0.9) == 15
    columns["cal_done"] = np.zeros_like(time)
    with pytest.raises(WaveError):
        offset_bench.trim_code(Waves(columns), 0.9)


def test_nominal_turns_mismatch_off_and_needs_the_switch():
    text = offset_bench.nominal(".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert ".param MC_MM_SWITCH=0" in text
    with pytest.raises(ValueError):
        offset_bench.nominal(".param MC_PR_SWITCH=0\n")


def test_ramps_follow_each_other_with_their_codes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text, windows = offset_bench.ramps_deck("r", "header.spice", [(20, 0, (0, -0.025, 0.025)), (16, 1, (1, -0.22, -0.08))], 1.8, 3.3)
    assert len(windows) == 2 and windows[0][1] < windows[1][0]
    assert windows[1][1] - windows[1][0] == pytest.approx(0.14 / offset_bench.SLOPE, rel=1e-3)
    assert "vtrim4s trim4s 0 pwl(0 1.8" in text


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


def test_the_ramps_deck_meters_izcd_and_feeds_cal_to_the_dac(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    text, _ = offset_bench.ramps_deck("ramps", "header.spice", [(16, 0, offset_bench.SEARCH_RAMP)], 1.6, 2.0)
    assert "vmz izcd izcd_bias 0" in text
    assert "xdac trim0 trim1 trim2 trim3 trim4 cal idac ntrim vdd 0 trim_dac" in text
    assert "i(vmz)" in text.split("wrdata")[1]
