# Real-number model

The model in `model/cessa_model.sv` holds the harvester, the rectifier, the flip network, the comparator and the phase generator as real-number SystemVerilog around the controller's RTL (`rtl/cessa_ctrl.sv`, instantiated unchanged and clocked at 32.768 kHz). It runs in Icarus (`iverilog -g2012`). Every parameter arrives as a plusarg in SI units, and a missing one stops the run with a fatal error. The block extraction is to write one parameter file per corner. Until it exists, `model/typical.txt` stands in, an estimate at tt from the plan's budgets and the measured figures in the README and `doc/crossings.md`.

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

The extraction's interface (`MODEL_PARAMS.txt`) has no trim LSB, so `trim_lsb` must be added to it. `zcd_trip` measures it as `lsb_mv`.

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

With `model/typical.txt` (an estimate, not an extraction), from a Python session that called `model_run.steady_preset` and `flip_coefficient` at each vrect and then `model_run.harvest`, at commit 8de801e:

| vrect | Fixed point cf1, cf2, cf3 | Flipping coefficient |
|---|---|---|
| 2.0 V | 1.524, 1.016, 0.508 V | 0.7120 |
| 3.3 V | 2.449, 1.632, 0.816 V | 0.7118 |
| 5.0 V | 3.658, 2.438, 1.219 V | 0.7117 |

| Figure | Value |
|---|---|
| harvest_gain | 6.25 |
| harvest_gain_net (less 400 nW) | 5.17 |
| vrect_opt_flip | 3.78 V |
| vrect_opt_bridge | 0.65 V |
| power_flip_nw | 2324 nW |
| power_bridge_nw | 372.0 nW |
| timing_loss_nw | 54.0 nW |

The sweep and the three flips took 36.6 s of CPU, with two vvp runs at a time.

The comparator fires about 9 degrees after the source's zero crossing in the model. Conduction goes on after the crossing, since the diode's current falls only as fast as Cp discharges through Rp and the reversing source, and the low terminal reaches the threshold about 1.1 ms later. On the extracted core at tt the whole circuit fires 0.07 ms after the crossing, so the estimated diode law is softer than the real one. The extraction's fit over 20 nA to 2 uA should close this.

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

In `signoff sim signoff/cessa.toml logic --out build/logic_sim` at commit 8de801e, 173 of 246 cases pass and the reset test finds no unknown output. All nine calibration cases and all nine every-crossing cases pass. The failures are all restart and recovery cases.

| Failing case | Points failing |
|---|---|
| Restart, capacitors empty | 59 of 108: every phase at vrect 5 V with 22 and 30 Hz and at 3.3 V with 30 Hz, 10 of 12 at 5 V and 15 Hz, 4 and 5 of 12 at 3.3 V with 15 and 22 Hz, 4 of 12 at 2 V and 30 Hz |
| Restart, capacitors charged | 7 of 108: release at a zero crossing (0 degrees at 5 V with every frequency and at 2 and 3.3 V with 30 Hz, 180 degrees at 3.3 and 5 V with 22 Hz) |
| Unarmed half cycle | 1 of 3: 15 Hz |
| Wrong polarity | 6 of 9: every frequency at 5 V, 22 and 30 Hz at 3.3 V, 30 Hz at 2 V |

In every failing case the controller fires restart flips at its fixed interval (4 to 27 of them) and never arms. A reset released at a zero crossing leaves that crossing to the controller while it calibrates. The restarts that follow fall at arbitrary points of the source cycle, and at vrect 5 V and 22 Hz with 0 degrees five of them took cf1 from 3.66 to 1.73 V (a copy of the bench that printed the capacitors at each flip). With empty flip capacitors the restarts do not build up the harvester's swing far enough to reach vrect. The bench took 274 s of CPU (user and system), with two vvp runs at a time.
