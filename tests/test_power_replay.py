import numpy as np
import pytest

from cessa import conditions, power_replay as replay
from cessa.waves import WaveError

PERIOD = conditions.CLOCK_PERIOD
WINDOW = (1.9936e-3, 1.9936e-3 + 1 / 22)

# Input changes and flips of a period run at typical, as the bench finds them
CHANGES = [(2.8080e-3, 2.8095e-3), (3.4090e-3, 3.4095e-3), (3.4915e-3, 3.4920e-3), (12.1275e-3, 12.1290e-3),
           (25.2955e-3, 25.2965e-3), (25.9020e-3, 25.9025e-3), (25.9885e-3, 25.9890e-3), (34.8345e-3, 34.8360e-3)]
FLIPS = [(2.9114e-3, (2.8914e-3, 3.7118e-3)), (25.4041e-3, (25.3841e-3, 26.2087e-3))]


def on_grid(time):
    return replay.grid_floor(time) == pytest.approx(time, abs=1e-12)


def test_clock_has_a_corner_at_each_end_of_every_edge():
    words = replay.corner_clock(1e-3).split("pwl(", 1)[1].rstrip(")").split()
    times = [float(word) for word in words[::2]]
    assert len(times) == 1 + 4 * 33 and times == sorted(times)
    assert times[2] - times[1] == pytest.approx(replay.FAST_EDGE)
    assert times[5] - times[1] == pytest.approx(PERIOD)


def test_cuts_fall_while_the_clock_is_low():
    point = replay.grid(7)
    assert (point - replay.FIRST_EDGE) % PERIOD == pytest.approx(0.75 * PERIOD)
    assert replay.grid_floor(point) == pytest.approx(point) and replay.grid_ceil(point) == pytest.approx(point)
    assert replay.grid_floor(point + 0.1 * PERIOD) == pytest.approx(point)
    assert replay.grid_ceil(point + 0.1 * PERIOD) == pytest.approx(replay.grid(8))


def test_an_input_changes_inside_the_band_or_across_it():
    time = np.arange(10) * 1e-6
    assert replay.changing(time, np.zeros(10), 1.8) == []
    step = np.where(time >= 4e-6, 1.8, 0.0)
    assert replay.changing(time, step, 1.8) == [(3e-6, 4e-6)]
    ramp = np.clip((time - 3e-6) * 0.6e6, 0, 1.8)
    assert replay.changing(time, ramp, 1.8) == [(3e-6, 6e-6)]


def test_plan_keeps_the_start_every_change_and_the_watch_after_each_flip():
    layout = replay.plan(CHANGES, FLIPS, WINDOW)
    assert layout.kept[0][0] == 0 and layout.kept[0][1] >= WINDOW[0]
    assert on_grid(layout.kept[0][1])
    for first, last in layout.kept[1:]:
        assert on_grid(first) and on_grid(last)
    assert all(earlier[1] < later[0] for earlier, later in zip(layout.kept, layout.kept[1:]))
    for first, last in CHANGES:
        assert layout.shift(first) is not None and layout.shift(first) == layout.shift(last + replay.AFTER_CYCLES * PERIOD)
    for fire, (first, last) in FLIPS:
        armed = fire + (replay.ARM_CYCLES + replay.AFTER_CYCLES) * PERIOD
        assert layout.shift(first) == layout.shift(last) == layout.shift(armed)
    assert replay.cycles(layout.idle) == replay.IDLE_CYCLES
    assert layout.idle in layout.kept
    assert 150 < layout.cycles < 200


def test_plan_puts_the_idle_block_in_the_middle_of_the_longest_quiet_stretch():
    layout = replay.plan(CHANGES, FLIPS, WINDOW)
    index = layout.kept.index(layout.idle)
    before, after = layout.idle[0] - layout.kept[index - 1][1], layout.kept[index + 1][0] - layout.idle[1]
    assert abs(before - after) <= PERIOD * 1.01
    assert before > 100 * PERIOD


