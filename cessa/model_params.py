"""Parameters of the real-number model, from block simulations at the corner that signoff gives."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import conditions as bench
from . import waves
from .waves import WaveError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

LEVELS = 5
PINS = ("vp", "vn", "cf1t", "cf1b", "cf2t", "cf2b", "cf3t", "cf3b")
ORDER = ("d1", "d2", "d3", "sh", "c3", "c2", "c1")

# Diode law fitted over this current range, A
FIT_RANGE = (20e-9, 2e-6)

# After conduction ends the low terminal rises from the diode drop at about Ip * omega * t / Cp,
# some 90 V/s as it passes -0.15 V at every vrect, so the comparator's delay is taken on that ramp.
DELAY_SLOPE = 90.0
DELAY_FROM = -0.3

HEAD = """* {title}
.include "{header}"
.include "{netlist}"
.include "{kit}"
.param vhigh = {vrect:.6g}
"""

# Switch on-resistance: one driver and one switch_network for each switch tested. The held end
# steps through k/4 of vrect; the other end is fed 50 mV above it through 5 kOhm.
SWITCH_TESTS = {
    # name: (driver, held pin, fed pin)
    "top": ("1tp", "vp", "cf1t"),
    "bot1": ("1bn", "vn", "cf1b"),
    "bot2": ("2bn", "vn", "cf2b"),
    "bot3": ("3bn", "vn", "cf3b"),
    "short": ("sa", "vn", "vp"),
}
DRIVERS = [f"{n}{plate}{side}" for n in "123" for plate in "tb" for side in "pn"] + ["sa", "sb"]
SWITCH_PORTS = ["vp", "vn", "cf1t", "cf1b", "cf2t", "cf2b", "cf3t", "cf3b"]
STEP = 25e-6
STEP_EDGE = 3e-6
SWITCH_ON = 5e-6
SAMPLE = 8e-6

# A top-plate or short switch does not conduct with its terminals near ground (its gate is at 0 V),
# so it reads as this ceiling at the two lowest steps. It never works at those levels in a flip.
# Any other switch or step that carries no current is an error, not an open switch.
OFF = 1e9
OPEN_STEPS = {"top": (0, 1), "short": (0, 1)}

SWITCHES = """{head}
.option method=gear
vhv vhv 0 {{vhigh}}
vdds vdd 0 {{vdd}}
vin inp 0 pulse(0 {{vdd}} {on:.6g} 20n 20n 1 2)
vheld held 0 pwl({staircase})
vfed fedx held 0.05
{tests}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2u {stop:.6g}
wrdata switches.txt v(held) {columns}
.endc
.end
"""


def staircase(vrect):
    points, time = ["0 0"], SWITCH_ON + STEP
    for level in range(1, LEVELS):
        volts = level / (LEVELS - 1) * vrect
        points += [f"{time:.6g} {(level - 1) / (LEVELS - 1) * vrect:.6g}", f"{time + STEP_EDGE:.6g} {volts:.6g}"]
        time += STEP
    return " ".join(points), time


def sample_times():
    """End of each level of the staircase, where the resistance is read."""
    return [SWITCH_ON + STEP * (level + 1) - 1e-6 for level in range(LEVELS)]


def switch_deck(head, vrect):
    tests, columns = [], []
    for name, (driver, held, fed) in SWITCH_TESTS.items():
        pins = {port: f"{name}_idle" for port in SWITCH_PORTS}
        pins[held] = "held"
        pins[fed] = f"{name}_b"
        gate_pins = []
        for each in DRIVERS:
            if each == driver:
                gate_pins += [f"on_{name}", f"off_{name}"]
            else:
                gate_pins += ["0", "vhv"]
        tests += [
            f"* {name}: switch {driver}",
            f"rt_{name} fedx {name}_f 5k",
            f"vi_{name} {name}_f {name}_b 0",
            f"rin_{name} inp in_{name} 1k",
            f"xd_{name} in_{name} on_{name} off_{name} vdd vhv 0 ls_driver",
            f"vidle_{name} {name}_idle 0 {{vhigh/2}}",
            f"xs_{name} {' '.join(pins[port] for port in SWITCH_PORTS)} {' '.join(gate_pins)} vhv vdd 0 switch_network",
        ]
        columns += [f"v({name}_b)", f"i(vi_{name})"]
    points, stop = staircase(vrect)
    return SWITCHES.format(head=head, on=SWITCH_ON, staircase=points, tests="\n".join(tests),
                           stop=stop, columns=" ".join(columns))


def on_resistances(record):
    """{name_k: Ohm} from the staircase record."""
    values = {}
    for name in SWITCH_TESTS:
        for level, when in enumerate(sample_times()):
            start = when - SAMPLE
            held = waves.mean(record.time, record["held"], start, when)
            fed = waves.mean(record.time, record[f"{name}_b"], start, when)
            current = waves.mean(record.time, record[f"i(vi_{name})"], start, when)
            if not 0 < fed - held < 0.06:
                raise WaveError(f"switch {name} at level {level}: {fed - held:g} V across it")
            resistance = (fed - held) / current if current > 0 else math.inf
            if level in OPEN_STEPS.get(name, ()):
                resistance = min(resistance, OFF)
            elif not resistance < OFF:
                raise WaveError(f"switch {name} at level {level} carries {current:g} A with {fed - held:g} V "
                                f"across it, where it should be closed")
            values[f"ron_{name}_{level}"] = resistance
    return values


# Node capacitance: the pins biased at mid-swing with every switch off, small-signal current of each in turn
FREQUENCY = 100e3

def switch_network(rail):
    """The switch network's instance, every pin on the net of its own name, its driver rail on rail."""
    return """xsw vp vn cf1t cf1b cf2t cf2b cf3t cf3b
+ on1tp off1tp on1tn off1tn on1bp off1bp on1bn off1bn
+ on2tp off2tp on2tn off2tn on2bp off2bp on2bn off2bn
+ on3tp off3tp on3tn off3tn on3bp off3bp on3bn off3bn
+ onsa offsa onsb offsb {rail} vdd 0 switch_network""".format(rail=rail)


