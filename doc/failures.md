# Design failures

Each entry is a failure met while designing, with its cause and the fix. The figures are from the schematic, in the block's own bench (switch_ron, driver_edge, zcd_trip, phase_timing) or in whole-circuit harvest and power runs, as each entry says.

## Switch network and drivers

- **False static current in the driver.** The driver seemed to draw 10 to 30 nA on vhv for tens of microseconds after each edge, though the operating point showed picoamps. It was ringing of ngspice's trapezoidal integration on the latch nodes, so the driver and switch benches use Gear integration.
- **Bottom switch never turned on.** An NMOS gated by `on` lifted the boost capacitor's bottom plate onto the source before the gate rose. The recharge PMOS then dumped the boost capacitor into vdd and the pass device stayed off, so capacitor 3's bottom switches read 3.5 MOhm at ss_cold. That device was removed.
- **5.52 V on the kick device at turn-on (ff_hot, vrect 5 V).** The floating bottom plate dipped a diode drop below ground while the boost capacitor charged the gate. A small MIM capacitor from the bottom plate to vss holds it up.
- **5.9 to 6.4 V at turn-off.** With that capacitor at 1 pF the top plate stayed high while the gate was pulled to 0 V. It was cut to 0.3 pF, the bottom-plate pull-down was made stronger and the gate pull-down slower, so the top plate leads the gate down.
- **Slow power-up bench.** A 1 ms ramp took 331 CPU-seconds because a 20 ns print step capped the time step. The step now follows the ramp length.
- **Low terminal below ground at d1 (5.64 V on a top-plate switch at vrect 5 V).** Between flips the off bottom-plate NMOS switches leak while their terminal sits a diode drop below ground (about 3 nA at Vgs = 0.24 V), and a flip capacitor's common mode has only its plates' few picofarads to ground, so within a millisecond every bottom plate follows the low terminal and each top plate sits 1.4 V below the high terminal. The top plate closed a few nanoseconds before the bottom plate, so d1 lifted the plate's offset onto the floating harvester and pulled the low terminal to -0.62 V. The bottom plate of a d phase now closes first (the phase generator starts the top plate's enable 0.05 to 1.6 us later), so the plate that moves is the one already at its terminal.
- **Gate resistance on the top-plate switches.** A 190 kOhm poly resistor in each top-plate gate delayed the top plate by only a few nanoseconds at ff (5.63 V), and with 0.8 pF added the c phases closed bottom plate first too, which lifted the top plates to 5.8 V, a forward-biased drain-well junction. The order is needed in the d phases only, so it moved into the phase generator's decode.
- **Level-shifter nodes kicked below ground.** An input edge couples through the 4 um pull-down's gate overlap into na or nb, which dipped to -0.6 V at ff with 0.3 ns edges and put 5.56 V across the latch's gates at vrect 5 V. A 35 fF MIM capacitor on each node holds the dip near 0.2 V.

## Layout

- **Off-state leakage three to five times higher on the extracted switch network.** In the switch_ron bench at tt the worst leakage rose from 25, 40 and 311 pA on the schematic to 128, 211 and 1070 pA on the extracted view (vrect 2, 3.3 and 5 V), while the on-resistance moved by at most 10%. The wiring is not the cause. The wide switches are drawn as fingers of 10 um, and the kit's model bin for a 10 um 5 V device leaks more per micron than the bin of the whole width: at tt with 5 V across them, ten 10 um PMOS fingers leak 144 pA against 48 pA for one 100 um device, and six 10 um NMOS fingers 102 pA against 64 pA. No row bounds the leakage, so the fingers stay; the extracted netlist is the one that the benches simulate.
- **Driver energy nearly doubled on the extracted views.** In the driver_edge bench at tt the energy per cycle rose from 2.77 pJ (schematic without wire estimates) to 5.70 pJ with the first driver layout, which stood all NMOS in one group and all PMOS in another, so the latch nets na and nb ran the length of the 122 um row with 30 fF each. Each stage's NMOS now stands beside its PMOS, which cut na and nb to 14 and 18 fF and the energy to 5.01 pJ. Swapping one view at a time puts about 1.4 pJ of the remaining rise in the driver's wiring and 0.8 pJ in the switch network's.