def test_replay_time_joins_the_kept_spans_end_to_end():
    layout = replay.plan(CHANGES, FLIPS, WINDOW)
    for earlier, later in zip(layout.kept, layout.kept[1:]):
        assert layout.replayed(earlier[1]) == pytest.approx(layout.replayed(later[0]), abs=1e-12)
    assert layout.replayed((layout.kept[1][1] + layout.kept[2][0]) / 2) is None
    assert layout.stop == pytest.approx(sum(last - first for first, last in layout.kept), abs=1e-12)


def test_plan_refuses_a_flip_outside_the_period_or_no_room_for_idle_cycles():
    with pytest.raises(WaveError):
        replay.plan(CHANGES, [(1.9e-3, (1.8e-3, 2.5e-3))], WINDOW)
    busy = [(WINDOW[0] + index * 20 * PERIOD, WINDOW[0] + index * 20 * PERIOD + 1e-6) for index in range(80)]
    with pytest.raises(WaveError):
        replay.plan(busy, FLIPS, WINDOW)


def test_input_corners_are_in_replay_time():
    layout = replay.Plan([(0.0, 1e-3), (2e-3, 3e-3)], (2e-3, 3e-3), (0.0, 3e-3))
    time = np.linspace(0, 3e-3, 3001)
    values = np.where(time > 2.5e-3, 1.8, 0.0)
    words = replay.corners(time, values, layout).split()
    times, levels = [float(word) for word in words[::2]], [float(word) for word in words[1::2]]
    assert times == sorted(times) and times[-1] == pytest.approx(2e-3)
    assert levels[0] == 0 and levels[-1] == 1.8
    assert np.interp(1.5e-3 - 2e-6, times, levels) == 0
    assert np.interp(1.5e-3 + 1e-6, times, levels) == 1.8
    assert len(times) < 10


def test_cuts_need_still_inputs():
    layout = replay.Plan([(0.0, 1e-3), (2e-3, 3e-3)], (2e-3, 3e-3), (0.0, 3e-3))
    time = np.linspace(0, 3e-3, 301)
    replay.quiet_at_cuts({"cmp": (time, np.full_like(time, 1.8))}, layout, 1.8)
    with pytest.raises(WaveError):
        replay.quiet_at_cuts({"cmp": (time, np.where(time > 1.5e-3, 1.8, 0.0))}, layout, 1.8)


def test_left_out_cycles_are_charged_as_idle_ones():
    layout = replay.Plan([(0.0, 10 * PERIOD), (50 * PERIOD, 82 * PERIOD)], (50 * PERIOD, 82 * PERIOD), (5 * PERIOD, 105 * PERIOD))
    time = np.linspace(0, layout.stop, 42001)
    values = np.full_like(time, 20e-9)
    flip = (6 * PERIOD, 8 * PERIOD)
    values[(time >= flip[0]) & (time < flip[1])] += 1e-6
    total, flips, cycle = replay.account(layout, time, values, [flip])
    assert cycle == pytest.approx(20e-9 * PERIOD, rel=1e-6)
    assert total == pytest.approx(20e-9 * 100 * PERIOD + 1e-6 * 2 * PERIOD, rel=1e-3)
    assert flips == pytest.approx([(20e-9 + 1e-6) * 2 * PERIOD], rel=1e-3)
    with pytest.raises(WaveError):
        replay.account(layout, time, values, [(9 * PERIOD, 51 * PERIOD)])


def test_replay_edges_must_be_the_period_runs():
    layout = replay.Plan([(0.0, 1e-3), (2e-3, 3e-3)], (2e-3, 3e-3), (0.0, 3e-3))
    replay.matched([0.5e-3, 2.5e-3], [0.5e-3 + PERIOD, 1.5e-3], layout, "start")
    with pytest.raises(WaveError):
        replay.matched([0.5e-3, 1.5e-3], [0.5e-3, 1.5e-3], layout, "start")
    with pytest.raises(WaveError):
        replay.matched([0.5e-3, 2.5e-3], [0.5e-3], layout, "start")
    with pytest.raises(WaveError):
        replay.matched([0.5e-3, 2.5e-3], [0.5e-3, 1.5e-3 + 2 * PERIOD], layout, "start")


