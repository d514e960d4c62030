"""One flip on transistors from a preset at each vrect, for the model's agreement row."""

import dataclasses
import math
import os
from concurrent.futures import ThreadPoolExecutor

from . import conditions as bench
from . import flips as flipping
from . import waves
from .circuit import CLOCKED_OPTIONS, external_parts, first_load, harvester_source, simulate
from .model_params import switch_network
from .waves import WaveError

VRECTS = (2.0, 3.3, 5.0)

# Timing of the run: start rises shortly after the preset, and the run stops a little after c1 ends
START_AT = 10e-6
START_HIGH = 900e-6
AFTER_DONE = 10e-6
MARGIN = 60e-6

# Logic latency from the comparator's edge to start: the logic needs two samples above threshold
# at 32.768 kHz, which lands on average one and a half clock periods after the edge.
LOGIC_LATENCY = 1.5 * bench.CLOCK_PERIOD

LOSSLESS_COEFFICIENT = 0.712
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# A bottom-plate switch's turn-on is a race between mnk and mpq on femtofarad nodes, which a long
# step can settle the wrong way (bb up at bt, g left at 0 V, the switch open). At a longest step
# of 4 us this opened c1 at tt and vrect 3.3 V, and at 0.5 us all three c phases at ss_cold and
# 2 V. At 0.2 us the ss_cold flip reads 0.7146, as it does at 0.5 us with trtol=1.
MAX_STEP = 0.2e-6

# A plate still this far from its terminal at the end of its phase means an open switch or a
# steady current through it, since the phase has settled to millivolts by then.
CLOSED = 0.05
SETTLED = 1e-6


@dataclasses.dataclass
class Preset:
    """State at time zero of a flip with sel = 0, where start rises START_AT later.

    vp sits at vrect and vn at vrect less the harvester voltage, and each flip capacitor's bottom
    plate at vn. The source current into vp is Ip sin(2 pi f t + phase), phase in degrees.
    """
    harvester: float
    capacitors: tuple
    phase: float

    def as_dict(self):
        return {"harvester": self.harvester, "capacitors": list(self.capacitors), "phase": self.phase, "start": START_AT}

    @classmethod
    def from_dict(cls, values):
        capacitors = tuple(float(value) for value in values["capacitors"])
        if len(capacitors) != 3:
            raise ValueError(f"a preset needs three capacitor voltages, not {len(capacitors)}")
        return cls(float(values["harvester"]), capacitors, float(values["phase"]))


def firing_phase(vrect, params, step=2e-6):
    """Phase of the source current, in degrees, when start rises at steady state with vp high.

    The low terminal rises out of conduction as the source current less the current in Rp and
    the leakage falls, held back by the fitted diode law and by Cp, which it must discharge.
    The comparator trips when it passes the threshold, and the logic fires after the
    comparator's delay and its own latency.
    """
    threshold = params["zcd_threshold"]
    slope = params["diode_n"] * BOLTZMANN * (params["temperature"] + 273.15) / CHARGE
    capacitance = bench.HARVESTER_CAPACITANCE + params["c_vn"]
    omega = 2 * math.pi * bench.FREQUENCY

    def drawn(angle, volts):
        return bench.SOURCE_AMPLITUDE * math.sin(angle) - (vrect - volts) / bench.HARVESTER_RESISTANCE - params["diode_leak"]

    angle = math.radians(100.0)
    volts = -slope * math.log1p(max(drawn(angle, -0.3), 0.0) / params["diode_is"])
    while volts < threshold:
        diode = params["diode_is"] * math.expm1(-volts / slope)
        volts += (diode - drawn(angle, volts)) / capacitance * step
        angle += omega * step
        if angle > math.radians(300.0):
            raise WaveError("the low terminal never reaches the comparator's threshold")
    return math.degrees(angle + omega * (params["zcd_delay"] + LOGIC_LATENCY))


def lossless_preset(vrect, params, coefficient=LOSSLESS_COEFFICIENT):
    """The lossless flip's fixed point, scaled by coefficient / 0.712, with the low terminal at the threshold."""
    harvester = vrect - params["zcd_threshold"]
    scale = coefficient / LOSSLESS_COEFFICIENT
    capacitors = tuple(fraction * harvester * scale for fraction in (0.712, 0.475, 0.237))
    phase = firing_phase(vrect, params) - math.degrees(2 * math.pi * bench.FREQUENCY * START_AT)
    return Preset(harvester, capacitors, phase)


