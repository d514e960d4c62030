"""Comparator offset after the logic's own trim search, at the search ratio and at the operating threshold.

Each mismatch sample runs three decks: the control block from reset with the
real logic, which trims the comparator and then fires on a slow rising ramp of
each terminal in turn; the comparator alone with the trim found and with
mid-code, on slow ramps at the search ratio; and the first deck again without
mismatch, which gives the operating thresholds that a sample is held to.
"""

import os
import re
import sys
from pathlib import Path

from . import waves
from .harvest_bench import KIT_CELLS, link_logic, simulate
from .report import figure
from .waves import WaveError

CLOCK_PERIOD = 1 / 32768
RESET_RELEASE = 3 * CLOCK_PERIOD

# Ramps of the operating deck: each terminal rests low until the logic arms, then rises slowly.
LOW = -0.30
OPERATE_RAMP = 20.0  # V/s
FIRST_RAMP = 3e-3
SWAP = 13e-3
SECOND_RAMP = 15e-3
OPERATE_STOP = 26e-3

# Ramps of the fixed-code deck, through the threshold at the search ratio
SEARCH_FROM = -0.03
SEARCH_TO = 0.03
SEARCH_RAMP = 5.0  # V/s
SEARCH_LENGTH = (SEARCH_TO - SEARCH_FROM) / SEARCH_RAMP

COMMON = """.include "{header}"
.include "{netlist}"
.include "{kit}"
.include "{root}/cells/cessa.spice"
.include "cessa_ctrl_cosim.spice"
vdds vdds 0 {{vdd}}
rdds vdds vdd 1
cdd vdd 0 100n
vhvs vhv 0 {{vrect}}
"""

OPERATE = """* offset, operating thresholds through the logic
{common}
* Terminals through the harvester's own capacitance
vns vns 0 pwl(0 {low} {first} {low} {swap} {swap_level} {swap_end} {high})
rns vns vn 10k
cn vn 0 10n
vps vps 0 pwl(0 {high} {swap} {high} {swap_end} {low} {second} {low} {stop} {stop_level})
rps vps vp 10k
cp vp 0 10n

vclk clks 0 pulse(0 {{vdd}} 10u 20n 20n {clock_high} {clock_period})
rclk clks clk 1k
vrst rsts 0 pwl(0 0 {release} 0 {release_end} {{vdd}})
rrst rsts rst_n 1k

xcontrol vp vn e1tp e1tn e1bp e1bn e2tp e2tn e2bp e2bn e3tp e3tn e3bp e3bn esa esb vdd 0 clk rst_n cal_done cessa_control
{drivers}
.control
set wr_singlescale
set wr_vecnames
save v(vp) v(vn) v(cal_done) v(xcontrol.cmp) v(xcontrol.sel) v(xcontrol.start) v(xcontrol.trim4) v(xcontrol.trim3) v(xcontrol.trim2) v(xcontrol.trim1) v(xcontrol.trim0)
tran 2u {stop} 0 5u
wrdata {name}.txt v(vp) v(vn) v(cal_done) v(xcontrol.cmp) v(xcontrol.sel) v(xcontrol.start) v(xcontrol.trim4) v(xcontrol.trim3) v(xcontrol.trim2) v(xcontrol.trim1) v(xcontrol.trim0)
.endc
.end
"""

FIXED = """* offset, trip points at the search ratio with fixed codes
{common}
xbias izcd idac iphase vdd 0 bias
xzcd vp vn sel cal ratio izcd ntrim cmp vdd 0 zcd
xdac trim0 trim1 trim2 trim3 trim4 idac ntrim vdd 0 trim_dac
xload cmp 0 0 vdd vdd cmp_l sky130_fd_sc_hd__buf_1
cload cmp_l 0 2f
* The phase generator's mirror input, at rest
xiphase iphase iphase vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

{digital}
vns vns 0 pwl({vn_points})
rns vns vn 10k
cn vn 0 10n
vps vps 0 pwl({vp_points})
rps vps vp 10k
cp vp 0 10n

.control
set wr_singlescale
set wr_vecnames
save v(vp) v(vn) v(cmp)
tran 5u {stop} 0 10u
wrdata fixed.txt v(vp) v(vn) v(cmp)
.endc
.end
"""

DRIVER = "xd{name} {name} on{name} off{name} vdd vhv 0 ls_driver"
SWITCHES = ["e1tp", "e1tn", "e1bp", "e1bn", "e2tp", "e2tn", "e2bp", "e2bn", "e3tp", "e3tn", "e3bp", "e3bn", "esa", "esb"]


def common(header):
    return COMMON.format(header=header, netlist=os.environ["SIGNOFF_NETLIST"], kit=os.path.expandvars(KIT_CELLS), root=os.getcwd())


def operate_deck(name, header, high):
    return OPERATE.format(
        common=common(header), name=name, low=LOW, high=f"{high:.4g}", first=FIRST_RAMP, swap=SWAP,
        swap_level=f"{LOW + (SWAP - FIRST_RAMP) * OPERATE_RAMP:.6g}", swap_end=SWAP + 50e-6, second=SECOND_RAMP,
        stop_level=f"{LOW + (OPERATE_STOP - SECOND_RAMP) * OPERATE_RAMP:.6g}", clock_high=f"{CLOCK_PERIOD / 2 - 20e-9:.6g}", clock_period=f"{CLOCK_PERIOD:.9g}",
        release=f"{RESET_RELEASE:.6g}", release_end=f"{RESET_RELEASE + 20e-9:.6g}", stop=OPERATE_STOP,
        drivers="\n".join(DRIVER.format(name=name) for name in SWITCHES),
    )