## Comparator and trim

- **Model bins.** A 1.8 V PMOS with L = 40 um has no model in the kit, whose bins stop at 20 um. Longer devices are series stacks of 20 um instances.
- **DAC unit drift.** With a reference at half the unit's length the unit current moved 20% over the corners (LSB 1.45 to 2.57 mV). The reference is now built from copies of the unit, and the LSB stays within 1.60 to 2.01 mV.
- **cmp chatter.** On a slow falling ramp at ss_cold the output stages kicked ntrim back by about 6 mV as they switched. An 8 fF capacitor from cmp to ntrim gives positive feedback only while cmp moves.
- **A fixed centring current is trimmed out.** A half-LSB current that is always on moves every code's trip by the same amount, so the search simply ends one code away and the residual stays 0 to 1 LSB above zero. The centring unit is switched on by cal going low, after the search.
- **Operating threshold following izcd.** In 20 samples at ss_cold the trimmed operating threshold moved with izcd, whose mismatch spread was 13 to 16% (sigma) with 1 um wide bias devices. The bias devices are 4 um wide now (see the phase generator below).

## Phase generator

- **Detector with hysteresis.** A latch in the ramp detector is bistable over a band of ramp voltages, and at a 1 us step ngspice settled it in the wrong state, giving early, repeated and cascading phases. The detectors have no hysteresis now, and a 0.1 us run matched the 1 us run within 0.02 us on the phases.
- **Shared detector load.** A load switch placed at the detector node dumped the charge of an idle load onto that node and fired the next detector at once. The load is switched at its source instead.
- **Gap spread at the crossings.** The late detector was an lvt device whose threshold moves more over process and temperature than the early one's, to hold the gap against C/I at the locked corners. At the crossings, where the passives go the other way, that doubled the spread instead: 2.90 us at ss, 0 C, low R and C, and 9.90 us at ff, 70 C, 1.6 V, high R and C (phase_timing, schematic). Both detectors are now the same device, the late one six units against one, so the gap is a near-constant share of the phase.
- **Overlapping phases under mismatch.** Over 20 samples at ss_cold the shortest gap was -0.25 us, so two flip capacitors were connected at once, and the phases ran from 43 to 116 us. The causes were 1 um2 tails (stage against stage), 0.15 to 0.42 um2 detectors and loads (gap), and the spread of iphase itself, 16% sigma at ss_cold. Tails, detectors, loads and the phase generator's mirror were made larger, and so were the bias devices. The shortest gap over the same samples is now positive (see doc/mismatch.md).
- **Chain latched at power-up.** A dump of the fired ramp that was not gated by the stage's own input made a second latch, which held the chain at power-up. The dump is driven by the next stage's output and gated by the stage's input.
- **Stage 1 set by the idle time before a flip.** With a mirror of its own, the phase generator's pb and nb floated between flips, and stage 1's tail came up with them. After a long idle nb started from 0 V and took about 8 us to settle, which the 7% smaller capacitor of stage 1 made up for. The bench's second flip comes only 100 us after the first, when nb still sat at 0.29 V and then overshot, so its d1 was 9% short of the other phases (59.5 against 65.7 us at tt) and set the shortest phase at every corner. Over 20 samples the phase generator's own mirror added about 7.5% (sigma) to the 8% of iphase, and the phases within one sample spread by ±15% (`signoff sim signoff/cessa.toml phase_timing --corner tt,ss_cold,ff_hot` at commit 761674a, schematic). The tails and loads now hang on the bias core itself (last entry).
- **Larger mirror of its own, too slow to settle (attempt).** The bias devices were made 8 by 16 um, iphase four units (36 nA), the phase generator's mirror 16 um2 units, and pb and nb were pulled to the rails between flips so that every flip would start alike. pb then took 10 to 15 us to come down from vdd, and iphase overshot by 30% at the start of each flip and took about 150 us to settle, since the four output drains of the bias jump from 0 V to pb and the larger core recovers slowly. The first two phases came out 3% short to 9% long against the later ones (phase_timing deck at tt and ss_cold on these trial cells, schematic, not committed). Dropped.
- **Larger bias core under the tails, too slow to settle (attempt).** With the tails and loads on the bias core's gate lines and the core at 8 by 16 um, izcd was still 21 nA (against 18 nA) when the first flip started 200 us after the rail, and each flip's end, where every ramp is reset to vdd while its tail switch still conducts, kicked izcd from 18.4 to 27.6 nA, still 21.8 nA at the next flip 100 us later. d1 was 12 to 15% short of the later phases (70.2 against 82.4 us at tt, `signoff sim signoff/cessa.toml phase_timing --corner tt,ss_cold,ff_hot --samples 0` on the trial cells, schematic, not committed). With the core back at 4 by 8 um it recovers within microseconds and d1 is within 2.5% of the others.
- **Phase widths following the bias (fix).** Each tail is now a copy of the bias diode (4 by 8 um) on the bias core's nb, and each detector load a quarter of its PMOS on pb. Both lines are settled long before a flip, so the phase generator has no mirror of its own, nothing in it floats between flips, and stage 1 has the same capacitor as the others. The phases within one sample now agree to about 3%, and what is left follows izcd one for one (see doc/mismatch.md). The early detector has two units and the late one fourteen, which with 9.14 um of MIM sets the phase and the gap in the middle of their limits. With thirteen units and 9.5 um the shortest gap over the samples was 3.17 us. d1 runs about 3% short of the other phases. A 3% larger stage-1 capacitor brought it level in a nominal run, but it was not carried into the mismatch run, since the phase rows have about 18% to spare.