CAPACITANCE = """{head}
vhv vrect 0 {{vhigh}}
vdds vdd 0 {{vdd}}
xrect vp vn vrect 0 rectifier
{drivers}
{switch_network}
{pins}

.control
set num_threads=1
{measures}
.endc
.end
"""


def capacitance_deck(head):
    drivers = "\n".join(f"xd{each} 0 on{each} off{each} vdd vrect 0 ls_driver" for each in DRIVERS)
    pins = "\n".join(f"vs_{pin} {pin} 0 dc {{vhigh/2}} ac 0" for pin in PINS)
    measures = []
    for pin in PINS:
        measures += [f"alter @vs_{other}[acmag] = {int(other == pin)}" for other in PINS]
        measures += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"let c_{pin} = -imag(i(vs_{pin})) / (2 * pi * {FREQUENCY:g})",
                     f"echo c_{pin} = $&c_{pin}"]
    return CAPACITANCE.format(head=head, drivers=drivers, switch_network=switch_network("vrect"), pins=pins,
                              measures="\n".join(measures))


# Comparator: the search by operating points at ratio 0 with the input grounded, then DC sweeps of
# the low terminal at codes 14 and 18 (ratio 0) and at the code found (ratio 1), then a ramp for the delay
COMPARATOR = """{head}
vsup vdd 0 {{vdd}}
vhv vhv 0 {{vhigh}}
xbias izcd idac nb pb vdd 0 bias
xdut vp vn sel cal ratio izcd ntrim cmp vdd 0 zcd
xdac t0 t1 t2 t3 t4 cal idac ntrim vdd 0 trim_dac
xload cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_1
vdrive drive 0 dc 0 pwl(0 {low} 20u {low} {ramp_end:.6g} 0)
rdrive drive vn 10k
cpn vn 0 10n
rvp vhv vp 100k
cpp vp 0 10n
vsel sels 0 0
rsel sels sel 1k
vcal cals 0 0
rcal cals cal 1k
vratio ratios 0 0
rratio ratios ratio 1k
{codes}
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vddv = {vdd}
alter vcal dc = $&vddv
let code = 0
let weight = 16
while weight >= 1
  let trial = code + weight
{set_trial}
  op
  if v(cmp) < 0.5 * vddv
    let code = trial
  end
  let weight = floor(weight / 2)
end
echo trim_code = $&code
alter vcal dc = 0
let trial = 14
{set_trial}
dc vdrive -0.06 0.06 0.5m
meas dc trip_14 find v(vn) when v(cmp) = {half} rise = 1
let trial = 18
{set_trial}
dc vdrive -0.06 0.06 0.5m
meas dc trip_18 find v(vn) when v(cmp) = {half} rise = 1
let trial = code
{set_trial}
alter vratio dc = $&vddv
dc vdrive -0.3 0 0.5m
meas dc threshold find v(vn) when v(cmp) = {half} rise = 1
tran 2u {ramp_end:.6g} 0 4u
meas tran cmp_rise when v(cmp) = {half} rise = 1
wrdata comparator.txt v(vn) v(cmp)
.endc
.end
"""


