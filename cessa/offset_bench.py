"""Comparator offset after the logic's own trim search, at the search ratio and at the operating threshold.

Each mismatch sample runs the logic's search from reset on transistors, then
ramps each terminal through the comparator's threshold with the code found,
at the search ratio and at the operating ratio. The same two decks run once
more without mismatch, and each sample's operating threshold is held to that
mismatch-free one.
"""

import os
import re
import sys
from pathlib import Path

from . import waves
from .circuit import link_logic, simulate
from .conditions import KIT_CELLS, clock_and_reset
from .report import figure
from .waves import WaveError

CALIBRATION_STOP = 2.0e-3
SETTLE = 2e-3

# (ratio, from, to) of each ramp in volts, and its slope in V/s
SEARCH_RAMP = (0, -0.025, 0.025)
OPERATE_RAMP = (1, -0.22, -0.08)
SLOPE = 5.0

HEAD = """* offset, {what}
.include "{header}"
.include "{netlist}"
.include "{kit}"
.include "{root}/cells/cessa.spice"
.include "cessa_ctrl_cosim.spice"
vdds vdds 0 {{vdd}}
rdds vdds vdd 1
cdd vdd 0 100n
"""

CALIBRATE = """{head}
* Both terminals of a harvester at rest, between conduction windows
rps vp 0 1meg
cp vp 0 10n
rns vn 0 1meg
cn vn 0 10n

{clock}
vdone dones 0 0
rdone dones done 1k

xsense vp vn sel start done nb pb vdd 0 clk rst_n cal_done cessa_sense
* The phase generator's inputs, at rest
csel sel 0 20f
cstart start 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cal_done) v(xsense.trim4) v(xsense.trim3) v(xsense.trim2) v(xsense.trim1) v(xsense.trim0)
tran 2u {stop} 0 20u
wrdata {name}.txt v(cal_done) v(xsense.trim4) v(xsense.trim3) v(xsense.trim2) v(xsense.trim1) v(xsense.trim0)
.endc
.end
"""

RAMPS = """{head}
xbias izcd_bias idac nb pb vdd 0 bias
vmz izcd izcd_bias 0
xzcd vp vn sel cal ratio izcd ntrim cmp vdd 0 zcd
xdac trim0 trim1 trim2 trim3 trim4 cal idac ntrim vdd 0 trim_dac
xbcmp cmp 0 0 vdd vdd cmp_l sky130_fd_sc_hd__buf_1
ccmp cmp_l 0 2f

{digital}
vns vns 0 pwl({vn_points})
rns vns vn 10k
cn vn 0 10n
vps vps 0 pwl({vp_points})
rps vps vp 10k
cp vp 0 10n
vhigh high 0 {{vrect}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vp) v(vn) v(cmp) i(vmz)
tran 5u {stop} 0 20u
wrdata {name}.txt v(vp) v(vn) v(cmp) i(vmz)
.endc
.end
"""


def head(what, header):
    return HEAD.format(what=what, header=header, netlist=os.environ["SIGNOFF_NETLIST"], kit=os.path.expandvars(KIT_CELLS),
                       root=os.getcwd())


def calibrate_deck(name, header):
    return CALIBRATE.format(
        head=head("the logic's search from reset", header), name=name, clock=clock_and_reset(smooth=False), stop=CALIBRATION_STOP,
    )


def digital_source(name, segments, vdd):
    """A logic input through 1 kOhm with 20 ns edges, from (start, level) segments."""
    points = []
    for start, level in segments:
        volts = f"{vdd if level else 0.0:.4g}"
        if not points:
            points.append(f"0 {volts}")
        else:
            points.append(f"{start:.9g} {points[-1].split()[1]}")
            points.append(f"{start + 20e-9:.9g} {volts}")
    return f"v{name}s {name}s 0 pwl({' '.join(points)})\nr{name} {name}s {name} 1k"


