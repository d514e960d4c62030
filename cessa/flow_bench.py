"""cessa_ctrl through the stock OpenROAD flow on sky130hd, with its routed slack and violations.

Run by signoff as a command bench (in $SIGNOFF_DIR), or by `make flow` (in build/flow).
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .report import children_cpu, figure

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "logic" / "flow"
DESIGN = "cessa_ctrl"
PLATFORM = "sky130hd"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FLOW_MINUTES = 20
TIMING_MINUTES = 2

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$")
UNROUTED = re.compile(r"^unrouted_nets = (\d+)\s*$")
UNANNOTATED = re.compile(r"^unannotated_loaded_drivers = (\d+)\s*$")
AREA = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.\s*$")
CELL_ROW = re.compile(r"^\s+(\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)\s*$")


class FlowError(Exception):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


# Report parsing

def worst_slack(text, name="report"):
    """Least slack over every path of an OpenSTA report_checks report."""
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowError(f"{name}: unparsed slack line {line.strip()!r}")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise FlowError(f"{name}: slack {value} marked {match.group(2)}")
        slacks.append(value)
    if "No paths found" in text or not slacks:
        raise FlowError(f"{name}: no timed path")
    return min(slacks)


def route_violations(log, drc_report):
    """Detailed-route DRC violations, from the router's last count and its report, which must agree."""
    counts = [int(match.group(1)) for match in map(ROUTE_COUNT.search, log.splitlines()) if match]
    if not counts:
        raise FlowError("the route log has no violation count")
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    if drc_report.strip() and not listed:
        raise FlowError("the DRC report lists nothing that reads as a violation")
    if listed != counts[-1]:
        raise FlowError(f"the DRC report lists {listed} violations and the route log counts {counts[-1]}")
    return listed


def antenna_violations(log):
    """Nets that break the antenna rule at the router's last check."""
    counts = [int(match.group(1)) for match in map(ANTENNA_NETS.search, log.splitlines()) if match]
    if not counts:
        raise FlowError("the route log has no antenna check")
    return counts[-1]


def _count(pattern, text, what):
    values = [int(match.group(1)) for match in map(pattern.match, text.splitlines()) if match]
    if len(values) != 1:
        raise FlowError(f"the net report has no single count of {what}")
    return values[0]


def unrouted_nets(text):
    return _count(UNROUTED, text, "unrouted nets")


def check_annotation(text):
    """Every loaded net carries the extracted parasitics, or the slack is not the routed one."""
    missing = _count(UNANNOTATED, text, "unannotated drivers")
    if missing:
        raise FlowError(f"{missing} loaded drivers have no extracted parasitics")


def design_area(text):
    """Cell area in um2 and utilisation in percent, from the last report_design_area."""
    found = [match for match in map(AREA.match, text.splitlines()) if match]
    if not found:
        raise FlowError("no design area reported")
    return float(found[-1].group(1)), float(found[-1].group(2))


def cell_count(text):
    """Placed cells without fill and tap cells, from report_cell_usage's type table."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.startswith("Cell type report:"))
    except StopIteration:
        raise FlowError("no cell type report") from None
    rows = {}
    for line in lines[start + 1:]:
        match = CELL_ROW.match(line)
        if not match:
            break
        rows[match.group(1)] = int(match.group(2))
    if "Total" not in rows:
        raise FlowError("the cell type report has no total")
    count = rows["Total"] - rows.get("Fill cell", 0) - rows.get("Tap cell", 0)
    if sum(value for key, value in rows.items() if key != "Total") != rows["Total"]:
        raise FlowError("the cell type report does not add up")
    return count


# Runs

def run(command, log, minutes, env=None, cwd=None):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran past {minutes} minutes, see {log}") from None
    if done.returncode:
        raise FlowError(f"{command[0]} ended with {done.returncode}, see {log}")


def flow(work, cores):
    """The stock flow from RTL to the routed, extracted block."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)
    run(["make", "-C", home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={orfs}",
         f"NUM_CORES={cores}", "finish"], work / "flow.log", FLOW_MINUTES)
    return orfs


def timing(orfs, work, corner):
    """Routed slack at one library corner, alone in its session."""
    folder = work / "timing" / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / LIBERTY[corner]
    env = dict(os.environ,
               FLOW_RESULTS=str(orfs / "results" / PLATFORM / DESIGN / "base"),
               FLOW_TIMING=str(folder),
               FLOW_CORNER=corner,
               FLOW_LIBERTY=str(library),
               FLOW_SDC=str(FLOW / "constraint.sdc"))
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "timing.tcl")],
        folder / f"{corner}.log", TIMING_MINUTES, env=env)
    nets = _read(folder / f"nets_{corner}.rpt")
    check_annotation(nets)
    return {
        "setup": worst_slack(_read(folder / f"setup_{corner}.rpt"), f"setup_{corner}.rpt"),
        "hold": worst_slack(_read(folder / f"hold_{corner}.rpt"), f"hold_{corner}.rpt"),
        "unrouted": unrouted_nets(nets),
    }


def figures(orfs, work):
    logs = orfs / "logs" / PLATFORM / DESIGN / "base"
    reports = orfs / "reports" / PLATFORM / DESIGN / "base"
    route_log = _read(logs / "5_2_route.log")
    drc = route_violations(route_log, _read(reports / "5_route_drc.rpt"))
    antennas = antenna_violations(route_log)
    corners = {corner: timing(orfs, work, corner) for corner in LIBERTY}
    unrouted = max(result["unrouted"] for result in corners.values())
    final = _read(logs / "6_report.log")
    area, utilisation = design_area(final)
    results = {
        "violations": drc + antennas + unrouted,
        "drc_violations": drc,
        "antenna_violations": antennas,
        "unrouted_nets": unrouted,
        "setup_slack_ns": min(result["setup"] for result in corners.values()),
        "hold_slack_ns": min(result["hold"] for result in corners.values()),
    }
    for corner, result in corners.items():
        results[f"setup_slack_{corner}_ns"] = result["setup"]
        results[f"hold_slack_{corner}_ns"] = result["hold"]
    results.update(cells=cell_count(final), area_um2=area, utilisation_pct=utilisation)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=None, help="run folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, default=1)
    args = parser.parse_args(argv)
    work = args.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        orfs = flow(work, args.cores)
        results = figures(orfs, work)
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")

    for name, value in results.items():
        figure(name, value)
    figure("cpu_s", children_cpu())
    figure("wall_s", time.monotonic() - start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
