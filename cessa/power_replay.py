"""The logic's kit-cell netlist on transistors, fed the period run's comparator output and done."""

import dataclasses
import math
import os
import re
from pathlib import Path

import numpy as np

from . import circuit
from . import conditions as bench
from . import oxide, power, waves
from .waves import WaveError

FAST_EDGE = 0.1e-9
FIRST_EDGE = bench.FIRST_EDGE
OPTIONS = ".option klu bypass=1 method=gear minbreak=1e-12"

CMP = "xdut.xcontrol.xsense.cmp"
DONE = "xdut.xcontrol.done"
START = "xdut.xcontrol.start"
SEL = "xdut.xcontrol.sel"
TRIMS = [f"xdut.xcontrol.xsense.trim{bit}" for bit in range(5)]
OUTPUTS = ["sel", "cal", "ratio", "start", "trim_4", "trim_3", "trim_2", "trim_1", "trim_0", "cal_done"]
INPUTS = ["rst_n", "cmp", "done"]

# An input is changing while it lies between 10% and 90% of vdd. The logic answers two
# synchroniser cycles and one state cycle later, and its outputs one more after that.
BAND = 0.1
AFTER_CYCLES = 4

# A flip restarts the timer, and the watch arms no earlier than 32 cycles later, even with
# the comparator already low. Each flip keeps those cycles whole, so that the replay's timer
# agrees with the RTL's until then.
ARM_CYCLES = 32

# Any 32 cycles in a row toggle the timer's five low bits exactly as often as a long run does.
IDLE_CYCLES = 32

# The replay runs on past its last cut by less than a quarter cycle, since wrdata rounds the last time.
TAIL = 2e-6

# Recorded inputs go into the deck at this resolution, since every PWL corner is a breakpoint.
STEP_VOLTS = 0.05

# Replay outputs may differ from the RTL's by one cycle where the comparator output
# crossed its threshold at a clock edge.
MATCH_CYCLES = 1.1

# The kit's netlists give sizes in microns (scale=1u in its models), and its bins are in metres.
SCALE = 1e-6
KIT_MODELS = "models_fet.spice"

DECK = """* kit-cell logic fed the period run's comparator output and done
.include "{header}"
.include "{kit}"
.include "{logic}"

* Rails: the logic's, and the port buffers' own, which the period run already counts
vdds vdds 0 {{vdd}}
rdds vdds vdd 1
cdd vdd 0 100n
vbuf vbuf 0 {{vdd}}

{clock}
rclk clks clk 1k
vrst rsts 0 pwl(0 0 {release:.6g} 0 {release_end:.6g} {{vdd}})
rrst rsts rst_in 1k
vcmp cmp_in 0 pwl({cmp})
vdone done_in 0 pwl({done})

* Input buffers, with ammeters for the charge they give the logic's pins
xbrst rst_in 0 0 vbuf vbuf rst_b sky130_fd_sc_hd__buf_1
xbcmp cmp_in 0 0 vbuf vbuf cmp_b sky130_fd_sc_hd__buf_1
xbdone done_in 0 0 vbuf vbuf done_b sky130_fd_sc_hd__buf_1
vprst rst_b rst_n 0
vpcmp cmp_b cmp 0
vpdone done_b done 0

xctrl clk rst_n cmp done {outputs} vdd 0 cessa_ctrl

* Output buffers as loads
{loads}

{options}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
tran 2u {stop:.9g} 0 20u
wrdata replay.txt {saved}
.endc
.end
"""


def corner_clock(stop):
    """The clock as a PWL source with a corner at each end of every edge, up to stop.

    ngspice 45 drops the breakpoint at the start of some periods of a pulse source with
    sub-nanosecond edges, and a step of a few hundred nanoseconds then crosses a rising
    edge, so a flip-flop takes its data after that data has changed. A PWL corner keeps
    every breakpoint (with minbreak at 1 ps).
    """
    return f"vclk clks 0 pwl({bench.clock_corners(stop, FAST_EDGE)})"


# Cut points

