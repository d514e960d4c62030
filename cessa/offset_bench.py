"""Comparator offset after the logic's own trim search, at the search ratio and at the operating threshold.

Each mismatch sample is one ngspice run, so the search and the trip points see one draw. The
logic searches from reset on transistors, then the bench takes over sel, cal and ratio and
ramps each terminal through the comparator's threshold with the code that the logic holds, at
the search ratio and at the operating ratio, and last takes over the trim lines as well for
the untrimmed ramps at code 16. The same deck runs once more without mismatch, and each
sample's operating threshold is held to that mismatch-free one.
"""

import os
import re
import sys
from pathlib import Path

from . import waves
from .circuit import link_logic, simulate
from .conditions import CLOCK_PERIOD, EDGE, KIT_CELLS, RESET_RELEASE, clock_corners
from .report import children_cpu, figure
from .waves import WaveError

# The logic raises cal_done at cycle 53, about 1.72 ms after reset. The clock's last period
# starts before CLOCK_STOP, so that it ends 20 us before the take-over.
TAKE_OVER = 2.0e-3
CLOCK_STOP = TAKE_OVER - 20e-6 - CLOCK_PERIOD
SETTLE = 2e-3

# (ratio, from, to) of each ramp in volts, and its slope in V/s
SEARCH_RAMP = (0, -0.025, 0.025)
OPERATE_RAMP = (1, -0.22, -0.08)
SLOPE = 5.0
UNTRIMMED = 16

# Lines that the bench takes from the logic, and the node each reaches in the comparator or DAC
CONTROL = ("sel", "cal", "ratio")
TRIM = ("trim4", "trim3", "trim2", "trim1", "trim0")

DECK = """* offset, the logic's search and the trip ramps in one run
.include "{header}"
.include "{netlist}"
.include "{kit}"
.include "{root}/cells/cessa.spice"
.include "cessa_ctrl_cosim.spice"
vdds vdds 0 {{vdd}}
rdds vdds vdd 1
cdd vdd 0 100n

xbias izcd_bias idac nb pb vdd 0 bias
vmz izcd izcd_bias 0
xzcd vp vn sel cal ratio izcd ntrim cmp vdd 0 zcd
xdac trim0 trim1 trim2 trim3 trim4 cal idac ntrim vdd 0 trim_dac

* The logic behind its kit buffers, as in cessa_sense
xbrst rst_n 0 0 vdd vdd rst_l sky130_fd_sc_hd__buf_1
xbcmp cmp 0 0 vdd vdd cmp_l sky130_fd_sc_hd__buf_1
xbdone done 0 0 vdd vdd done_l sky130_fd_sc_hd__buf_1
xctrl clk rst_l cmp_l done_l sel_l cal_l ratio_l start_l t4_l t3_l t2_l t1_l t0_l cal_done_l vdd 0 cessa_ctrl
xbsel sel_l 0 0 vdd vdd sel_b sky130_fd_sc_hd__buf_1
xbcal cal_l 0 0 vdd vdd cal_b sky130_fd_sc_hd__buf_1
xbratio ratio_l 0 0 vdd vdd ratio_b sky130_fd_sc_hd__buf_1
xbstart start_l 0 0 vdd vdd start sky130_fd_sc_hd__buf_1
xbt4 t4_l 0 0 vdd vdd trim4_b sky130_fd_sc_hd__buf_1
xbt3 t3_l 0 0 vdd vdd trim3_b sky130_fd_sc_hd__buf_1
xbt2 t2_l 0 0 vdd vdd trim2_b sky130_fd_sc_hd__buf_1
xbt1 t1_l 0 0 vdd vdd trim1_b sky130_fd_sc_hd__buf_1
xbt0 t0_l 0 0 vdd vdd trim0_b sky130_fd_sc_hd__buf_1
xbcd cal_done_l 0 0 vdd vdd cal_done sky130_fd_sc_hd__buf_1
cstart start 0 5f
vdone dones 0 0
rdone dones done 1k

* Clock until the take-over, then at rest, and reset
vclk clks 0 pwl({clock})
rclk clks clk 1k
vrst rsts 0 pwl(0 0 {release:.6g} 0 {released:.6g} {{vdd}})
rrst rsts rst_n 1k

* Take-over. Each line reaches its block through 1 kOhm, from the logic's buffer until take
* rises and from the bench's source after it, like a bench source's own 1 kOhm.
vtake take 0 pwl(0 0 {take_control:.9g} 0 {take_control_end:.9g} 1)
vtaketrim taketrim 0 pwl(0 0 {take_trim:.9g} 0 {take_trim_end:.9g} 1)
{take}

{digital}

* Harvester terminals through 10 kOhm onto 10 nF, both at rest through the search
vns vns 0 pwl({vn_points})
rns vns vn 10k
cn vn 0 10n
vps vps 0 pwl({vp_points})
rps vps vp 10k
cp vp 0 10n

.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vp) v(vn) v(cmp) v(cal_done) v(trim4_b) v(trim3_b) v(trim2_b) v(trim1_b) v(trim0_b) i(vmz)
tran 5u {stop} 0 20u
wrdata {name}.txt v(vp) v(vn) v(cmp) v(cal_done) v(trim4_b) v(trim3_b) v(trim2_b) v(trim1_b) v(trim0_b) i(vmz)
.endc
.end
"""


