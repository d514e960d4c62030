from pathlib import Path

import pytest

from cessa import flow_bench
from cessa.flow_bench import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_worst_hold_slack_of_a_routed_report():
    assert flow_bench.worst_slack(case("hold_fast.rpt")) == pytest.approx(0.1581)


def test_a_violated_path_counts_negative():
    text = case("hold_fast.rpt").replace("0.1615   slack (MET)", "-0.0210   slack (VIOLATED)")
    assert flow_bench.worst_slack(text) == pytest.approx(-0.021)


def test_garbled_slack_raises():
    with pytest.raises(FlowError, match="unparsed"):
        flow_bench.worst_slack(case("hold_garbled.rpt"))


def test_slack_sign_against_its_verdict_raises():
    text = case("hold_fast.rpt").replace("0.1615   slack (MET)", "-0.1615   slack (MET)")
    with pytest.raises(FlowError):
        flow_bench.worst_slack(text)


@pytest.mark.parametrize("text", ["", "No paths found.\n", "Startpoint: rst_n\n"])
def test_report_without_a_path_raises(text):
    with pytest.raises(FlowError, match="no timed path"):
        flow_bench.worst_slack(text)


def test_clean_route_reads_zero():
    assert flow_bench.route_violations(case("route_excerpt.txt"), "") == 0
    assert flow_bench.antenna_violations(case("route_excerpt.txt")) == 0


def test_route_violations_from_report_and_log():
    log = case("route_excerpt.txt") + "[INFO DRT-0199]   Number of violations = 2.\n"
    assert flow_bench.route_violations(log, case("drc_two.rpt")) == 2


def test_route_report_against_log_raises():
    with pytest.raises(FlowError, match="route log counts 0"):
        flow_bench.route_violations(case("route_excerpt.txt"), case("drc_two.rpt"))


def test_garbled_drc_report_raises():
    with pytest.raises(FlowError, match="reads as a violation"):
        flow_bench.route_violations(case("route_excerpt.txt"), case("drc_garbled.rpt"))


def test_route_log_without_counts_raises():
    with pytest.raises(FlowError):
        flow_bench.route_violations("Running detail_route.tcl\n", "")
    with pytest.raises(FlowError):
        flow_bench.antenna_violations("Running detail_route.tcl\n")


def test_antenna_count_is_the_last_check():
    log = case("route_excerpt.txt") + "[INFO ANT-0002] Found 3 net violations.\n"
    assert flow_bench.antenna_violations(log) == 3


def test_unrouted_count():
    assert flow_bench.unrouted_nets(case("nets.rpt")) == 0
    with pytest.raises(FlowError):
        flow_bench.unrouted_nets("unrouted_nets = none\n")


def test_cells_and_area_of_the_final_report():
    text = case("final_excerpt.txt")
    assert flow_bench.cell_count(text) == 310
    assert flow_bench.design_area(text) == (3143.0, 66.0)


def test_cell_table_that_does_not_add_up_raises():
    text = case("final_excerpt.txt").replace("Total                                   760", "Total                                   761")
    with pytest.raises(FlowError, match="add up"):
        flow_bench.cell_count(text)


def test_flow_that_cannot_start_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(SystemExit) as ended:
        flow_bench.main(["--work", str(tmp_path)])
    assert "FLOW_HOME" in str(ended.value.code)


def test_unannotated_loaded_driver_raises():
    flow_bench.check_annotation(case("nets.rpt"))
    with pytest.raises(FlowError, match="no extracted parasitics"):
        flow_bench.check_annotation(case("nets.rpt").replace("drivers = 0", "drivers = 2"))
    with pytest.raises(FlowError):
        flow_bench.check_annotation("unrouted_nets = 0\n")