def grid(count):
    """Three quarters of a cycle after a rising edge, where the clock is low and the logic still."""
    return FIRST_EDGE + (count + 0.75) * bench.CLOCK_PERIOD


def grid_floor(time):
    return grid(math.floor((time - grid(0)) / bench.CLOCK_PERIOD + 1e-9))


def grid_ceil(time):
    return grid(math.ceil((time - grid(0)) / bench.CLOCK_PERIOD - 1e-9))


def cycles(span):
    return round((span[1] - span[0]) / bench.CLOCK_PERIOD)


def changing(time, values, vdd):
    """Spans (start, stop) in which the values lie between the rails' bands or cross from one to the other."""
    low, high = BAND * vdd, (1 - BAND) * vdd
    inside = (values > low) & (values < high)
    active = inside[:-1] | inside[1:] | ((values[:-1] <= low) & (values[1:] >= high)) | ((values[:-1] >= high) & (values[1:] <= low))
    spans = []
    for index in np.nonzero(active)[0]:
        if spans and spans[-1][1] == time[index]:
            spans[-1] = (spans[-1][0], time[index + 1])
        else:
            spans.append((time[index], time[index + 1]))
    return spans


def merged(spans):
    result = []
    for start, stop in sorted(spans):
        if result and start <= result[-1][1] + 1e-12:
            result[-1] = (result[-1][0], max(result[-1][1], stop))
        else:
            result.append((start, stop))
    return result


@dataclasses.dataclass
class Plan:
    """Spans of the period run that the replay holds, end to end, and its block of idle cycles."""
    kept: list
    idle: tuple
    window: tuple

    def shift(self, time):
        """How far a time of the period run moves back in the replay, or None where it was left out."""
        removed = 0.0
        last = 0.0
        for start, stop in self.kept:
            removed += start - last
            if start - 1e-12 <= time <= stop + 1e-12:
                return removed
            last = stop
        return None

    def replayed(self, time):
        shift = self.shift(time)
        return None if shift is None else time - shift

    @property
    def stop(self):
        return self.kept[-1][1] - self.shift(self.kept[-1][1])

    @property
    def cycles(self):
        return sum(cycles(span) for span in self.kept)


def plan(changes, flips, window):
    """The spans of the period run that the replay holds.

    changes are the spans in which an input moves, and flips the (rise of start, flip
    window) of each flip. The run is kept whole up to the period's start. Inside the
    period each change keeps the cycle it starts in and AFTER_CYCLES after it ends, and
    each flip keeps its window and the cycles until the watch can arm. One block of
    IDLE_CYCLES is kept in the middle of the longest stretch left out.
    """
    start, stop = window
    spans = [(0.0, grid_ceil(start))]
    for first, last in changes:
        if last > start and first < stop:
            spans.append((grid_floor(first), grid_ceil(last + AFTER_CYCLES * bench.CLOCK_PERIOD)))
    for fire, (first, last) in flips:
        if not start < first < fire < last < stop:
            raise WaveError(f"the flip at {fire * 1e3:.4f} ms does not lie inside the period")
        armed = fire + (ARM_CYCLES + AFTER_CYCLES) * bench.CLOCK_PERIOD
        spans.append((grid_floor(first), grid_ceil(max(last, armed))))
    kept = merged(spans)

    gaps = [(earlier[1], later[0]) for earlier, later in zip(kept, kept[1:])]
    gaps.append((kept[-1][1], grid_floor(stop)))
    longest = max(gaps, key=cycles)
    room = cycles(longest)
    if room < IDLE_CYCLES + 2 * AFTER_CYCLES:
        raise WaveError(f"the longest quiet stretch of the period holds {room} cycles, and the idle block needs {IDLE_CYCLES + 2 * AFTER_CYCLES}")
    first = longest[0] + (room - IDLE_CYCLES) // 2 * bench.CLOCK_PERIOD
    idle = (first, first + IDLE_CYCLES * bench.CLOCK_PERIOD)
    return Plan(merged(kept + [idle]), idle, window)