## Logic

- **Reset never seen in d_cosim.** With `rst_n` low from time zero, Icarus saw no falling edge and the asynchronous reset never acted, so the state machine left reset in an unknown state. Every bench holds `rst_n` low across the first clock edges, so that the reset acts at a clock edge too.
- **Decode glitches on the logic's outputs.** `start`, `cal`, `ratio` and `cal_done` were decoded from the state register. On the kit-cell netlist a state change of three bits (ARMED to ABOVE) passed through other codes for a few hundred picoseconds, so `cal` closed the cal switch, `start` started a flip and the search clock gate opened; the power run then made seven flips and recalibrated. These outputs now come straight from flip-flops (`calibrated` and `firing`).
- **Gated clock domains racing the state register.** The search, flip and event registers ran on latch-based gated clocks, and their inputs came from the state register on the free clock. On transistors the gated edge came a latch and a gate later than the free one, so those registers caught the new state instead of the old one: the kit-cell netlist calibrated but never fired. Every register now runs on the one clock with enables, so all 38 flip-flops are clocked after calibration. Gating comes back once the logic's flow builds a clock tree and repairs hold.
- **sel changing with start.** sel was decoded from the state, and on a restart that slipped the polarity it changed on the same clock edge where start rose, so the phase generator's decode saw the new selection just as d1 began. On the kit-cell netlist a restart from the probe could also glitch it, since the state, `held_sel` and the timer change on that edge. The logic bench's check that sel settles a cycle before start found the slip. sel is now a flip-flop that takes the decode's next value, and a slipping restart turns the selection over one cycle before it fires.
- **A short conduction window taken as the period.** A conduction window of 2 ms right after a flip was measured as the half period, and the restart timer then fired every 2 ms. The period is now only taken from an interval longer than half the default one.

## Whole-circuit runs

