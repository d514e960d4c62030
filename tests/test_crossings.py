from pathlib import Path

import pytest

from cessa import crossings
from cessa.crossings import CrossingError, Invocation

CASES = Path(__file__).parent / "cases"
WITH_VRECT = ["rectifier_drop", "zcd_trip", "switch_ron", "driver_edge", "power_up", "calibration"]


def printout():
    return (CASES / "crossings_vrect.txt").read_text()


def test_figures_of_each_run_are_read():
    runs, _ = crossings.parse(printout(), WITH_VRECT)
    by_label = {(run.bench, run.conditions): run for run in runs}
    assert by_label["rectifier_drop", "vrect=2.0"].figures["vd_mv"] == pytest.approx(291.7)
    assert by_label["switch_ron", "vrect=2.0"].figures["ron_worst_ohm"] == pytest.approx(640.5)
    assert by_label["power_up", "vrect=2.0 ramp_us=1"].figures["sw_on_max_v"] == pytest.approx(0.001)
    assert by_label["power_up", "vrect=2.0 ramp_us=1000"].figures["sw_on_max_v"] == pytest.approx(0.003)
    assert by_label["calibration", "vrect=2.0"].figures["cycles"] == 53


def test_a_failed_run_is_kept_as_a_fault():
    runs, _ = crossings.parse(printout(), WITH_VRECT)
    failed = [run for run in runs if run.fault]
    assert [run.bench for run in failed] == ["driver_edge"]
    assert "timestep too small" in failed[0].fault
    assert not failed[0].figures


def test_row_verdicts_are_signoffs_own():
    _, rows = crossings.parse(printout(), WITH_VRECT)
    status = {row.name: row.status for row in rows}
    assert status == {"rectifier_drop": "met", "switch_ron": "missed", "power_up": "met", "calibration_cycles": "met"}


def test_tables_count_faults_and_misses():
    call = Invocation("ss_cold_rc_low", 2.0, WITH_VRECT)
    body, faults, misses = crossings.tables([(call, printout())])
    assert (faults, misses) == (1, 1)
    assert "| switch_ron | missed, 640.5 Ohm |" in body
    assert "Run failed at ss_cold_rc_low, vrect 2.0: ngspice: timestep too small" in body
    assert "| ron_worst_ohm | 640.5 |" in body


def test_a_garbled_figure_fails():
    with pytest.raises(CrossingError, match="not a number"):
        crossings.parse((CASES / "crossings_garbled.txt").read_text(), ["rectifier_drop"])


def test_a_bench_that_printed_nothing_fails():
    with pytest.raises(CrossingError, match="no run of bias_startup"):
        crossings.parse(printout(), WITH_VRECT + ["bias_startup"])


def test_a_cut_printout_fails():
    text = "\n".join(line for line in printout().splitlines() if not line.startswith("Not a sign-off"))
    with pytest.raises(CrossingError, match="closing line"):
        crossings.parse(text, WITH_VRECT)


def test_an_empty_printout_fails():
    with pytest.raises(CrossingError):
        crossings.parse("", ["rectifier_drop"])


def test_a_signoff_error_fails():
    with pytest.raises(CrossingError, match="could not run"):
        crossings.parse("SIGNOFF ERROR: the deck of bench x never uses {vrect}\n", ["rectifier_drop"])


def test_a_run_at_another_corner_fails():
    call = Invocation("ff_hot_1v6_rc_high", 2.0, WITH_VRECT)
    with pytest.raises(CrossingError, match="shows a run at ss_cold_rc_low"):
        crossings.tables([(call, printout())])


def test_plan_covers_every_bench_at_every_crossing():
    calls = crossings.plan()
    for corner in crossings.CORNERS:
        for bench, (_, takes) in crossings.BENCHES.items():
            points = [call.vrect for call in calls if call.corner == corner and bench in call.benches]
            assert points == (list(crossings.VRECT) if takes else [None])
    command = calls[0].command()
    assert command[:3] == ["signoff", "sim", "benches/crossings.toml"]
    assert command[command.index("--samples") + 1] == "0"
    assert command[-2:] == ["--at", "vrect=2"]