def corners(time, values, plan, step=STEP_VOLTS):
    """PWL corners of a recorded input over the kept spans, in replay time.

    A corner is kept where the value has moved by step since the last one, together with
    the sample before it, so that an edge keeps its own time, and at every span's ends.
    Across a cut the input holds still, so joining the spans loses nothing.
    """
    points = []

    def add(moment, value):
        if not points or moment > points[-1][0]:
            points.append((moment, value))

    for first, last in plan.kept:
        shift = plan.shift(first)
        inside = (time > first) & (time < last)
        span_time = np.concatenate([[first], time[inside], [last]])
        span_values = np.concatenate([[waves.at(time, values, first)], values[inside], [waves.at(time, values, last)]])
        held = None
        skipped = None
        for index, (moment, value) in enumerate(zip(span_time, span_values)):
            if held is not None and abs(value - held) < step and 0 < index < len(span_time) - 1:
                skipped = (moment, value)
                continue
            if skipped is not None:
                add(skipped[0] - shift, skipped[1])
                skipped = None
            add(moment - shift, value)
            held = value
    return " ".join(f"{moment:.12g} {value:.5g}" for moment, value in points)


def quiet_at_cuts(inputs, plan, vdd):
    """Every input lies in one of its rails' bands, at the same side, at both ends of each cut."""
    low, high = BAND * vdd, (1 - BAND) * vdd
    for name, (time, values) in inputs.items():
        for earlier, later in zip(plan.kept, plan.kept[1:]):
            ends = [waves.at(time, values, moment) for moment in (earlier[1], later[0])]
            if not (all(value <= low for value in ends) or all(value >= high for value in ends)):
                raise WaveError(f"{name} moves across the cut from {earlier[1] * 1e3:.4f} to {later[0] * 1e3:.4f} ms")


# Model bins of the kit cells

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def kit_sizes(library, *netlists):
    """{device: {(l, w, nf)}} in metres of every transistor in the kit cells that the netlists place."""
    cells = oxide.subcircuits(library)
    placed = set()
    for text in netlists:
        for line in re.sub(r"\n\+", " ", text).splitlines():
            words = [word for word in line.split() if "=" not in word]
            if words and words[0][0].lower() == "x":
                placed.add(words[-1].lower())
    sizes = {}
    for cell in sorted(placed & set(cells)):
        for instance, nodes, device, values in cells[cell][1]:
            if len(nodes) != 4 or "l" not in values or "w" not in values:
                raise ValueError(f"{cell}: {instance} is not a transistor with a length and width")
            size = (spice_number(values["l"]) * SCALE, spice_number(values["w"]) * SCALE, spice_number(values.get("nf", "1")))
            sizes.setdefault(device, set()).add(size)
    if not sizes:
        raise ValueError("the netlists place no kit cell")
    return sizes


def bin_range(block):
    """(lmin, lmax, wmin, wmax) of one .model block, or None for a model without bins."""
    found = {key.lower(): float(value) for key, value in
             re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)", " ".join(block), re.IGNORECASE)}
    if len(found) < 4:
        return None
    return found["lmin"], found["lmax"], found["wmin"], found["wmax"]


def holds(limits, size, slack=1e-6):
    """A bin whose range holds the size, by its width or its width per finger, at its edges too."""
    lmin, lmax, wmin, wmax = limits
    length, width, fingers = size
    return lmin * (1 - slack) <= length <= lmax * (1 + slack) and any(
        wmin * (1 - slack) <= value <= wmax * (1 + slack) for value in (width, width / fingers))


def pruned_models(text, sizes):
    """The subcircuits of a model file that sizes names, with only the bins that one of their sizes falls in.

    ngspice gives every instance of a subcircuit its own copy of each model inside it, and
    a kit transistor holds 48 bins. Each instance still picks its bin from the same ones.
    """
    out = []
    block = None
    device = None
    matched = {}

    def close():
        nonlocal block
        if block is not None:
            limits = bin_range(block)
            used = [size for size in sizes[device] if limits is None or holds(limits, size)]
            if used:
                out.extend(block)
                matched[device].update(used)
            block = None

    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            device = words[1].lower() if words[1].lower() in sizes else None
            if device:
                matched[device] = set()
                out.append(line)
            continue
        if device is None:
            continue
        if head == ".model":
            close()
            block = [line]
        elif block is not None and (not words or head.startswith("+") or head.startswith("*")):
            block.append(line)
        else:
            close()
            out.append(line)
            if head == ".ends":
                device = None
    for name, found in matched.items():
        if found != sizes[name]:
            missing = sorted(sizes[name] - found)
            raise ValueError(f"{name} has no bin for l, w, nf = {missing[0]}")
    return "\n".join(out) + "\n", set(matched)