def comparator_deck(head, vdd):
    codes = "\n".join(f"vt{bit} t{bit}s 0 0\nrt{bit} t{bit}s t{bit} 1k" for bit in range(5))
    set_trial = "\n".join(f"  let level = vddv * (floor(trial / {2 ** bit}) - 2 * floor(trial / {2 ** (bit + 1)}))\n"
                          f"  alter vt{bit} dc = $&level" for bit in range(5))
    ramp_end = 20e-6 - DELAY_FROM / DELAY_SLOPE
    return COMPARATOR.format(head=head, low=DELAY_FROM, ramp_end=ramp_end, codes=codes, set_trial=set_trial,
                             half=f"{vdd / 2:.6g}", vdd=f"{vdd:.6g}")


# Phase generator: one flip with sel = 0, each enable loaded by its driver
PHASES = """{head}
vsup vdd 0 {{vdd}}
vhv vhv 0 {{vhigh}}
xbias izcd idac nb pb vdd 0 bias
xlz izcd izcd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vstart start_src 0 pwl(0 0 {start:.6g} 0 {start_top:.6g} {{vdd}})
rstart start_src start_in 1k
xbstart start_in 0 0 vdd vdd start sky130_fd_sc_hd__buf_1
vsel sel_src 0 0
rsel sel_src sel_in 1k
xbsel sel_in 0 0 vdd vdd sel sky130_fd_sc_hd__buf_1
xdut start sel nb pb e1tp e1tn e1bp e1bn e2tp e2tn e2bp e2bn e3tp e3tn e3bp e3bn esa esb done vdd 0 phase_gen
xbdone done 0 0 vdd vdd done_l sky130_fd_sc_hd__buf_1
{drivers}
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u {stop:.6g} 0 1u
wrdata phases.txt v(start) v(done) {enables}
.endc
.end
"""
PHASE_START = 50e-6
PHASE_STOP = 1.1e-3
ENABLES = {"d1": ("e1tp", "e1bn"), "d2": ("e2tp", "e2bn"), "d3": ("e3tp", "e3bn"), "sh": ("esa", "esb"),
           "c3": ("e3tn", "e3bp"), "c2": ("e2tn", "e2bp"), "c1": ("e1tn", "e1bp")}


def phase_deck(head):
    drivers = "\n".join(f"xd{each} e{each} on{each} off{each} vdd vhv 0 ls_driver" for each in DRIVERS)
    enables = " ".join(f"v(e{each})" for each in DRIVERS)
    return PHASES.format(head=head, start=PHASE_START, start_top=PHASE_START + bench.EDGE, drivers=drivers,
                         stop=PHASE_STOP, enables=enables)


