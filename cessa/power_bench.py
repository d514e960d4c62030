"""Power bench: mean power from vdd and vhv over one source period at steady state.

Three runs make the figure. The preset run is the harvest bench's: one flip from reset gives
the flip capacitors' steady-state charge and the load that holds vrect. The period run is
the whole circuit from reset with that preset and the logic's RTL in d_cosim. It covers one
source period that starts once the probe has armed after calibration, so it holds both
flips, both conduction windows and both idle stretches. Every analog block and the logic's
port buffers are on transistors there, and its vdd and vhv currents are the analog part.

d_cosim draws nothing from vdd, so the replay runs the logic's kit-cell netlist on
transistors, fed the period run's comparator output and done (cessa/power_replay.py). A
kit-cell cycle costs about 3 s of CPU and the period holds about 1490 of them, so the replay
keeps the run up to the period's start whole and, inside the period, only these cycles: those
around each change of cmp or done, each flip from its window's start until the watch can arm
again, and one block of 32 quiet cycles. They are joined end to end at cuts where the clock is
low and both inputs hold still. In a cycle left out the logic only counts, and it is charged
the quiet block's mean cycle. The logic's part is its own rail and the charge that the input
buffers give its pins, since the buffers' own supply is already in the period run.

Two things differ from a whole replay. The kit cells' timer falls behind the RTL's by the
cycles left out, and inside the period only the half-period measurement at the second flip
reads it, so the kit cells skip that write (at steady state it changes a bit or two of the
register). The replay also cuts the kit's transistor models to the bins that its cells use.
Each instance picks the same bin as before, and ngspice's setup falls from about 300 s to a
few seconds.

Both parts are split alike. A flip window runs from 20 us before start rises to 200 us after
the flip ends. The idle power is a part's energy outside the flip windows over the time outside
them, and a flip's extra energy is what its window drew above that idle power. The bench prints
each part by rail, their sum as power_nw, the idle power and the mean extra energy of a flip.

The bench fails unless the RTL raises cal_done once, at cycle 53 from the reset release, the
probe has armed before the period, and each zero crossing in the period gets one complete flip
that starts after it. The kit cells must calibrate at cycle 53 too, reach the RTL's trim, and
move start and sel where the RTL did (within a cycle), each edge inside a kept stretch.
"""

import os
import sys
from pathlib import Path

from . import circuit
from . import conditions as bench
from . import flips as flipping
from . import power, power_replay, waves
from .report import children_cpu, figure

CAL_CYCLES = 53
LONGEST_DELAY = 0.5e-3
PERIOD = 1 / bench.FREQUENCY

# The logic calibrates at 1.69 ms and arms by about 2 ms, and the source current crosses
# zero at 2.53 ms. At typical the flip ends about 0.6 ms after its crossing.
PHASE = 160.0
PRESET_AFTER = 1.2e-3

# The period starts 10 cycles after calibration, once the probe has armed. A probe
# changes sel every 8 cycles, so a steady sel for 9 cycles before the period shows it armed.
WINDOW_CYCLES = 10
PROBE_CYCLES = 9

FLIP_MARGIN = 20e-6
FLIP_TAIL = 200e-6

FIRST_EDGE = bench.FIRST_EDGE
CMP = power_replay.CMP
SEL = power_replay.SEL
TRIMS = power_replay.TRIMS


def cycle_edge(cycle):
    """The rising clock edge that is the given cycle after the reset release."""
    edges = power.rising_edges(FIRST_EDGE, bench.CLOCK_PERIOD, bench.RESET_RELEASE, bench.RESET_RELEASE + (cycle + 1) * bench.CLOCK_PERIOD)
    return edges[cycle - 1]


def period_window():
    start = cycle_edge(CAL_CYCLES + WINDOW_CYCLES)
    return start, start + PERIOD


def period_deck(vrect, preset, stop):
    saved = [CMP, SEL] + TRIMS
    return circuit.deck("power", vrect, preset.capacitors, preset.load, stop, phase=PHASE, extra=saved,
                        measures=["wrdata power_logic.txt " + " ".join(f"v({node})" for node in saved)])


def check_calibration(time, cal_done, level, edges):
    rises = waves.crossings(time, cal_done, level, +1)
    falls = waves.crossings(time, cal_done, level, -1)
    if len(rises) != 1 or falls:
        raise waves.WaveError(f"cal_done rose {len(rises)} times and fell {len(falls)} times, and it must rise once")
    cycles = power.cycles_until(edges, bench.RESET_RELEASE + bench.EDGE, rises[0])
    if cycles != CAL_CYCLES:
        raise waves.WaveError(f"cal_done rose at cycle {cycles}, not at cycle {CAL_CYCLES}")
    return rises[0], cycles