VIEW = """
.subckt flip_view_{tag} start_src sel_src vdd
{external}

* start and sel from the logic, through kit buffers
rstart start_src start_in 1k
xbstart start_in 0 0 vdd vdd start sky130_fd_sc_hd__buf_1
rsel sel_src sel_in 1k
xbsel sel_in 0 0 vdd vdd sel sky130_fd_sc_hd__buf_1

* Bias core, with its other consumers' inputs
xbias izcd idac nb pb vdd 0 bias
xlz izcd izcd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

xrect vp vn vrect 0 rectifier
xphase start sel nb pb e1tp e1tn e1bp e1bn e2tp e2tn e2bp e2bn e3tp e3tn e3bp e3bn esa esb done vdd 0 phase_gen
xbdone done 0 0 vdd vdd done_l sky130_fd_sc_hd__buf_1
{drivers}
{switch_network}
.ends flip_view_{tag}
"""

SWITCHES = [f"{capacitor}{plate}{side}" for capacitor in flipping.CAPACITORS for plate in "tb" for side in "pn"] + ["sa", "sb"]

DECK = """* flips from a preset at vrect {vrects}
.include "{header}"
.include "{netlist}"
.include "{kit}"
{views}
vdds vdds 0 {{vdd}}
rdds vdds vdd 1
cdd vdd 0 100n
vstart start_src 0 pwl(0 0 {start:.6g} 0 {start_top:.6g} {{vdd}} {start_end:.6g} {{vdd}} {start_fall:.6g} 0)
vsel sel_src 0 0
{instances}

{options}
{initial}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
tran 0.1u {stop:.6g} 0 {max_step:g}
wrdata {name}.txt {saved}
rusage time
.endc
.end
"""

SAVED_NODES = ["vp", "vn", "start", "done", "cf1t", "cf1b", "cf2t", "cf2b", "cf3t", "cf3b"] + [f"e{switch}" for switch in SWITCHES]


def tag(vrect):
    return f"{vrect:g}".replace(".", "p")


def deck(name, presets, stop):
    """One deck holding a copy of the flip circuit for each (vrect, Preset)."""
    drivers = "\n".join(f"xd{switch} e{switch} on{switch} off{switch} vdd vhv 0 ls_driver" for switch in SWITCHES)
    views, instances, initial, saved = [], [], [], []
    for vrect, preset in presets:
        label = tag(vrect)
        views.append(VIEW.format(
            tag=label, external=external_parts(harvester_source(f"{preset.phase:.6g}"), first_load(vrect)),
            drivers=drivers, switch_network=switch_network("vhv")))
        instances.append(f"xv{label} start_src sel_src vdd flip_view_{label}")
        prefix = f"xv{label}"
        low = vrect - preset.harvester
        values = [f"v({prefix}.vp)={vrect:.6g}", f"v({prefix}.vn)={low:.6g}", f"v({prefix}.vrect)={vrect:.6g}"]
        # Between flips each bottom plate follows the low terminal through its off switches
        for number, volts in zip(flipping.CAPACITORS, preset.capacitors):
            values += [f"v({prefix}.cf{number}t)={low + volts:.6g}", f"v({prefix}.cf{number}b)={low:.6g}"]
        initial.append(".ic " + " ".join(values))
        saved += [f"v({prefix}.{node})" for node in SAVED_NODES]
    return DECK.format(
        vrects=", ".join(f"{vrect:g}" for vrect, _ in presets), header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"], kit=os.path.expandvars(bench.KIT_CELLS), views="".join(views),
        start=START_AT, start_top=START_AT + bench.EDGE, start_end=START_AT + START_HIGH,
        start_fall=START_AT + START_HIGH + bench.EDGE, instances="\n".join(instances), options=CLOCKED_OPTIONS,
        initial="\n".join(initial), saved=" ".join(saved), stop=stop, name=name, max_step=MAX_STEP)


