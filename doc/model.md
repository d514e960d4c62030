# Real-number model

The model in `model/cessa_model.sv` holds the harvester, the rectifier, the flip network, the comparator and the phase generator as real-number SystemVerilog around the controller's RTL (`rtl/cessa_ctrl.sv`, instantiated unchanged and clocked at 32.768 kHz). It runs in Icarus (`iverilog -g2012`). Every parameter arrives as a plusarg in SI units, and a missing one stops the run with a fatal error. The model bench and the logic bench each write their own parameter file at their corner, from their own extraction.

## Equations

The harvester is held as its differential voltage v = vp − vn. The terminals' absolute voltages follow from the rectifier, and the flip capacitors are held as their voltage top minus bottom with each plate's absolute voltage beside it.

| Block | Model | Parameters |
|---|---|---|
| Source | ip·sin(2πft + φ), its charge over a step integrated exactly into Cp | ip, freq |
| Harvester | Cp ‖ Rp on v, with the terminals' own capacitance added where a terminal moves with v | cp, rp, c_vp, c_vn |
| Rectifier, conducting | For \|v\| > vrect the loop current I solves \|v\| − vrect = I·pmos_ron + Vd, with I = is·(exp(Vd/(n·kT/q)) − 1). The high terminal sits at vrect + I·pmos_ron and the low one at −Vd | pmos_ron, diode_is, diode_n, temperature |
| Rectifier, held | For threshold < \|v\| ≤ vrect the pair holds the high terminal at vrect and the low one sits at vrect − \|v\| | |
| Rectifier, floating | For \|v\| below the pair's threshold both terminals float on their own capacitance, whose charge is kept, and a diode holds the lower one at ground | c_vp, c_vn |
| Leakage | Each terminal leaks to ground in proportion to its voltage, diode_leak at vrect/2. The pair supplies a held terminal's leakage from vrect | diode_leak |
| Flip phase | The loop of harvester, two switches, ESR and flip capacitor relaxes exactly, Δ(t + dt) = Δ(t)·exp(−dt/(R·Cs)), with Cs the series capacitance and R = ron_top + ron_botN + esr, each switch interpolated from its table at the voltage of the terminal it meets | ron_top_k, ron_botN_k, cf, esr |
| Short | v relaxes to zero through both short switches in parallel, at the terminals' mean voltage | ron_short_k |
| Plate strays | Each plate's capacitance charges from the terminal it meets, from vrect if the pair holds that terminal and from Cp otherwise | c_cfNt, c_cfNb |
| Phase generator | start, phase_delay, then d1 d2 d3 sh c3 c2 c1 with their widths and the six gaps, then done. done falls 1 us after start, and a start that falls early stops the chain | phase_*, gap_* |
| Comparator | The selected terminal (vn for sel 0, vp for sel 1), or ground while cal is closed, against the threshold, delayed by zcd_delay. At ratio 1 the threshold is the offset minus (trim − 16)·trim_lsb, and at the operating ratio zcd_threshold is added | zcd_threshold, zcd_delay, trim_lsb, zcd_offset |

Between flips the harvester and rectifier are linearised at the start of each step and integrated exactly over it (the exponential of the linear system), so a step is stable at any length. Steps are 20 us between flips and 1 us inside them, and every phase boundary falls on a step. The state is advanced lazily to the present whenever a process reads it or a phase changes.

Three simplifications stand in the model. The pair's threshold, which only decides whether the high terminal is held, is a fixed 0.9 V, since the extraction gives none. Off-switch leakage of the flip network is not modelled (the plan budgets 0.002 of coefficient for it). The 1 Ohm ESR is lumped into the loop resistance.


## Runs from Python

`cessa/model_run.py` compiles the model with `model/tb_run.sv` and runs it.

| Function | Result |
|---|---|
| `flip_coefficient(params, vrect, preset)` | −v_after/v_before of one flip, fired at the source's zero crossing with sel set by the sign of v |
| `steady_preset(params, vrect)` | The harvester at the end of conduction (the low terminal at the operating threshold) and the flip capacitors at their fixed point |
| `harvest_power(params, vrect, bridge, fire_zero)` | Mean power into vrect at steady state, from the harvester conducting at 100 degrees |
| `harvest(params)` | The harvest figures below |

The fixed point comes from four flips, one from a base preset and three with one capacitor moved by 10 mV. They give the affine map of the capacitor voltages over a flip, x' = M·x + c, whose fixed point solves (I − M)·x = c. The solve is repeated once at the fixed point, because the switch resistance moves with the voltages. Each preset puts a top plate at the voltage of the terminal it meets first.