def kit_header(folder, *netlists):
    """$SIGNOFF_HEADER with the kit's transistor models cut to the bins that the netlists' kit cells use.

    Writes the cut model file and the header into folder and returns the header's path.
    """
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    includes = [line for line in header.splitlines() if line.lower().startswith(".include") and line.strip().strip("\"'").endswith(KIT_MODELS)]
    if len(includes) != 1:
        raise ValueError(f"the header includes {KIT_MODELS} {len(includes)} times, and the replay needs it once")
    source = Path(includes[0].split(None, 1)[1].strip().strip("\"'"))
    library = Path(os.path.expandvars(bench.KIT_CELLS)).read_text()
    sizes = kit_sizes(library, *netlists)
    text, devices = pruned_models(source.read_text(), sizes)
    models = folder / "kit_models.spice"
    models.write_text(f"* {source} cut to the bins of the kit cells placed\n" + text)
    print("kit models cut to the bins used for " + ", ".join(sorted(devices)))
    path = folder / "kit_header.spice"
    path.write_text(header.replace(includes[0], f".include {models.resolve()}"))
    return path.resolve()


# The replay

def deck(plan, cmp, done, logic, header):
    outputs = " ".join(OUTPUTS)
    loads = "\n".join(f"xl{name} {name} 0 0 vbuf vbuf {name}_load sky130_fd_sc_hd__buf_1" for name in OUTPUTS)
    saved = "v(vdd) i(vdds) " + " ".join(f"i(vp{name.split('_')[0]})" for name in INPUTS) + " " + " ".join(f"v({name})" for name in OUTPUTS)
    return DECK.format(header=header, kit=os.path.expandvars(bench.KIT_CELLS), logic=logic,
                       clock=corner_clock(plan.stop), release=bench.RESET_RELEASE, release_end=bench.RESET_RELEASE + bench.EDGE,
                       cmp=cmp, done=done, outputs=outputs, loads=loads, options=OPTIONS, saved=saved, stop=plan.stop + TAIL)


def drawn(record, vdd):
    """Power the logic draws: its rail, and the charge that the input buffers give its pins."""
    values = -record["vdd"] * record["i(vdds)"]
    for name in INPUTS:
        values = values + vdd * np.maximum(record[f"i(vp{name.split('_')[0]})"], 0.0)
    return values


def account(plan, time, values, flip_windows):
    """(energy over the period, [energy over each flip window], energy of an idle cycle), in run time.

    Kept stretches count as replayed, and each cycle left out as the idle block's mean cycle.
    """
    start, stop = plan.window

    def replayed(first, last):
        shift = plan.shift(first)
        if shift is None or plan.shift(last) != shift:
            raise WaveError(f"{first * 1e3:.4f} to {last * 1e3:.4f} ms is not one kept span")
        return power.energy(time, values, first - shift, last - shift)

    cycle = replayed(*plan.idle) / IDLE_CYCLES
    total, covered = 0.0, 0.0
    for first, last in plan.kept:
        first, last = max(first, start), min(last, stop)
        if first < last:
            total += replayed(first, last)
            covered += last - first
    total += cycle * (stop - start - covered) / bench.CLOCK_PERIOD
    return total, [replayed(*window) for window in flip_windows], cycle