def check_armed(time, sel, level, window_start, first_start):
    """No change of sel from a probe's dwell before the period up to the first flip."""
    since = window_start - PROBE_CYCLES * bench.CLOCK_PERIOD
    changes = [edge for edge in waves.crossings(time, sel, level) if since <= edge <= first_start]
    if changes:
        raise waves.WaveError(f"sel changed at {changes[0] * 1e3:.4f} ms, so the probe had not armed before the period")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vrect = float(os.environ["SIGNOFF_VRECT"])
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    circuit.link_logic(folder)
    preset = circuit.steady_preset(folder, vrect, level, phase=PHASE, after=PRESET_AFTER)
    cpu = {"preset": children_cpu()}

    # One source period with the logic in d_cosim
    window = period_window()
    record = circuit.simulate(folder, "power", period_deck(vrect, preset, window[1]))
    logic = waves.read(folder / "power_logic.txt")
    cpu["period"] = children_cpu() - cpu["preset"]
    edges = power.rising_edges(FIRST_EDGE, bench.CLOCK_PERIOD, 0, window[1])
    calibrated, cycles = check_calibration(record.time, record["cal_done"], level, edges)
    print(f"cal_done at cycle {cycles}, {calibrated * 1e3:.4f} ms (RTL)")

    crossings = flipping.source_zero_crossings(PHASE, bench.FREQUENCY, window[1])
    starts = waves.crossings(record.time, record[circuit.START], level, +1)
    found = flipping.find_flips(record, level, circuit.START, circuit.DONE)
    delays = power.check_flips(crossings, starts, found, LONGEST_DELAY)
    check_armed(logic.time, logic[SEL], level, window[0], found[0].start)
    for flip, delay in zip(found, delays):
        print(f"flip at {flip.start * 1e3:.4f} ms, {delay * 1e6:.1f} us after its zero crossing, "
              f"{flip.before:.4f} V to {flip.after:.4f} V, capacitors {flipping.drift(preset.capacitors, flip.capacitors):.3f}% from the preset")

    flip_windows = [(flip.start - FLIP_MARGIN, flip.end + FLIP_TAIL) for flip in found]
    print(f"period {window[0] * 1e3:.4f} to {window[1] * 1e3:.4f} ms, flip windows "
          + ", ".join(f"{start * 1e3:.4f} to {stop * 1e3:.4f} ms" for start, stop in flip_windows))
    parts = {}
    for rail, values in zip(("vdd", "vhv"), power.drawn(record)):
        parts[f"analog blocks, {rail}"] = power.period_split(record.time, values, window, flip_windows)

    # The logic on kit cells, fed the comparator output and done of the run above
    replayed = power_replay.run(folder, record, logic, window, [(flip.start, flip_window) for flip, flip_window in zip(found, flip_windows)], level)
    cpu["replay"] = children_cpu() - cpu["preset"] - cpu["period"]
    if replayed.cal_cycles != CAL_CYCLES:
        raise waves.WaveError(f"cal_done on kit cells rose at cycle {replayed.cal_cycles}, not at cycle {CAL_CYCLES}")
    print(f"kit cells: cal_done at cycle {replayed.cal_cycles}, trim {replayed.trim}, {replayed.cycles} cycles replayed, "
          f"{replayed.cycle * 1e12:.4f} pJ a quiet cycle")
    parts["logic, vdd"] = (replayed.power, replayed.idle, replayed.flips)

    for name, (mean, idle, extra) in parts.items():
        print(f"{name}: {mean * 1e9:.3f} nW, idle {idle * 1e9:.3f} nW, " + ", ".join(f"{value * 1e12:.2f} pJ" for value in extra) + " a flip")
    analog_vdd, from_vhv, from_logic = (parts[name][0] for name in ("analog blocks, vdd", "analog blocks, vhv", "logic, vdd"))
    idle = sum(values[1] for values in parts.values())
    flip_energy = [sum(values) for values in zip(*(values[2] for values in parts.values()))]
    power.check_finite(analog_vdd, from_vhv, from_logic, idle, *flip_energy)
    figure("cal_cycles", replayed.cal_cycles)
    figure("flips", len(found))
    figure("power_analog_vdd_nw", analog_vdd * 1e9)
    figure("power_logic_nw", from_logic * 1e9)
    figure("power_vdd_nw", (analog_vdd + from_logic) * 1e9)
    figure("power_vhv_nw", from_vhv * 1e9)
    figure("idle_power_nw", idle * 1e9)
    figure("flip_energy_nj", sum(flip_energy) / len(flip_energy) * 1e9)
    figure("power_nw", (analog_vdd + from_logic + from_vhv) * 1e9)
    for name, seconds in cpu.items():
        figure(f"cpu_{name}_s", seconds)
    figure("cpu_s", sum(cpu.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