`harvest` sweeps vrect from 1 to 6 V in 0.5 V steps for the flipping circuit and from 0.1 to 1.5 V in 0.1 V steps for a full bridge of the same rectifier, with no flips. Each sweep adds four points at a quarter step about its best point and fits a parabola through the five best. The optimum then lies within about 1% of vrect. Each point is the power over one source period after one period of settling, with the capacitors preset at their fixed point. The timing loss compares the comparator-timed flip with a flip fired at the source current's zero crossing, both at the flipping optimum after two periods of settling.

## Results

From the model bench at each corner in the clean-clone `.ci/run` of commit 5ce1750 (`signoff run signoff/cessa.toml`, parameters extracted on the extracted switch network and drivers), the model and the transistors from the same preset:

| Corner | vrect 2 V, model / transistors | 3.3 V | 5 V | flip_error |
|---|---|---|---|---|
| tt | 0.71200 / 0.71230 | 0.71173 / 0.71188 | 0.71160 / 0.71166 | 0.00031 |
| ss_cold | 0.70573 / 0.70640 | 0.71182 / 0.71212 | 0.71162 / 0.71179 | 0.00068 |
| ff_hot | 0.71187 / 0.71171 | 0.71174 / 0.71161 | 0.71163 / 0.71151 | 0.00016 |

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| harvest_gain | 6.21 | 6.52 | 5.48 |
| harvest_gain_net (less 400 nW) | 5.18 | 5.40 | 4.50 |
| vrect_opt_flip | 3.81 V | 3.78 V | 3.58 V |
| vrect_opt_bridge | 0.71 V | 0.76 V | 0.70 V |
| power_flip_nw | 2410 nW | 2323 nW | 2237 nW |
| power_bridge_nw | 388 nW | 356 nW | 409 nW |
| timing_loss_nw | 4.5 nW | 67.7 nW | 128.0 nW |

The timing loss follows the comparator's firing: at tt it fires close to the source's zero crossing, at ss_cold late and at ff_hot early. The whole bench took about 2.5 CPU-minutes a corner in that run (extraction 57 to 59 s, the three transistor flips 73 to 85 s, the model 11 to 15 s). The bridge's PMOS is read at twenty levels of vrect and taken at each run's own, so the bridge's optimum sits at 0.70 to 0.76 V (it was 0.66 to 0.69 V with the PMOS read at the corner's vrect).

A first run at ss_cold read the model's flip at vrect 2 V as -0.22. The model took each switch's resistance at the voltage of the terminal it meets, and after the short the terminals sit near the middle of the swing, where a top-plate or short PMOS with its gate at 0 V reads megohms. A PMOS switch conducts by the higher of its two ends and an NMOS by the lower, and the model now reads them there.

## Logic bench

`model/tb_logic.sv` runs the model with the RTL and prints a PASS or FAIL line a case, then `failures = N`. An armed flip is one that the controller fires from its ABOVE state (`ctrl.armed_fire`), sampled between clock edges; a restart flip is `ctrl.restart`. `cessa/logic_bench.py` runs it at vrect 2, 3.3 and 5 V and 15, 22 and 30 Hz, with the fixed point of `steady_preset` as the charged capacitors, and runs the reset test `model/tb_reset.sv`. The reset test brings `rst_n` low from an unknown level and counts every output bit that is x or z in reset before the first clock, in reset after three clocks and two cycles after reset.

| Case | Set-up | Pass |
|---|---|---|
| Calibration, −20 to +20 mV in 5 mV steps | Offset placed in the comparator, reset | Code within one of the best code |
| Every crossing flipped | Capacitors at the fixed point, harvester conducting at 100 degrees, reset released | Each of 20 crossings has one armed flip within a quarter period of it, and nothing restarts |
| Restart, capacitors charged | The bench flips at each crossing while reset is held, and reset is released at each 30 degrees of the source | An armed flip within three source periods |
| Restart, capacitors empty | Harvester free from 100 degrees with no flips, reset released at each 30 degrees | An armed flip within ten source periods |
| Unarmed half cycle, vrect 5 V | cmp held high over one conduction window at steady state | An armed flip within three periods, then four crossings flipped |
| Wrong polarity | After a flip at steady state, harvester and source mirrored about the vp–vn axis, so the controller watches the high terminal | An armed flip within three periods, then four crossings flipped |

The logic bench extracts the model's parameters at its own corner first, as the model bench does, and then runs every case on them. With the restart schedule reviewed in `doc/design_review.rst`, `signoff sim signoff/cessa.toml logic --corner tt,ss_cold,ff_hot` at 8946deb (extracted switch network and drivers) fails 61, 64 and 77 of 255 cases, and the reset test finds no unknown output. Every calibration, every-crossing and watchdog case passes at each corner. The misses are restart and recovery cases: at 22 Hz 1, 1 and 3 charged restarts, 14 empty ones and 1 recovery at each corner, and the rest at 15 and 30 Hz. The logic before the change failed 73 of the 246 cases it then had, with the model's parameters extracted at tt. Each corner took about 2 CPU-minutes, two fifths of it the extraction.