def matched(reference, replayed, plan, what):
    """The replay's edges are the period run's, moved as the plan moves them, each within MATCH_CYCLES."""
    moved = []
    for edge in reference:
        where = plan.replayed(edge)
        if where is None:
            raise WaveError(f"{what} changed at {edge * 1e3:.4f} ms, in a stretch that the replay leaves out")
        moved.append(where)
    if len(moved) != len(replayed):
        raise WaveError(f"{what} changed {len(replayed)} times in the replay and {len(moved)} times in the period run")
    for expected, seen in zip(moved, replayed):
        if abs(seen - expected) > MATCH_CYCLES * bench.CLOCK_PERIOD:
            raise WaveError(f"{what} changed at {seen * 1e3:.4f} ms in the replay, against {expected * 1e3:.4f} ms from the period run")


def check_trim(logic, replay, plan, level):
    """The code the search found on kit cells is the RTL's."""
    when = plan.window[0]
    code = [waves.at(logic.time, logic[node], when) > level for node in TRIMS]
    kit = [waves.at(replay.time, replay[f"trim_{bit}"], plan.replayed(when)) > level for bit in range(5)]
    if code != kit:
        raise WaveError(f"the kit cells found trim {kit[::-1]} (msb first) and the RTL {code[::-1]}")
    return sum(bit << index for index, bit in enumerate(code))


@dataclasses.dataclass
class Replay:
    power: float
    idle: float
    flips: list
    cycle: float
    cal_cycles: int
    trim: int
    cycles: int


def run(folder, record, logic, window, flips, level):
    """Replay the logic on kit cells and split its power as the period run's is split.

    flips are the (rise of start, flip window) of each flip in the period run.
    """
    vdd = 2 * level
    netlist = Path("build/logic/cessa_ctrl.spice").resolve()
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is not built; run make logic")
    changes = changing(logic.time, logic[CMP], vdd) + changing(record.time, record[DONE], vdd)
    layout = plan(changes, flips, window)
    quiet_at_cuts({"cmp": (logic.time, logic[CMP]), "done": (record.time, record[DONE])}, layout, vdd)
    print(f"replay holds {layout.cycles} cycles of the period run: "
          + ", ".join(f"{first * 1e3:.4f} to {last * 1e3:.4f} ms" for first, last in layout.kept)
          + f"; idle block {layout.idle[0] * 1e3:.4f} to {layout.idle[1] * 1e3:.4f} ms")

    cmp, done = corners(logic.time, logic[CMP], layout), corners(record.time, record[DONE], layout)
    draft = deck(layout, cmp, done, netlist, "kit_header.spice")
    header = kit_header(folder, draft, netlist.read_text())
    replay = circuit.simulate(folder, "replay", deck(layout, cmp, done, netlist, header))
    return evaluate(record, logic, replay, layout, flips, level)


def evaluate(record, logic, replay, layout, flips, level):
    """Check the replay against the period run, and split the logic's power over the period."""
    vdd = 2 * level
    window = layout.window
    time = replay.time

    # One calibration, the RTL's trim, and every output edge where the RTL made it
    rises = waves.crossings(time, replay["cal_done"], level, +1)
    if len(rises) != 1 or waves.crossings(time, replay["cal_done"], level, -1):
        raise WaveError("cal_done on kit cells must rise once and stay high")
    edges = power.rising_edges(FIRST_EDGE, bench.CLOCK_PERIOD, 0, time[-1])
    cal_cycles = power.cycles_until(edges, bench.RESET_RELEASE + bench.EDGE, rises[0])
    trim = check_trim(logic, replay, layout, level)
    last = layout.kept[-1][1]
    for source, node, name, direction in ((record, START, "start", +1), (record, START, "start", -1), (logic, SEL, "sel", 0)):
        reference = [edge for edge in waves.crossings(source.time, source[node], level, direction) if edge <= last]
        matched(reference, waves.crossings(time, replay[name], level, direction), layout, name)

    flip_windows = [flip_window for _, flip_window in flips]
    total, flip_energies, cycle = account(layout, time, drawn(replay, vdd), flip_windows)
    mean, idle, extra = power.split(total, flip_energies, window[1] - window[0], [last - first for first, last in flip_windows])
    return Replay(mean, idle, extra, cycle, cal_cycles, trim, layout.cycles)
