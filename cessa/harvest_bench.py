"""Whole-circuit harvest bench: finds its own steady-state preset, then runs five zero crossings from reset."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import flips as flipping
from . import oxide, power, waves
from .report import figure

FREQUENCY = 22.0
SOURCE_AMPLITUDE = 2.075e-6
HARVESTER_CAPACITANCE = 10e-9
HARVESTER_RESISTANCE = 20e6
FLIP_CAPACITANCE = 47e-9
STORAGE_CAPACITANCE = 2.1e-6
START_PHASE = 100.0
PRESET_PHASE = 125.0
POWER_AFTER = 15.0
DIODE_DROP = 0.3
IDEAL_FRACTIONS = (0.712, 0.475, 0.237)
HELD_PERCENT = 0.5
CLOCK_PERIOD = 1 / 32768
# tanh spans 10% to 90% over 2.2, so this gives the sine's zero crossing a 20 ns edge
EDGE_SHARPNESS = 2.2 / (20e-9 * 2 * math.pi / CLOCK_PERIOD)
MAX_STEP = 7e-6

# The smooth clock sets no breakpoint. After a breakpoint ngspice restarts at a nanosecond step and
# doubles it back, which costs about 70 Newton iterations a clock edge, against about 20 when the
# edge falls inside one step. So the logic in d_cosim gets this clock, with the longest step under
# half of a half period, so that every half period is sampled twice and an edge is seen at most
# 7 us late. The logic as kit cells needs its clock edges resolved, so it gets the plain pulse.
SMOOTH_CLOCK = (f"bclk clks 0 v = {{vdd}} / 2 * (1 + tanh({EDGE_SHARPNESS:.4g} * sin(2 * pi * {1 / CLOCK_PERIOD:.9g} * (time - 10u))))")
PULSE_CLOCK = f"vclk clks 0 pulse(0 {{vdd}} 10u 20n 20n {CLOCK_PERIOD / 2 - 20e-9:.6g} {CLOCK_PERIOD:.9g})"
RESET_RELEASE = 3 * CLOCK_PERIOD

START = "xdut.xcontrol.start"
DONE = "xdut.xcontrol.done"
PINS = ["vp", "vn", "cf1t", "cf1b", "cf2t", "cf2b", "cf3t", "cf3b", "vrect", "vhv", "vdd", "0", "clk", "rst_n", "cal_done"]
SAVED = ["vp", "vn", "cf1t", "cf1b", "cf2t", "cf2b", "cf3t", "cf3b", "vrect", "vhv", "vdd", START, DONE, "cal_done"]
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

DECK = """* harvest run {name}
.include "{header}"
.include "{netlist}"
.include "{kit}"
.include "{root}/cells/cessa.spice"
.include "{logic}"

* Harvester
ip vn vp sin(0 {amplitude} {frequency} 0 0 {phase})
cp vp vn {cp}
rp vp vn {rp}

* Flip capacitors with their series resistance
cf1 cf1t cf1s {cf}
rf1 cf1s cf1b 1
cf2 cf2t cf2s {cf}
rf2 cf2s cf2b 1
cf3 cf3t cf3s {cf}
rf3 cf3s cf3b 1

* Storage, load and the rails
cs vrect 0 {storage}
rl vrect 0 {load}
vhvm vrect vhv 0
vdds vdds 0 {{vdd}}
rdds vdds vdd 1
cdd vdd 0 100n

* Clock and reset through 1 kOhm with 20 ns edges
{clock}
rclk clks clk 1k
vrst rsts 0 pwl(0 0 {release} 0 {release_end} {{vdd}})
rrst rsts rst_n 1k

xdut {pins} cessa

* A charge tolerance of 0.1 pC keeps the step from collapsing at every clock edge, far below the nC that a flip moves.
* Gear integration, since the trapezoidal rule rings on the floating nodes of the bootstrapped switches.
.option klu bypass=1 chgtol=1e-13 method=gear
.ic v(vp)={vp} v(vn)={vn} v(vrect)={vrect} {capacitor_ic}