def digital_source(name, segments, vdd):
    """A logic input through 1 kOhm with 20 ns edges, from (start, level) segments."""
    points = []
    for start, level in segments:
        volts = vdd if level else 0.0
        if points:
            points.append(f"{start:.9g} {points[-1].split()[1]}")
            points.append(f"{start + 20e-9:.9g} {volts:.4g}")
        else:
            points.append(f"0 {volts:.4g}")
    return f"v{name}s {name}s 0 pwl({' '.join(points)})\nr{name} {name}s {name} 1k"


def fixed_deck(codes, vdd, high):
    """One rising ramp for each (code, selection) in turn, at the search ratio with the cal switch open."""
    settle = 2e-3
    window = settle + SEARCH_LENGTH
    segments = {name: [] for name in ("sel", "cal", "ratio", "trim4", "trim3", "trim2", "trim1", "trim0")}
    vn_points, vp_points = [], []
    for index, (code, selection) in enumerate(codes):
        start = index * window
        segments["sel"].append((start, selection))
        segments["cal"].append((start, 0))
        segments["ratio"].append((start, 0))
        for bit in range(5):
            segments[f"trim{bit}"].append((start, code >> bit & 1))
        ramp_start, ramp_end = start + settle, start + window
        sensed, other = (vp_points, vn_points) if selection else (vn_points, vp_points)
        sensed += [(start + 1e-6, SEARCH_FROM), (ramp_start, SEARCH_FROM), (ramp_end - 2e-6, SEARCH_TO), (ramp_end - 1e-6, SEARCH_FROM)]
        other += [(start + 1e-6, high), (ramp_end - 1e-6, high)]
    digital = "\n".join(digital_source(name, parts, vdd) for name, parts in segments.items())

    def pwl(points):
        return " ".join(f"{time:.9g} {volts:.5g}" for time, volts in points)

    text = FIXED.format(common=common(os.environ["SIGNOFF_HEADER"]), digital=digital, vn_points=pwl(vn_points),
                        vp_points=pwl(vp_points), stop=f"{len(codes) * window:.6g}")
    return text, window, settle


def trips(record, level, sensed, windows):
    """Input voltage at the first rise of cmp inside each window."""
    found = []
    for start, stop in windows:
        rises = [time for time in waves.crossings(record.time, record[record_name(record, "cmp")], level, +1) if start < time < stop]
        if not rises:
            raise WaveError(f"cmp never rises between {start * 1e3:.3f} and {stop * 1e3:.3f} ms")
        found.append(waves.at(record.time, record[sensed], rises[0]))
    return found


def record_name(record, name):
    return name if name in record else f"xcontrol.{name}"


def operating_thresholds(record, level):
    """The sensed terminal's voltage at the comparator rise that fired each of the first two flips."""
    time = record.time
    starts = waves.crossings(time, record["xcontrol.start"], level, +1)
    if len(starts) < 2:
        raise WaveError(f"the logic fired {len(starts)} flips on the two ramps, and two are needed")
    rises = waves.crossings(time, record["xcontrol.cmp"], level, +1)
    thresholds = []
    for start, sensed in zip(starts[:2], ("vn", "vp")):
        before = [rise for rise in rises if rise < start]
        if not before:
            raise WaveError("no comparator rise precedes a flip")
        thresholds.append(waves.at(time, record[sensed], before[-1]))
    return thresholds


def trim_code(record, level):
    when = waves.crossings(record.time, record["cal_done"], level, +1)
    if not when:
        raise WaveError("cal_done never rises")
    value = 0
    for bit in range(4, -1, -1):
        value = 2 * value + int(waves.at(record.time, record[f"xcontrol.trim{bit}"], when[0] + 10e-6) > level)
    return value


def nominal(header):
    """The same corner without mismatch."""
    text, count = re.subn(r"(?im)^(\.param\s+mc_mm_switch\s*=\s*)1", r"\g<1>0", header)
    if not count:
        raise ValueError("the header sets no mismatch switch to turn off")
    return text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    high = float(os.environ["SIGNOFF_VRECT"])
    level = vdd / 2
    link_logic(folder)
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    plain = folder / "nominal_header.spice"
    plain.write_text(nominal(header))

    record = simulate(folder, "operate", operate_deck("operate", os.environ["SIGNOFF_HEADER"], high))
    found = trim_code(record, level)
    operating = operating_thresholds(record, level)
    reference = operating_thresholds(simulate(folder, "reference", operate_deck("reference", plain, high)), level)

    codes = [(found, 0), (found, 1), (16, 0), (16, 1)]
    text, window, settle = fixed_deck(codes, vdd, high)
    fixed = simulate(folder, "fixed", text)
    windows = [(index * window + settle, (index + 1) * window) for index in range(len(codes))]
    search = [trips(fixed, level, "vp" if selection else "vn", [span])[0] for (code, selection), span in zip(codes, windows)]

    figure("trim_code", found)
    for selection in (0, 1):
        figure("offset_trimmed_mv", search[selection] * 1e3)
    for value, plain_value in zip(operating, reference):
        figure("offset_trimmed_mv", (value - plain_value) * 1e3)
    for selection in (0, 1):
        figure("offset_untrimmed_mv", search[2 + selection] * 1e3)
    for selection, value in enumerate(operating):
        figure(f"threshold_sel{selection}_mv", value * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
