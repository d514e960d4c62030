"""Power bench: the whole circuit on transistors with the logic as its kit-cell netlist, from reset through one flip.

One run covers the reset, the trim search, idle time, the flip at the first zero
crossing and idle time after it, so the logic's own clocking is in the idle
power and the flip is fired by the kit cells. The bench fails unless cal_done
rises once, at cycle 53 from the reset release, and the one zero crossing gets
exactly one complete flip that starts after it.

The run keeps the harvest runs' tolerances, the default charge tolerance and
reltol 1e-3, for the analog blocks and the kit cells alike. At 0.1 pC a kit
flip-flop was mis-solved as the analog latches had been: the done synchroniser
took a 1 with its input at 0 V and no clock edge, so the logic ended the flip
in c1 and done never rose.

The clock is a PWL source with a corner at each end of every 0.1 ns edge, and
every breakpoint is kept (minbreak of 1 ps). ngspice 45 drops the breakpoint at
the start of some periods of a pulse source with sub-nanosecond edges, and a
single step of a few hundred nanoseconds then crossed a rising edge, so a
flip-flop took its data after that data had changed and the timer lost counts.

The idle power is lower after the flip, while the harvester swings towards the
other rail and neither terminal conducts, than before it, while the rectifier
conducts. The windows weight the two by their lengths, about two to one. At
typical the harvester conducts for a little over half of each half period, so
the mean errs high by a few nW.

The flip capacitors start from the lossless flip's ideal preset and no preset
run is made. A flip moves charge between the harvester and the capacitors, not
from the rails. ngspice spends about 5 CPU minutes expanding the kit-cell netlist
before the first step and the run takes about 18 in all, which leaves no room
for a preset run in the bench's budget of 20.
"""

import os
import sys
from pathlib import Path

from . import circuit
from . import conditions as bench
from . import flips as flipping
from . import power, waves
from .report import figure

CAL_CYCLES = 53
LONGEST_DELAY = 0.5e-3
FAST_EDGE = 0.1e-9
OPTIONS = ".option klu bypass=1 method=gear minbreak=1e-12"


def corner_clock(stop):
    """The clock as a PWL source with a corner at each end of every edge, up to stop."""
    corners = ["0 0"]
    start = 10e-6
    while start < stop:
        high = start + bench.CLOCK_PERIOD / 2
        corners += [f"{start:.12g} 0", f"{start + FAST_EDGE:.12g} {{vdd}}", f"{high:.12g} {{vdd}}", f"{high + FAST_EDGE:.12g} 0"]
        start += bench.CLOCK_PERIOD
    return "vclk clks 0 pwl(" + " ".join(corners) + ")"


# The logic calibrates at 1.69 ms and arms by about 2 ms, and the source current crosses zero at 2.53 ms.
PHASE = 160.0
AFTER_CROSSING = 1.6e-3
SETTLE = 200e-6


def power_deck(vrect, stop):
    height = vrect + 2 * bench.DIODE_DROP
    presets = [fraction * height for fraction in circuit.IDEAL_FRACTIONS]
    text = circuit.deck("power", vrect, presets, circuit.first_load(vrect), stop, "logic.spice", phase=PHASE, smooth=False,
                        options=OPTIONS, extra=["clk"], measures=["wrdata power_clock.txt v(clk)"])
    if text.count(bench.PULSE_CLOCK) != 1:
        raise ValueError("the whole-circuit deck no longer holds the pulse clock that this bench replaces")
    return text.replace(bench.PULSE_CLOCK, corner_clock(stop))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vrect = float(os.environ["SIGNOFF_VRECT"])
    level = float(os.environ["SIGNOFF_VDD"]) / 2

    logic = Path("build/logic/cessa_ctrl.spice").resolve()
    if not logic.is_file():
        raise FileNotFoundError(f"{logic} is not built; run make logic")
    (folder / "logic.spice").write_text(f'.include "{logic}"\n')
    crossings = flipping.source_zero_crossings(PHASE, bench.FREQUENCY, 1.0)
    stop = crossings[0] + AFTER_CROSSING
    crossings = [crossing for crossing in crossings if crossing <= stop]
    record = circuit.simulate(folder, "power", power_deck(vrect, stop))
    clock = waves.read(folder / "power_clock.txt")

    # Calibration at cycle 53
    rises = waves.crossings(record.time, record["cal_done"], level, +1)
    falls = waves.crossings(record.time, record["cal_done"], level, -1)
    if len(rises) != 1 or falls:
        raise waves.WaveError(f"cal_done rose {len(rises)} times and fell {len(falls)} times, and it must rise once")
    cycles = power.cycles_until(clock.time, clock["clk"], level, bench.RESET_RELEASE + bench.EDGE, rises[0])
    print(f"cal_done at cycle {cycles}, {rises[0] * 1e3:.4f} ms")
    if cycles != CAL_CYCLES:
        raise waves.WaveError(f"cal_done rose at cycle {cycles}, not at cycle {CAL_CYCLES}")

    # Exactly one flip, after its zero crossing
    starts = waves.crossings(record.time, record[circuit.START], level, +1)
    found = flipping.find_flips(record, level, circuit.START, circuit.DONE)
    delays = power.check_flips(crossings, starts, found, LONGEST_DELAY)
    for flip, delay in zip(found, delays):
        print(f"flip at {flip.start * 1e3:.4f} ms, {delay * 1e6:.1f} us after its zero crossing, "
              f"{flip.before:.4f} V to {flip.after:.4f} V")

    # Mean over a source period, from the idle power and one flip's energy
    idle, window = power.windows_around(found[0].start, found[0].end, rises[0], record.time[-1], settle=SETTLE,
                                        period=bench.CLOCK_PERIOD)
    print("idle windows " + ", ".join(f"{start * 1e3:.4f} to {end * 1e3:.4f} ms" for start, end in idle)
          + f", flip window {window[0] * 1e3:.4f} to {window[1] * 1e3:.4f} ms")
    figures = {}
    for rail, values in zip(("vdd", "vhv"), power.drawn(record)):
        figures[rail] = power.period_power(record.time, values, idle, window, 1 / bench.FREQUENCY)
    power.check_finite(*(value for values in figures.values() for value in values))
    for rail, (_, idle_power, extra) in figures.items():
        print(f"{rail}: idle {idle_power * 1e9:.3f} nW, {extra * 1e12:.2f} pJ a flip")
    for start, end in idle:
        drawn = sum(power.idle_power(record.time, values, [(start, end)]) for values in power.drawn(record))
        print(f"idle {start * 1e3:.4f} to {end * 1e3:.4f} ms: {drawn * 1e9:.3f} nW")
    figure("power_vdd_nw", figures["vdd"][0] * 1e9)
    figure("power_vhv_nw", figures["vhv"][0] * 1e9)
    figure("idle_power_nw", sum(values[1] for values in figures.values()) * 1e9)
    figure("flip_energy_nj", sum(values[2] for values in figures.values()) * 1e9)
    figure("power_nw", sum(values[0] for values in figures.values()) * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(main())