def test_logic_power_counts_its_rail_and_the_charge_into_its_pins():
    class Record(dict):
        pass
    record = Record({"vdd": np.array([1.8, 1.8]), "i(vdds)": np.array([-1e-8, -1e-8]),
                     "i(vprst)": np.array([0.0, 0.0]), "i(vpcmp)": np.array([1e-6, -1e-6]), "i(vpdone)": np.array([0.0, 0.0])})
    assert replay.drawn(record, 1.8) == pytest.approx([1.8e-8 + 1.8e-6, 1.8e-8])


def test_spice_numbers():
    assert replay.spice_number("150000u") == pytest.approx(0.15)
    assert replay.spice_number("1e+06u") == pytest.approx(1.0)
    assert replay.spice_number("0.42") == pytest.approx(0.42)
    assert replay.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        replay.spice_number("{w}")


LIBRARY = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND A n VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
.ends
"""

MODELS = """.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
.model nshort_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 6.4E-7
+ wmax = 7.4E-7 version = 4.5
.model nshort_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 5.5E-7 version = 4.5
.model nshort_model.3 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 5.5E-7 version = 4.5
.ends sky130_fd_pr__nfet_01v8
.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
.model nhv_model.1 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 5.5E-7
.ends sky130_fd_pr__nfet_g5v0d10v5
"""


def test_sizes_come_from_the_placed_kit_cells_only():
    sizes = replay.kit_sizes(LIBRARY, "x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1\n")
    rounded = {device: {tuple(round(value * 1e9) for value in size[:2]) + size[2:] for size in found} for device, found in sizes.items()}
    assert rounded == {"sky130_fd_pr__nfet_01v8": {(150, 650, 1.0)}, "sky130_fd_pr__pfet_01v8_hvt": {(150, 1000, 1.0)}}
    with pytest.raises(ValueError):
        replay.kit_sizes(LIBRARY, "x1 a y cessa_ctrl\n")


def test_models_keep_only_the_bins_of_the_sizes_placed():
    sizes = replay.kit_sizes(LIBRARY, "x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1\nx2 a 0 0 vdd vdd y sky130_fd_sc_hd__buf_1\n")
    text, devices = replay.pruned_models(MODELS, sizes)
    assert devices == {"sky130_fd_pr__nfet_01v8"}
    assert "nshort_model.1 " in text and "nshort_model.2 " in text and "nshort_model.3" not in text
    assert "Msky130_fd_pr__nfet_01v8" in text and ".ends sky130_fd_pr__nfet_01v8" in text
    assert "g5v0d10v5" not in text
    assert text.count("wmax") == 2


def test_a_size_without_a_bin_is_an_error():
    with pytest.raises(ValueError):
        replay.pruned_models(MODELS, {"sky130_fd_pr__nfet_01v8": {(0.15e-6, 2e-6, 1.0)}})


def test_bins_hold_their_edges():
    assert replay.holds((1.5e-7, 1.8e-7, 4.2e-7, 5.5e-7), (1.5e-7, 5.5e-7, 1.0))
    assert replay.holds((1.5e-7, 1.8e-7, 4.2e-7, 5.5e-7), (1.5e-7, 1.0e-6, 2.0))
    assert not replay.holds((1.5e-7, 1.8e-7, 4.2e-7, 5.5e-7), (1.5e-7, 6.4e-7, 1.0))
    assert replay.bin_range([".model x.1 nmos", "+ level = 54"]) is None


def test_deck_keeps_every_clock_corner_and_the_default_charge_tolerance(monkeypatch):
    layout = replay.plan(CHANGES, FLIPS, WINDOW)
    text = replay.deck(layout, "0 0 1e-3 1.8", "0 0", "logic.spice", "/run/kit_header.spice")
    assert '.include "/run/kit_header.spice"' in text
    assert replay.corner_clock(layout.stop) in text and "pulse(" not in text
    assert "minbreak=1e-12" in text and "chgtol" not in text
    assert f"tran 2u {layout.stop + replay.TAIL:.9g} 0 20u" in text