.control
set wr_singlescale
set wr_vecnames
save {saved} i(vdds) i(vhvm) {extra}
tran 2u {stop} 0 {max_step}
wrdata {name}.txt {saved} i(vdds) i(vhvm)
{measures}
.endc
.end
"""


def deck(name, vrect, presets, load, stop, logic="cessa_ctrl_cosim.spice", measures=(), extra=(), phase=START_PHASE, smooth=True):
    root = os.getcwd()
    high = vrect + 0.05
    capacitor_ic = " ".join(
        f"v(cf{n}t)={high:.6g} v(cf{n}b)={high - value:.6g}" for n, value in zip(flipping.CAPACITORS, presets)
    )
    return DECK.format(
        name=name, logic=logic, kit=os.path.expandvars(KIT_CELLS), header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=root,
        amplitude=SOURCE_AMPLITUDE, frequency=FREQUENCY, phase=phase, cp=HARVESTER_CAPACITANCE, cf=FLIP_CAPACITANCE, storage=STORAGE_CAPACITANCE,
        rp=HARVESTER_RESISTANCE, load=f"{load:.6g}", clock=SMOOTH_CLOCK if smooth else PULSE_CLOCK, max_step=f"{MAX_STEP if smooth else 20e-6:.3g}", release=f"{RESET_RELEASE:.6g}", release_end=f"{RESET_RELEASE + 20e-9:.6g}",
        vp=f"{high:.6g}", vn=f"{-DIODE_DROP:.6g}", vrect=f"{vrect:.6g}", capacitor_ic=capacitor_ic,
        saved=" ".join(f"v({node})" for node in SAVED), stop=f"{stop:.6g}", pins=" ".join(PINS),
        measures="\n".join(measures), extra=" ".join(f"v({node})" for node in extra),
    )


def stressed_devices():
    """The 5 V devices of the whole circuit, by the node names of this bench."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + Path("cells/cessa.spice").read_text()
    found = oxide.devices(text, "xdut", "cessa", PINS)
    if not found:
        raise waves.WaveError("the netlist holds no 5 V device")
    return found


def measured(folder, name):
    """name = value lines that ngspice printed in a run's log."""
    values = {}
    for match in re.finditer(r"(?m)^(\w+)\s+=\s+(\S+)", (folder / f"{name}.log").read_text()):
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            continue
    return values


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text()
    if done.returncode != 0 or "simulation(s) aborted" in output or "Timestep too small" in output:
        raise RuntimeError(f"ngspice failed in {name}; see {log}")
    return waves.read(folder / f"{name}.txt")


def link_logic(folder):
    """Link the logic's Icarus image into the run folder, where the cosim model finds it."""
    image = Path("build/rtl/cessa_ctrl.vvp").resolve()
    if not image.is_file():
        raise FileNotFoundError(f"{image} is not built; run make logic")
    link = folder / "cessa_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    text = Path("cells/cessa_ctrl_cosim.spice").read_text()
    if "$ROOT/build/rtl/cessa_ctrl.vvp" not in text:
        raise ValueError("cells/cessa_ctrl_cosim.spice no longer names the image that this bench links")
    (folder / "cessa_ctrl_cosim.spice").write_text(text.replace("$ROOT/build/rtl/cessa_ctrl.vvp", "./cessa_ctrl.vvp"))


def first_load(vrect, coefficient=0.68):
    """Load that takes the harvested current of a flip with this coefficient.

    An error of a few percent moves vrect by about a millivolt over a run, since the
    storage capacitor is 2.1 uF, so the estimate of the harvester's own loss is enough.
    """
    swing = 2 * SOURCE_AMPLITUDE / (2 * math.pi * FREQUENCY)
    needed = HARVESTER_CAPACITANCE * (1 - coefficient) * (vrect + 2 * DIODE_DROP)
    lost = 0.7 * vrect / HARVESTER_RESISTANCE / (2 * FREQUENCY)
    charge = max(swing - needed - lost, 1e-9)
    return vrect / (charge * 2 * FREQUENCY)