The watchdog case stalls the model's phase chain in d2 with a flip capacitor across the harvester, so done never comes. It passes if start falls 24 to 34 cycles after it rose, the chain is back at rest with done low, and the controller fires again within one source period.

| Failing case, 22 Hz | Points failing |
|---|---|
| Restart, capacitors charged | 1 of 36: vrect 5 V, reset released at a zero crossing |
| Restart, capacitors empty | 14 of 36: every phase at 5 V, 120 and 300 degrees at 3.3 V |
| Unarmed half cycle, wrong polarity | 1 of 4: a wrong polarity at 5 V |
| Any of these at 15 and 30 Hz | 44 of 152 |

In the failing cases the restarts miss the source phase and spend the flip capacitors' charge, or with empty capacitors never pump the harvester to vrect. The bench took about 4 CPU-minutes (user and system), two vvp runs at a time.

## Model bench

The model bench (`cessa/model_bench.py`, a command bench) takes the real-number model's parameters from five short block decks at the corner that signoff gives, flips the transistors once from a preset at vrect 2, 3.3 and 5 V, and runs the model from the same preset. Every deck includes the extracted switch network and drivers, with the other blocks as schematics, and runs on one thread, two at a time. `cessa/model_params.py` writes the parameters to `params.txt` in the run folder, a line "name value" each, and does the fits. Node capacitance comes from a small-signal run at 100 kHz with every pin at vrect/2 and every switch off, so it holds the extracted wiring and the device junctions and gates together. The switches are read with their own drivers on a staircase of k/4 of vrect, 50 mV across each through 5 kOhm. A top-plate or short switch reads 1 GOhm at the two lowest steps, where its gate at 0 V does not turn it on. The bottom-plate switches and the top-plate switch are read on the halves to vn and vp that sel = 0 uses first, since the other halves are their mirror images.

The flip on transistors holds the bias core, the phase generator, the fourteen drivers, the switch network and the rectifier, whose PMOS pair holds the high terminal at vrect and so sets where the floating harvester sits. The comparator and the logic are left out, and start comes through a kit buffer at the moment the logic would fire. The preset is the model's own steady state (`steady_preset`): the harvester at the end of conduction and the flip capacitors at the model's fixed point, with each bottom plate at the low terminal. The source phase is where the logic would fire, from the fitted diode law, Cp, Rp, the comparator's delay and one and a half clock periods of the logic. The run uses the whole-circuit options (Gear, KLU, default charge tolerance, reltol 1e-3) with a longest step of 0.2 us, since a longer step can settle a bottom-plate switch's turn-on the wrong way (see `doc/failures.md`). The bench prints any plate that has not reached its terminal by the end of its phase, and still gives that flip's coefficient, so that a faulty circuit shows in the comparison with the model.

At tt (`signoff sim signoff/cessa.toml model --corner tt --out build/model_tt`, commit 9a9b625, extracted switch network and drivers) the bench gave the figures below, At ss_cold (commit 870fb27) the flips read 0.7127, 0.7123 and 0.7121 at vrect 2, 3.3 and 5 V, and at ff_hot (commit c04e690) 0.7118 at all three. `tests/cases/model_params_tt.txt` is that run's `params.txt`.

| Parameter | Deck | tt |
|---|---|---|
| ron_top_2 .. ron_top_4 | switches | 233, 69.5, 44.9 Ohm |
| ron_bot1_0 .. ron_bot1_4 (2 and 3 the same) | switches | 69.7, 87.8, 92.8, 78.0, 70.8 Ohm |
| ron_short_2 .. ron_short_4 | switches | 436, 130, 84.2 Ohm |
| c_vp, c_vn | capacitance | 11.68 pF each |
| c_cf1t .. c_cf3t, c_cf1b .. c_cf3b | capacitance | 199 fF, 175 fF |
| zcd_threshold, zcd_delay (90 V/s ramp) | comparator | −139.6 mV, 56.4 us |
| trim_lsb (search ratio, codes 14 to 18) | comparator | 1.742 mV |
| phase_d1 .. phase_c1 | phases | 64.3 to 66.3 us |
| gap_1 .. gap_6, phase_delay | phases | 5.00 to 5.37 us, 0.15 us |
| diode_is, diode_n (20 nA to 2 uA, 16% rms in ln I) | rectifier | 6.23 nA, 1.691 |
| pmos_ron, diode_leak | rectifier | 1624 Ohm, 1.96 nA |

| vrect | Transistors, -v_after / v_before |
|---|---|
| 2 V | 0.7123 |
| 3.3 V | 0.7121 |
| 5 V | 0.7120 |

The run took 400 s of CPU (user and system) with the machine shared by other runs: 145 s for the five decks and 246 s for the three flips. The same decks took 83 s alone at commit e933cea. At ss_cold the run took 419 s and at ff_hot 382 s.