def coefficient(record, vrect, level):
    """-v_after / v_before of one copy's flip, before start and just after done rises."""
    prefix = f"xv{tag(vrect)}."
    time = record.time
    harvester = record[prefix + "vp"] - record[prefix + "vn"]
    rises = waves.crossings(time, record[prefix + "start"], level, +1)
    ends = waves.crossings(time, record[prefix + "done"], level, +1)
    if len(rises) != 1:
        raise WaveError(f"start rose {len(rises)} times at vrect {vrect:g} V")
    if not ends or ends[0] < rises[0] or ends[0] + AFTER_DONE > time[-1]:
        raise WaveError(f"the flip at vrect {vrect:g} V did not end inside the run")
    before = waves.at(time, harvester, max(time[0], rises[0] - 2e-6))
    after = waves.at(time, harvester, ends[0] + AFTER_DONE)
    capacitors = tuple(waves.at(time, record[f"{prefix}cf{n}t"] - record[f"{prefix}cf{n}b"], ends[0] + AFTER_DONE)
                       for n in flipping.CAPACITORS)
    return flipping.Flip(rises[0], ends[0] + AFTER_DONE, before, after, capacitors)


def flip_length(params):
    """From start to done, by the extracted phase widths and gaps."""
    phases = ("phase_d1", "phase_d2", "phase_d3", "phase_sh", "phase_c3", "phase_c2", "phase_c1")
    return params["phase_delay"] + sum(params[name] for name in phases) + sum(params[f"gap_{n}"] for n in range(1, 7))


# Each phase's switches with sel = 0: (enable, plate, terminal)
CONNECTIONS = {
    "d1": (("e1tp", "cf1t", "vp"), ("e1bn", "cf1b", "vn")),
    "d2": (("e2tp", "cf2t", "vp"), ("e2bn", "cf2b", "vn")),
    "d3": (("e3tp", "cf3t", "vp"), ("e3bn", "cf3b", "vn")),
    "sh": (("esa", "vp", "vn"), ("esb", "vn", "vp")),
    "c3": (("e3tn", "cf3t", "vn"), ("e3bp", "cf3b", "vp")),
    "c2": (("e2tn", "cf2t", "vn"), ("e2bp", "cf2b", "vp")),
    "c1": (("e1tn", "cf1t", "vn"), ("e1bp", "cf1b", "vp")),
}


def unclosed(record, vrect, level):
    """Plates that had not reached their terminal at the end of their phase, as lines to print.

    An open switch, or a steady current through a closed one, leaves the plate away from its
    terminal, while a phase has settled to millivolts by its end. Such a flip still gives its
    coefficient, since a faulty circuit must show in the comparison with the model.
    """
    prefix = f"xv{tag(vrect)}."
    time = record.time
    found = []
    for phase, switches in CONNECTIONS.items():
        for enable, plate, terminal in switches:
            falls = waves.crossings(time, record[prefix + enable], level, -1)
            if len(falls) != 1:
                raise WaveError(f"{enable} fell {len(falls)} times in the flip at vrect {vrect:g} V")
            left = waves.at(time, record[prefix + plate] - record[prefix + terminal], falls[0] - SETTLED)
            if abs(left) > CLOSED:
                found.append(f"at the end of {phase} at vrect {vrect:g} V, {plate} is {left:.3f} V from {terminal}")
    return found


def run(folder, params, presets, level, name="flips"):
    """Flips of every (vrect, Preset) in one ngspice run; {vrect: Flip}."""
    stop = START_AT + flip_length(params) + MARGIN
    if stop > START_AT + START_HIGH:
        raise WaveError(f"the flip takes {flip_length(params) * 1e6:.0f} us, longer than start is held")
    record = simulate(folder, name, deck(name, presets, stop))
    flips = {}
    for vrect, preset in presets:
        for line in unclosed(record, vrect, level):
            print(f"switch not closed: {line}")
        flips[vrect] = coefficient(record, vrect, level)
        drift = flipping.drift(list(preset.capacitors), list(flips[vrect].capacitors))
        print(f"flip capacitors at vrect {vrect:g} V end within {drift:.3f}% of their preset")
    return flips


def run_each(folder, params, presets, level):
    """One ngspice run for each vrect, two at a time; {vrect: Flip}.

    Without the logic the kit cells take only a few seconds to expand, so separate runs
    cost little more than one run with three copies, whose common time step would follow
    the edges of all three.
    """
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = pool.map(lambda item: run(folder, params, [item], level, name=f"flip_{tag(item[0])}"), presets)
        return {vrect: flips[vrect] for (vrect, _), flips in zip(presets, found)}
