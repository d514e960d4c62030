"""Whole-circuit runs: the deck around cells/cessa.spice, and running ngspice on it."""

import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

from . import conditions as bench
from . import flips as flipping
from . import oxide, pins, waves

START = "xdut.xcontrol.start"
DONE = "xdut.xcontrol.done"
PINS = [*pins.PINS, "vrect", "vhv", "vdd", "0", "clk", "rst_n", "cal_done"]
SAVED = [*pins.PINS, "vrect", "vhv", "vdd", START, DONE, "cal_done"]
# Both runs start 60 degrees before a zero crossing of the source current. At ff_hot the
# rectifier stops conducting about 20 degrees before it, and the logic needs about 16 degrees
# from reset to calibrate and arm.
START_PHASE = 120.0

DECK = """* whole circuit, {name}
.include "{header}"
.include "{netlist}"
.include "{kit}"
.include "{root}/cells/cessa.spice"
.include "{logic}"

{external}
* Rails
vdds vdds 0 {{vdd}}
rdds vdds vdd 1
cdd vdd 0 100n

{clock}

xdut {pins} cessa

{options}
.ic v(vp)={vp} v(vn)={vn} v(vrect)={vrect} {capacitor_ic}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved} i(vdds) i(vhvm) {extra}
tran 2u {stop} 0 {max_step}
wrdata {name}.txt {saved} i(vdds) i(vhvm)
{measures}
.endc
.end
"""

# Gear integration, since the trapezoidal rule rings on the floating nodes of the bootstrapped switches.
# The charge tolerance stays at its default. At 0.1 pC, a level shifter's or a boost loop's few
# femtofarads went uncontrolled, and three of nine runs left a bottom-plate switch half on in c1.
CLOCKED_OPTIONS = ".option klu bypass=1 method=gear"


def deck(name, vrect, presets, load, stop, logic="cessa_ctrl_cosim.spice", measures=(), extra=(), phase=START_PHASE,
         smooth=True, options=CLOCKED_OPTIONS, max_step=None, reverse=False, release=bench.RESET_RELEASE,
         source=None):
    high = vrect + 0.05
    terminals = (-bench.DIODE_DROP, high) if reverse else (high, -bench.DIODE_DROP)
    capacitor_ic = " ".join(
        f"v(cf{n}t)={high:.6g} v(cf{n}b)={high - value:.6g}" for n, value in zip(flipping.CAPACITORS, presets)
    )
    if max_step is None:
        max_step = bench.SMOOTH_CLOCK_STEP if smooth else 20e-6
    if source is None:
        source = harvester_source(phase)
    return DECK.format(
        name=name, external=external_parts(source, load), logic=logic, kit=os.path.expandvars(bench.KIT_CELLS), header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"], root=os.getcwd(),
        clock=bench.clock_and_reset(smooth, release), options=options, max_step=f"{max_step:.3g}",
        vp=f"{terminals[0]:.6g}", vn=f"{terminals[1]:.6g}", vrect=f"{vrect:.6g}", capacitor_ic=capacitor_ic,
        saved=" ".join(f"v({node})" for node in SAVED), stop=f"{stop:.6g}", pins=" ".join(PINS),
        measures="\n".join(measures), extra=" ".join(f"v({node})" for node in extra),
    )


EXTERNAL = """* Harvester
{source}
cp vp vn {cp}
rp vp vn {rp}

* Flip capacitors with their series resistance
cf1 cf1t cf1s {cf}
rf1 cf1s cf1b {rf}
cf2 cf2t cf2s {cf}
rf2 cf2s cf2b {rf}
cf3 cf3t cf3s {cf}
rf3 cf3s cf3b {rf}

* Storage and load
cs vrect 0 {storage}
rl vrect 0 {load:.6g}
vhvm vrect vhv 0
"""