def ramps_deck(name, header, ramps, vdd, high):
    """One rising ramp for each (code, selection, (ratio, from, to)) in turn, with the cal switch open."""
    signals = ("sel", "cal", "ratio", "trim4", "trim3", "trim2", "trim1", "trim0")
    segments = {signal: [] for signal in signals}
    terminals = {"vn": [], "vp": []}
    windows, start = [], 0.0
    for code, selection, (ratio, low, top) in ramps:
        length = SETTLE + (top - low) / SLOPE
        for signal, level in zip(signals, (selection, 0, ratio, *(code >> bit & 1 for bit in range(4, -1, -1)))):
            segments[signal].append((start, level))
        ramp_start, ramp_end = start + SETTLE, start + length
        sensed, other = ("vp", "vn") if selection else ("vn", "vp")
        terminals[sensed] += [(start + 1e-6, low), (ramp_start, low), (ramp_end - 2e-6, top), (ramp_end - 1e-6, low)]
        terminals[other] += [(start + 1e-6, high), (ramp_end - 1e-6, high)]
        windows.append((ramp_start, ramp_end - 2e-6))
        start = ramp_end

    def pwl(points):
        return " ".join(f"{time:.9g} {volts:.5g}" for time, volts in points)

    text = RAMPS.format(head=head("trip points on slow ramps with fixed codes", header), name=name,
                        digital="\n".join(digital_source(signal, parts, vdd) for signal, parts in segments.items()),
                        vn_points=pwl(terminals["vn"]), vp_points=pwl(terminals["vp"]), stop=f"{start:.6g}")
    return text, windows


def trip(record, level, sensed, window):
    """The sensed terminal's voltage at the first rise of cmp inside a window."""
    rises = [time for time in waves.crossings(record.time, record["cmp"], level, +1) if window[0] < time < window[1]]
    if not rises:
        raise WaveError(f"cmp never rises between {window[0] * 1e3:.3f} and {window[1] * 1e3:.3f} ms")
    return waves.at(record.time, record[sensed], rises[0])


def trim_code(record, level):
    """The code that the logic holds just after raising cal_done."""
    when = waves.crossings(record.time, record["cal_done"], level, +1)
    if not when:
        raise WaveError("cal_done never rises")
    value = 0
    for bit in range(4, -1, -1):
        value = 2 * value + int(waves.at(record.time, record[f"xsense.trim{bit}"], when[0] + 10e-6) > level)
    return value


def nominal(header):
    """The same corner without mismatch."""
    text, count = re.subn(r"(?im)^(\.param\s+mc_mm_switch\s*=\s*)1\b", r"\g<1>0", header)
    if not count:
        raise ValueError("the header sets no mismatch switch to turn off")
    return text


def measure(folder, tag, header, vdd, high, ramps_of):
    """The code that the logic finds, and the trip points of the ramps made with it."""
    level = vdd / 2
    code = trim_code(simulate(folder, f"calibrate{tag}", calibrate_deck(f"calibrate{tag}", header)), level)
    ramps = ramps_of(code)
    text, windows = ramps_deck(f"ramps{tag}", header, ramps, vdd, high)
    record = simulate(folder, f"ramps{tag}", text)
    trips = [trip(record, level, "vp" if selection else "vn", window) for (_, selection, _), window in zip(ramps, windows)]
    return code, trips, bias_current(record)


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

    def sample_ramps(code):
        return [(code, 0, SEARCH_RAMP), (code, 1, SEARCH_RAMP), (code, 0, OPERATE_RAMP), (code, 1, OPERATE_RAMP),
                (16, 0, SEARCH_RAMP), (16, 1, SEARCH_RAMP)]

    def reference_ramps(code):
        return [(code, 0, OPERATE_RAMP), (code, 1, OPERATE_RAMP)]

    code, trips, izcd = measure(folder, "", header, vdd, high, sample_ramps)
    _, reference, izcd_nominal = measure(folder, "_nominal", str(plain), vdd, high, reference_ramps)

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
    return 0


if __name__ == "__main__":
    sys.exit(main())