- **Kit-cell logic miscounting.** In the power run with the logic as kit cells the search ended at about cycle 32 under the clocked runs' charge tolerance of 0.1 pC, and had not ended by 2 ms under ngspice's default of 10 fC: the timer skipped and lost counts. With the bench's 20 ns clock edge the clock root switched inside a step of a few nanoseconds, so a flip-flop could take its data after that data had changed. Edges of 0.2 ns alone did not cure it. Their two breakpoints lay closer than ngspice's minimum breakpoint spacing (5e-5 of the longest step, 1 ns here), and where one was dropped a single step of 0.87 us crossed the whole edge. The power run now drives the clock with 0.1 ns edges and sets `minbreak=1e-12`, so every edge starts from a step of a few picoseconds, and at 0.1 pC the search ends at cycle 53. A run at 1 fC (`chgtol=1e-15`) had used more than 10 CPU minutes for the first 2 ms when it was stopped.
- **Setup cost of the kit-cell netlist.** ngspice spends about 300 s of CPU expanding the kit-cell netlist before the first step, since each kit transistor is a subcircuit holding every bin of its model, and the run holds 2.9 GB. Two such runs were killed for memory while other runs filled the machine. The power bench therefore makes one run and no preset run.
- **Trapezoidal ringing on floating nodes.** With the trapezoidal rule and long steps, the floating nodes of the bootstrapped switches rang to 10 to 20 V in whole-circuit runs, which the gate-oxide measure reported. The whole-circuit runs use Gear integration, which gave the same flipping coefficient to 1e-5.
- **Preset run too late at vrect 5 V.** Starting the preset run at 150 degrees, conduction at ff_hot and 5 V ended (Rp takes the source current about 8 degrees before it reverses) before the logic had finished its search, so the first zero crossing went unflipped. Later starts at 135 and then 120 degrees, tried to shorten the runs, left too little source current when the logic was ready to arm, and on the extracted core at ff_hot with vrect 2 V the low terminal never reached the operating threshold (it got to -151 mV), so nothing armed. Both runs now start at 100 degrees again. On the extracted core that point still arms late and misses its flips, for a reason not yet found, and it stands in `signoff/pending`.
- **Preset extrapolated capacitor by capacitor.** The first preset search took each capacitor's own ratio of successive steps. The capacitors are coupled through the harvester (the lossless map's modes relax by 0.88, 0.67 and 0.53 a flip), so capacitor 2's step grew from one flip to the next and its extrapolated preset came out at 1.27 V against about 1.63 V. The search now fits the fixed point of all three together, with the lossless flip's own map, and the two steps of the first run agree within 1 mV.

- **CPU time of a whole-circuit run.** The plan's estimate of under 6 core-minutes for a whole-circuit run does not hold. Every edge of the 32.768 kHz clock costs about 35 time points, because ngspice cuts its step at the edge and grows it back by doubling, and each time point evaluates all of the circuit's devices. A first cut took about 49 s of CPU for each millisecond simulated (about 80 minutes for a harvest run). A charge tolerance of 0.1 pC (`chgtol=1e-13`), KLU and device bypass brought this to about 27 s a millisecond. Later the clock's kit buffer left the d_cosim view (it drove only the input bridge), which cut the harvest run at tt by about a quarter, and the run was cut to two zero crossings from reset.
- **A bottom-plate switch left half on in c1.** In three of nine harvest runs on the merged circuit one flip stopped short in c1: the bottom-plate switch of capacitor 1 conducted at about 16 kOhm instead of a few hundred ohms, and the capacitors drifted 4 to 10% from their preset. The same deck passed with reltol 1e-4, with the default charge tolerance, or when it merely stopped 1.5 ms earlier, so it was the solver and not the switch. Under the 0.1 pC charge tolerance the level shifters' and boost loops' few femtofarads had no error control, and a latch could be resolved wrongly in one long step. The whole-circuit runs now keep the default tolerance, at about a third more CPU time.
- **Nondeterministic whole-circuit runs.** Before every deck set `num_threads=1`, the same deck gave different flips from run to run, since ngspice's model evaluation ran on several threads in a varying order.
- **Power run at the default charge tolerance.** To rule out the c1 hazard in the power run, it was run once with the default charge tolerance in place of 0.1 pC (clock edges of 0.1 ns, minbreak kept). The kit-cell logic then raised cal_done at cycle 83 instead of 53, which the bench caught, after about 20 CPU-minutes. The bench keeps 0.1 pC, and its missing flip on the merged circuit is still open.