def take_over(line, switch):
    """The line's two 1 kOhm paths: from the logic's buffer until switch rises, then from the bench."""
    return "\n".join([
        f"bl{line} {line}_b {line} i = v({line}_b, {line}) * 1m * (1 - v({switch})) + v({line}_b, {line}) * 1e-15",
        f"bb{line} {line}s {line} i = v({line}s, {line}) * 1m * v({switch}) + v({line}s, {line}) * 1e-15",
    ])


def digital_source(name, segments, vdd):
    """A bench logic level with 20 ns edges, from (start, level) segments."""
    points = []
    for start, level in segments:
        volts = f"{vdd if level else 0.0:.4g}"
        if not points:
            points.append(f"0 {volts}")
        else:
            points.append(f"{start:.9g} {points[-1].split()[1]}")
            points.append(f"{start + 20e-9:.9g} {volts}")
    return f"v{name}s {name}s 0 pwl({' '.join(points)})"


def ramps(code=UNTRIMMED):
    """(code or None for the logic's, selection, (ratio, from, to)) of each ramp in turn."""
    return [(None, 0, SEARCH_RAMP), (None, 1, SEARCH_RAMP), (None, 0, OPERATE_RAMP), (None, 1, OPERATE_RAMP),
            (code, 0, SEARCH_RAMP), (code, 1, SEARCH_RAMP)]


def offset_deck(name, header, plan, vdd, high):
    """The deck, and the window of each ramp. Ramps with the logic's code come before those with a fixed one."""
    codes = [code for code, _, _ in plan]
    fixed = [index for index, code in enumerate(codes) if code is not None]
    if fixed and fixed != list(range(fixed[0], len(codes))):
        raise ValueError("ramps with a fixed code must come after those with the logic's code")
    segments = {line: [(0.0, 0)] for line in CONTROL + TRIM}
    terminals = {"vn": [(0.0, 0.0)], "vp": [(0.0, 0.0)]}
    windows, start, take_trim = [], TAKE_OVER, None
    for code, selection, (ratio, low, top) in plan:
        length = SETTLE + (top - low) / SLOPE
        for line, level in zip(CONTROL, (selection, 0, ratio)):
            segments[line].append((start, level))
        if code is not None:
            take_trim = start if take_trim is None else take_trim
            for bit, line in zip(range(4, -1, -1), TRIM):
                segments[line].append((start, code >> bit & 1))
        ramp_start, ramp_end = start + SETTLE, start + length
        sensed, other = ("vp", "vn") if selection else ("vn", "vp")
        terminals[sensed] += [(start + 1e-6, low), (ramp_start, low), (ramp_end - 2e-6, top), (ramp_end - 1e-6, low)]
        terminals[other] += [(start + 1e-6, high), (ramp_end - 1e-6, high)]
        windows.append((ramp_start, ramp_end - 2e-6))
        start = ramp_end
    if take_trim is None:
        take_trim = start + 1e-3

    def pwl(points):
        return " ".join(f"{time:.9g} {volts:.5g}" for time, volts in points)

    take = [take_over(line, "take") for line in CONTROL] + [take_over(line, "taketrim") for line in TRIM]
    text = DECK.format(
        name=name, header=header, netlist=os.environ["SIGNOFF_NETLIST"], kit=os.path.expandvars(KIT_CELLS), root=os.getcwd(),
        clock=clock_corners(CLOCK_STOP), release=RESET_RELEASE, released=RESET_RELEASE + EDGE,
        take_control=TAKE_OVER, take_control_end=TAKE_OVER + 1e-6, take_trim=take_trim, take_trim_end=take_trim + 1e-6,
        take="\n".join(take), digital="\n".join(digital_source(line, parts, vdd) for line, parts in segments.items()),
        vn_points=pwl(terminals["vn"]), vp_points=pwl(terminals["vp"]), stop=f"{start:.6g}")
    return text, windows