def main(argv):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vrect = float(os.environ["SIGNOFF_VRECT"])
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    measuring_power = argv[1:] == ["power"]
    link_logic(folder)

    half = 0.5 / FREQUENCY
    height = vrect + 2 * DIODE_DROP
    presets = [fraction * height for fraction in IDEAL_FRACTIONS]
    load = first_load(vrect)
    crossings = flipping.source_zero_crossings(START_PHASE, FREQUENCY, 1.0)

    # Preset search: one flip from the ideal preset, then the fixed point of the three capacitors
    # together through the lossless flip's map. It only sets the start of the measured run, so it
    # starts later in the cycle. At vrect 5 V the harvester's own Rp
    # ends conduction about 8 degrees before the zero crossing, so the start leaves the logic
    # 40 degrees of conduction after its search to arm in.
    early = flipping.source_zero_crossings(PRESET_PHASE, FREQUENCY, 1.0)
    record = simulate(folder, "preset", deck("preset", vrect, presets, load, early[0] + 2e-3, phase=PRESET_PHASE))
    found = flipping.find_flips(record, level, START, DONE)
    if len(found) != 1:
        raise waves.WaveError(f"the preset run made {len(found)} flips, and one is needed")
    jacobian = flipping.flip_jacobian(HARVESTER_CAPACITANCE, FLIP_CAPACITANCE)
    presets = list(flipping.coupled_fixed_point([presets, found[0].capacitors], jacobian))
    load = first_load(vrect, found[0].coefficient)
    print(f"preset from the first run: {', '.join(f'{value:.4f} V' for value in presets)}, load {load / 1e6:.3f} MOhm")

    if measuring_power:
        # The logic as kit cells, from reset through one flip with idle time on both sides of it
        logic = Path("build/logic/cessa_ctrl.spice").resolve()
        if not logic.is_file():
            raise FileNotFoundError(f"{logic} is not built; run make logic")
        (folder / "logic.spice").write_text(f'.include "{logic}"\n')
        stop = early[0] + POWER_AFTER / 360 / FREQUENCY
        record = simulate(folder, "power", deck("power", vrect, presets, load, stop, "logic.spice", phase=PRESET_PHASE, smooth=False))
        found = flipping.find_flips(record, level, START, DONE)
        calibrated = waves.crossings(record.time, record["cal_done"], level, +1)
        if len(found) != 1 or not calibrated:
            raise waves.WaveError(f"the power run made {len(found)} flips and {len(calibrated)} calibrations, and one of each is needed")
        idle, window = power.windows_around(found[0].start, found[0].end, calibrated[0], record.time[-1])
        figures = {}
        for rail, values in zip(("vdd", "vhv"), power.drawn(record)):
            figures[rail] = power.period_power(record.time, values, idle, window, 1 / FREQUENCY)
        mean = sum(value[0] for value in figures.values())
        power.check_finite(mean)
        figure("power_vdd_nw", figures["vdd"][0] * 1e9)
        figure("power_vhv_nw", figures["vhv"][0] * 1e9)
        figure("idle_power_nw", sum(value[1] for value in figures.values()) * 1e9)
        figure("flip_energy_nj", sum(value[2] for value in figures.values()) * 1e9)
        figure("power_nw", mean * 1e9)
        return 0

    # Five zero crossings from reset, with the gate-oxide stress of every 5 V device
    stop = crossings[4] + 2.5e-3
    lines, names, nodes = oxide.measures(stressed_devices())
    record = simulate(folder, "harvest", deck("harvest", vrect, presets, load, stop, measures=lines, extra=nodes))
    stress, device = oxide.worst(measured(folder, "harvest"), names)
    print(f"largest gate-oxide voltage {stress:.3f} V on {device}")
    found = flipping.find_flips(record, level, START, DONE)
    crossings = [crossing for crossing in crossings if crossing <= stop]
    for flip in found:
        print(f"flip at {flip.start * 1e3:.3f} ms: {flip.before:.4f} V to {flip.after:.4f} V, coefficient {flip.coefficient:.4f}")
    figure("missed_flips", flipping.missed(crossings, found, half))
    delays = flipping.fire_delays(crossings, found, half)
    if delays:
        figure("fire_delay_max_us", max(delays) * 1e6)
        figure("fire_delay_min_us", min(delays) * 1e6)
    figure("vrect_end", waves.at(record.time, record["vrect"], record.time[-1]))
    figure("gate_oxide_v", stress)
    if len(found) >= 2:
        drift = flipping.drift(presets, found[-1].capacitors)
        figure("capacitor_drift_pct", drift)
        if drift <= HELD_PERCENT:
            for flip in found[-2:]:
                figure("flip_coefficient", flip.coefficient)
        else:
            print(f"no flip_coefficient: a capacitor drifted {drift:.3f}% from its preset, more than {HELD_PERCENT}%")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