def external_parts(source, load):
    """The bench harvester, the flip capacitors, the storage capacitor and its load."""
    return EXTERNAL.format(source=source, cp=bench.HARVESTER_CAPACITANCE, rp=bench.HARVESTER_RESISTANCE,
                           cf=bench.FLIP_CAPACITANCE, rf=bench.FLIP_RESISTANCE, storage=bench.STORAGE_CAPACITANCE,
                           load=load)


def harvester_source(phase, envelope=None):
    """The bench harvester's current, or the same scaled by a PWL envelope [(time, factor), ...]."""
    if envelope is None:
        return f"ip vn vp sin(0 {bench.SOURCE_AMPLITUDE} {bench.FREQUENCY} 0 0 {phase})"
    corners = " ".join(f"{time:.6g} {factor:.6g}" for time, factor in envelope)
    return "\n".join([
        f"venv envelope 0 pwl({corners})",
        f"bip vn vp i = {bench.SOURCE_AMPLITUDE} * v(envelope) * sin(2 * pi * {bench.FREQUENCY} * time + {math.radians(phase):.9g})",
    ])


def stressed_devices(kind=oxide.HIGH_VOLTAGE):
    """The 5 V devices of the whole circuit, or those of another kind, by the node names of this bench.

    The kit cells' own text is read too, so that the 1.8 V devices inside the port buffers count.
    """
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + Path("cells/cessa.spice").read_text()
    if kind is not oxide.HIGH_VOLTAGE:
        text += Path(os.path.expandvars(bench.KIT_CELLS)).read_text()
    found = oxide.devices(text, "xdut", "cessa", PINS, kind)
    if not found:
        raise waves.WaveError(f"the netlist holds no device of the kind {kind.pattern}")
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
    swing = 2 * bench.SOURCE_AMPLITUDE / (2 * math.pi * bench.FREQUENCY)
    needed = bench.HARVESTER_CAPACITANCE * (1 - coefficient) * (vrect + 2 * bench.DIODE_DROP)
    lost = 0.7 * vrect / bench.HARVESTER_RESISTANCE / (2 * bench.FREQUENCY)
    charge = max(swing - needed - lost, 1e-9)
    return vrect / (charge * 2 * bench.FREQUENCY)


IDEAL_FRACTIONS = (0.712, 0.475, 0.237)

# At ss_cold and vrect 2 V the comparator fires 1.3 ms after the zero crossing and a flip takes 0.7 ms.
AFTER_LAST_CROSSING = 2.5e-3
PRESET_PHASE = START_PHASE


@dataclasses.dataclass
class Preset:
    capacitors: list
    load: float
    crossings: list
    flips: list
    record: waves.Waves


def steady_preset(folder, vrect, level, measures=(), extra=(), phase=PRESET_PHASE, after=AFTER_LAST_CROSSING):
    """Flip-capacitor preset near steady state, the load that holds vrect there, and the run's own flip.

    One zero crossing from reset with the ideal preset, then the fixed point of the three
    capacitors together through the lossless flip's map.
    """
    height = vrect + 2 * bench.DIODE_DROP
    presets = [fraction * height for fraction in IDEAL_FRACTIONS]
    load = first_load(vrect)
    crossings = flipping.source_zero_crossings(phase, bench.FREQUENCY, 1.0)[:1]
    record = simulate(folder, "preset", deck("preset", vrect, presets, load, crossings[0] + after,
                                             phase=phase, measures=measures, extra=extra))
    found = flipping.find_flips(record, level, START, DONE)
    if len(found) != 1:
        raise waves.WaveError(f"the preset run made {len(found)} flips, and one is needed")
    jacobian = flipping.flip_jacobian(bench.HARVESTER_CAPACITANCE, bench.FLIP_CAPACITANCE)
    presets = list(flipping.coupled_fixed_point([presets, found[0].capacitors], jacobian))
    load = first_load(vrect, found[0].coefficient)
    print(f"preset from the first run: {', '.join(f'{value:.4f} V' for value in presets)}, load {load / 1e6:.3f} MOhm")
    return Preset(presets, load, crossings, found, record)