def phase_timing(record, level):
    """Widths (both switches of a phase on), gaps between neighbours, and start to d1, in seconds."""
    time = record.time
    starts = waves.crossings(time, record["start"], level, +1)
    if len(starts) != 1:
        raise WaveError(f"start rose {len(starts)} times")
    spans = []
    for phase in ORDER:
        edges = []
        for enable in ENABLES[phase]:
            rises = waves.crossings(time, record[enable], level, +1)
            falls = waves.crossings(time, record[enable], level, -1)
            if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
                raise WaveError(f"{enable} gives {len(rises)} rising and {len(falls)} falling edges, not one pulse")
            edges.append((rises[0], falls[0]))
        spans.append((max(edge[0] for edge in edges), min(edge[1] for edge in edges)))
    values = {}
    for phase, (rise, fall) in zip(ORDER, spans):
        if fall <= rise:
            raise WaveError(f"the two switches of {phase} are never on together")
        values[f"phase_{phase}"] = fall - rise
    for number, (first, second) in enumerate(zip(spans, spans[1:]), start=1):
        if second[0] <= first[1]:
            raise WaveError(f"{ORDER[number - 1]} and {ORDER[number]} overlap")
        values[f"gap_{number}"] = second[0] - first[1]
    values["phase_delay"] = spans[0][0] - starts[0]
    return values


# Rectifier: copies for the diode sweep, the leakage at vrect/2 and the PMOS on-resistance
RECTIFIER = """{head}
* diode: high terminal and vrect together, the low terminal swept below ground
vda da 0 {{vhigh}}
vdn dn 0 0
xdiode da dn da 0 rectifier
* leakage: the low terminal at vrect/2, the high one at vrect so that the low one's PMOS is off
vlr lr 0 {{vhigh}}
vlp lp 0 {{vhigh}}
vln ln 0 {{vhigh/2}}
xleak lp ln lr 0 rectifier
* PMOS: the low terminal at the diode drop, the high one 10 mV above vrect, at each level of vrect.
* The current is read where it reaches vrect, less that of a copy with no drop, so that neither a
* leak from the high terminal nor the other PMOS's leak from vrect is taken for the PMOS.
vpn pn 0 {{-{drop}}}
{pmos}
.option method=gear

.control
set num_threads=1
op
let leak = -i(vln)
echo diode_leak = $&leak
{pmos_echo}
dc vdn -0.002 -0.6 -2m
set wr_singlescale
set wr_vecnames
wrdata diode.txt v(dn) i(vdn)
.endc
.end
"""
PMOS_DROP = 0.01

# The PMOS sits near its threshold at the full bridge's optimum (about 0.7 V), so its resistance is
# read at each of these levels of vrect, over the ranges of both harvest sweeps. Below 0.4 V its gate
# is less than 0.7 V below its source and it carries a few nanoamps at most, which leakage can swamp,
# so it may read the switches' ceiling at those levels and nowhere else.
PMOS_LEVELS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0)
PMOS_OPEN_BELOW = 0.4


def level_name(level):
    return f"{level:.1f}".replace(".", "v")


def rectifier_deck(head):
    pmos, echoes = [], []
    for level in PMOS_LEVELS:
        tag = level_name(level)
        pmos += [f"vpr_{tag} pr_{tag} 0 {level:.6g}", f"vpp_{tag} pp_{tag} 0 {level + PMOS_DROP:.6g}",
                 f"xpmos_{tag} pp_{tag} pn pr_{tag} 0 rectifier",
                 f"vrr_{tag} rr_{tag} 0 {level:.6g}", f"xrest_{tag} rr_{tag} pn rr_{tag} 0 rectifier"]
        echoes += [f"let pmos_current_{tag} = i(vpr_{tag}) - i(vrr_{tag})",
                   f"echo pmos_current_{tag} = $&pmos_current_{tag}"]
    return RECTIFIER.format(head=head, drop=bench.DIODE_DROP, pmos="\n".join(pmos), pmos_echo="\n".join(echoes))


def pmos_table(printed):
    """{pmos_ron_LEVEL: Ohm} from the currents that the rectifier deck echoed at each level of vrect."""
    table = {}
    for level in PMOS_LEVELS:
        tag = level_name(level)
        current = required(printed, f"pmos_current_{tag}", "rectifier")
        resistance = PMOS_DROP / current if current > 0 else math.inf
        if level < PMOS_OPEN_BELOW:
            resistance = min(resistance, OFF)
        elif not resistance < OFF:
            raise WaveError(f"the rectifier PMOS carries {current:g} A with {PMOS_DROP:g} V across it at vrect {level:g} V")
        table[f"pmos_ron_{tag}"] = resistance
    return table


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + 273.15) / CHARGE