def trip(record, level, sensed, window):
    """The sensed terminal's voltage at the first rise of cmp inside a window."""
    rises = [time for time in waves.crossings(record.time, record["cmp"], level, +1) if window[0] < time < window[1]]
    if not rises:
        raise WaveError(f"cmp never rises between {window[0] * 1e3:.3f} and {window[1] * 1e3:.3f} ms")
    return waves.at(record.time, record[sensed], rises[0])


def trim_code(record, level, before=TAKE_OVER):
    """The code that the logic holds on its buffered trim lines just before the bench takes over.

    cal_done must have risen once by then.
    """
    when = [time for time in waves.crossings(record.time, record["cal_done"], level, +1) if time < before]
    if len(when) != 1:
        raise WaveError(f"cal_done rose {len(when)} times before the take-over at {before * 1e3:.3f} ms, and must rise once")
    value = 0
    for line in TRIM:
        value = 2 * value + int(waves.at(record.time, record[f"{line}_b"], before - 10e-6) > level)
    return value


def nominal(header):
    """The same corner without mismatch."""
    text, count = re.subn(r"(?im)^(\.param\s+mc_mm_switch\s*=\s*)1\b", r"\g<1>0", header)
    if not count:
        raise ValueError("the header sets no mismatch switch to turn off")
    return text


def measure(folder, tag, header, vdd, high, plan):
    """The code that the logic finds, the trip point of each ramp, and izcd, from one run."""
    level = vdd / 2
    text, windows = offset_deck(f"offset{tag}", header, plan, vdd, high)
    record = simulate(folder, f"offset{tag}", text)
    code = trim_code(record, level)
    trips = [trip(record, level, "vp" if selection else "vn", window) for (_, selection, _), window in zip(plan, windows)]
    after = record.time >= TAKE_OVER
    return code, trips, bias_current(waves.Waves({name: values[after] for name, values in record.columns.items()}))


def bias_current(record):
    """Mean izcd over the ramps, in amperes."""
    current = waves.mean(record.time, record["i(vmz)"], record.time[0], record.time[-1])
    if current <= 0:
        raise WaveError(f"izcd reads {current:g} A")
    return current


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    high = float(os.environ["SIGNOFF_VRECT"])
    link_logic(folder)
    header = os.environ["SIGNOFF_HEADER"]
    plain = folder / "nominal_header.spice"
    plain.write_text(nominal(Path(header).read_text()))

    code, trips, izcd = measure(folder, "", header, vdd, high, ramps())
    _, reference, izcd_nominal = measure(folder, "_nominal", str(plain), vdd, high, ramps()[2:4])

    figure("trim_code", code)
    for value in trips[0:2]:
        figure("offset_trimmed_mv", value * 1e3)
    for value, plain_value in zip(trips[2:4], reference):
        figure("offset_trimmed_mv", (value - plain_value) * 1e3)
    for value in trips[4:6]:
        figure("offset_untrimmed_mv", value * 1e3)
    for selection, value in enumerate(trips[2:4]):
        figure(f"threshold_sel{selection}_mv", value * 1e3)
    for selection, value in enumerate(trips[0:2]):
        figure(f"trimmed_search_sel{selection}_mv", value * 1e3)
    for selection, (value, plain_value) in enumerate(zip(trips[2:4], reference)):
        figure(f"trimmed_operating_sel{selection}_mv", (value - plain_value) * 1e3)
    figure("izcd_na", izcd * 1e9)
    figure("izcd_nominal_na", izcd_nominal * 1e9)
    figure("cpu_s", children_cpu())
    return 0


if __name__ == "__main__":
    sys.exit(main())