def fit_diode(volts, amps, temperature, window=FIT_RANGE):
    """Saturation current and ideality of I = is (exp(v / (n vt)) - 1), least squares on ln I.

    volts are the forward drops (positive), amps the forward currents. For each trial n the
    best is follows in closed form, so only n is searched.
    """
    volts, amps = np.asarray(volts, dtype=float), np.asarray(amps, dtype=float)
    if volts.shape != amps.shape or volts.ndim != 1:
        raise WaveError("the diode sweep needs one current for each voltage")
    inside = (amps >= window[0]) & (amps <= window[1]) & (volts > 0)
    if np.count_nonzero(inside) < 5:
        raise WaveError(f"only {np.count_nonzero(inside)} points of the diode sweep lie in {window[0]:g} to {window[1]:g} A")
    volts, logs = volts[inside], np.log(amps[inside])
    if amps[inside].max() < 0.8 * window[1] or amps[inside].min() > 1.25 * window[0]:
        raise WaveError("the diode sweep does not cover the fitting range")
    vt = thermal_voltage(temperature)

    def error(ideality):
        shape = np.log(np.expm1(volts / (ideality * vt)))
        offset = float(np.mean(logs - shape))
        return float(np.sum((logs - shape - offset) ** 2)), math.exp(offset)

    low, high = 0.8, 4.0
    for _ in range(80):
        one, two = low + (high - low) * 0.382, low + (high - low) * 0.618
        if error(one)[0] < error(two)[0]:
            high = two
        else:
            low = one
    ideality = (low + high) / 2
    if not 0.85 < ideality < 3.95:
        raise WaveError(f"the diode fit ends at the edge of its range, n = {ideality:.3f}")
    residual, saturation = error(ideality)
    return saturation, ideality, math.sqrt(residual / len(volts))


def read_sweep(path):
    """Columns of a DC sweep written by wrdata, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path} holds fewer than two points")
    header = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise WaveError(f"{path} holds a row that is not numbers") from None
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise WaveError(f"{path} does not hold one finite value for each of {len(header)} names on every row")
    return {name: data[:, index] for index, name in enumerate(header)}


def diode_law(columns, temperature):
    for name in ("v(dn)", "i(vdn)"):
        if name not in columns:
            raise WaveError(f"the diode sweep has no {name}")
    return fit_diode(-columns["v(dn)"], columns["i(vdn)"], temperature)


# Running

def echoed(text):
    """name = value lines that a deck echoed or measured."""
    values = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            continue
    return values


def run_deck(folder, name, text):
    """Run one deck; its log and the CPU seconds (user and system) that ngspice spent."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output = log.read_text()
    failed = re.search(r"(?mi)simulation\(s\) aborted|timestep too small|^error|no such vector|measure.*failed", output)
    if process.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed in {name}{': ' + failed[0] if failed else ''}; see {log}")
    return output, usage.ru_utime + usage.ru_stime


def required(values, name, what):
    if name not in values:
        raise WaveError(f"the {what} deck printed no {name}")
    return values[name]


def extract(folder, vrect, vdd, temperature, header, netlist):
    """Every parameter at one corner and vrect, with the log of each deck."""
    def head(title):
        return HEAD.format(title=title, header=header, netlist=netlist, kit=os.path.expandvars(bench.KIT_CELLS), vrect=vrect)

    decks = {
        "switches": switch_deck(head("switch on-resistance over the swing"), vrect),
        "capacitance": capacitance_deck(head("pin capacitance at mid-swing")),
        "comparator": comparator_deck(head("comparator threshold, trim step and delay"), vdd),
        "phases": phase_deck(head("phase widths and gaps")),
        "rectifier": rectifier_deck(head("rectifier diode law, leakage and PMOS")),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(decks, pool.map(lambda item: run_deck(folder, *item), decks.items())))
    logs = {name: log for name, (log, _) in runs.items()}
    cpu = {name: seconds for name, (_, seconds) in runs.items()}

    params = {}
    params.update(on_resistances(waves.read(folder / "switches.txt")))

    printed = echoed(logs["capacitance"])
    for pin in PINS:
        value = required(printed, f"c_{pin}", "capacitance")
        if not 0 < value < 1e-9:
            raise WaveError(f"pin {pin} reads {value:g} F")
        params[f"c_{pin}"] = value

    printed = echoed(logs["comparator"])
    trip_14, trip_18 = required(printed, "trip_14", "comparator"), required(printed, "trip_18", "comparator")
    params["zcd_threshold"] = required(printed, "threshold", "comparator")
    params["trim_lsb"] = (trip_14 - trip_18) / 4
    record = waves.read(folder / "comparator.txt")
    crossed = waves.crossings(record.time, record["vn"], params["zcd_threshold"], +1)
    if not crossed:
        raise WaveError("the delay ramp never reaches the threshold")
    params["zcd_delay"] = required(printed, "cmp_rise", "comparator") - crossed[0]
    if not 0 < params["zcd_delay"] < 1e-3:
        raise WaveError(f"the comparator's delay reads {params['zcd_delay']:g} s")

    params.update(phase_timing(waves.read(folder / "phases.txt"), vdd / 2))

    printed = echoed(logs["rectifier"])
    saturation, ideality, spread = diode_law(read_sweep(folder / "diode.txt"), temperature)
    params["diode_is"], params["diode_n"] = saturation, ideality
    params.update(pmos_table(printed))
    params["diode_leak"] = abs(required(printed, "diode_leak", "rectifier"))
    params["temperature"] = temperature
    notes = {"trim_code": required(echoed(logs["comparator"]), "trim_code", "comparator"), "diode_fit_rms": spread}
    return params, notes, cpu


def extract_at_corner(folder):
    """Parameters from the block decks at the corner that signoff gives, written to params.txt and printed.

    Returns the parameters in order and the CPU seconds of the decks.
    """
    vrect = float(os.environ["SIGNOFF_VRECT"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    params, notes, cpu = extract(folder, vrect, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                                 os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    params = ordered(params)
    write(folder / "params.txt", params, f"generated by cessa/model_params.py at {corner}, vrect {vrect:g} V, commit {commit()}")
    for name, value in params.items():
        print(f"parameter {name} {value:.6g}")
    for name, value in notes.items():
        print(f"extraction note {name} {value:.6g}")
    for name, seconds in cpu.items():
        print(f"cpu of the {name} deck {seconds:.1f} s")
    print(f"cpu of the extraction {sum(cpu.values()):.1f} s")
    return params, sum(cpu.values())


def write(path, params, comment):
    lines = [f"# {comment}"] + [f"{name} {value:.6g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """{name: value} from a params.txt; a line that is not 'name number' is an error."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2 or not re.fullmatch(r"[a-z_][a-z0-9_]*", words[0]):
            raise ValueError(f"{path}:{number} is not 'name value'")
        try:
            value = float(words[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: {words[1]} is not a number") from None
        if not math.isfinite(value) or words[0] in values:
            raise ValueError(f"{path}:{number}: {words[0]} is not finite or repeats")
        values[words[0]] = value
    return values


def names():
    """Every parameter that params.txt holds, in its order."""
    result = [f"ron_{name}_{level}" for name in SWITCH_TESTS for level in range(LEVELS)]
    result += [f"c_{pin}" for pin in PINS]
    result += ["zcd_threshold", "zcd_delay", "trim_lsb"]
    result += [f"phase_{phase}" for phase in ORDER] + [f"gap_{n}" for n in range(1, 7)] + ["phase_delay"]
    result += ["diode_is", "diode_n", *(f"pmos_ron_{level_name(level)}" for level in PMOS_LEVELS), "diode_leak",
               "temperature"]
    return result


def ordered(params):
    missing = [name for name in names() if name not in params]
    if missing:
        raise WaveError(f"no value for {', '.join(missing)}")
    return {name: params[name] for name in names()}


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vrect = float(os.environ["SIGNOFF_VRECT"])
    params, notes, cpu = extract(folder, vrect, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                                 os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    write(folder / "params.txt", ordered(params),
          f"generated by cessa/model_params.py at {corner}, vrect {vrect:g} V, commit {commit()}")
    for name, value in notes.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
