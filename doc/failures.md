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
- **A bottom-plate switch held on from time zero (ff_hot, vrect 2 V, extracted core).** With both rails up, the boost loop of a bottom-plate switch has a second operating point while `off` is asserted: the gate near 0.6 V, q low and mtg on, so the switch conducts and mbs ties its terminal to bb, which mbl holds at ground. ngspice's initial operating point found it for switch 1bn, the low terminal stayed within 0.1 V of ground, and the logic armed late or not at all. The current it carried also held the time step near 2 us while the rectifier conducted (480 points a millisecond against 143). The power-up bench, which ramps vdd with vhv up, leaves every gate below 25 mV at vrect 2 and 5 V, so the whole-circuit runs now start with the six gates at 0 V. With that start the point flips at 0.710 (`signoff sim signoff/cessa.toml harvest --corner ff_hot --at vrect=2.0`, extracted core). The cell now has a gate pull-down from vdd alone, so the decks no longer preset the gates (next entry).
- **The off state held only from vhv.** With vdd up and vhv at 0 V, the boost loop had a second stable state with the switch on (g at 1.11 V at ss_cold to 1.58 V at ff_hot on the extracted core), which a gate lifted past about 0.8 V falls into, and a vdd ramp with vhv low lifted the gates by 0.20 to 0.22 V. With `off` asserted and both rails up, a sweep of the cell alone found no second state (about 20 uA of pull-down at every gate voltage), so the whole-circuit operating point of the entry above came from the solver's path to it, which was not traced. A starved recharge device barely cut the loop at ff_hot and added 14 mV on mnk's oxide, so it was dropped. mhp and mhn now invert on into h, and mvd under the cascode mvc (gate on vdd) sinks about 40 uA against the loop's 12 uA at ff, 70 C. boost_off_op reads at most 15 uV and boost_off_power at most 0.061 V (`signoff sim signoff/cessa.toml boost_off_op` and `boost_off_power` at d100b4f, extracted core).
- **Level-shifter capacitors left out of the cell (5.64 V on the extracted core).** The capacitors of the entry above never reached `cells/ls_driver.spice` or the drawn driver. `signoff sim signoff/cessa.toml harvest --corner tt --at vrect=5.0` on the extracted core at commit 761674a put 5.637 V on the latch PMOS xpb and the first off-stage PMOS xp1f of a top-plate driver, whose gates sit on na. A scratch deck of the extracted driver alone, fed through an inverter and a transmission gate like the phase generator's mux, showed na at -0.64 V at tt and at ff_hot. When the input falls, na is left floating low while nb falls through the latch PMOS that is still on and over the drawn na-nb wire (2.8 fF), and the input edge couples through the pull-down's overlap. With 20 ns input edges the dip was only 0.11 V. Both capacitors are now in the cell and drawn above the driver's channel. In the same deck the dip is 0.20 to 0.24 V over the corners, and the same harvest run at commit 7f98177 put its worst figure, 5.561 V, on a top-plate switch.
- **Top plate above vrect in the c phases (5.56 V on a top-plate switch at vrect 5 V).** With the driver fixed, the harvest run at tt found 5.561 V across the top-plate switch of capacitor 2 to vn at the start of c2, and 5.54 V across the rectifier's native diode xdn at the end of c3. The rectifier's PMOS holds the high terminal at vrect through most of a flip, and two effects lift nodes above it. The harvester and flip capacitors float with only a few picofarads to ground, so the gate charge of a switch edge moved the whole group by about 0.5 V, and a turn-off drove vn to 5.54 V. In a c phase the flip capacitor also discharges into the held terminal, so its top plate rises above vrect by the drop across its top switch, whose gate is at 0 V. At 100 um that switch took about 40% of the loop's 1.35 V. In scratch copies of the harvest deck cut after the first flip (tt, extracted core), 10 pF from each terminal to vss gave 5.528 V, top switches about 1.4 times wider gave 5.592 V (their larger edges kicked vn to 5.59 V), 30 pF gave 5.568 V, and 10 pF with the wider switches 5.425 V. The rectifier now has 11 pF from each terminal to vss and the top-plate switches are 150 um, drawn as 15 fingers. `signoff sim signoff/cessa.toml harvest --at vrect=5.0` at commit 426eb04 gave 5.409 V at tt, 5.350 V at ss_cold and 5.441 V at ff_hot (extracted core), with the flipping coefficient unchanged at 0.710 to 0.712 and no missed crossing.
- **Flip-capacitor plates above vhv (pin_range, 0.50 V at tt, vrect 3.3 V).** The new pin row found top plates up to 0.50 V above vhv (tt, 3.3 V) and 0.46 V (tt, 5 V), where the top switch's drain-well junction starts to conduct. Three causes were found in scratch copies of the harvest deck (tt, commit 64e1e59, figures from the harvest bench's pin measure). At the end of a d phase the top switch's fast turn-off put its channel charge onto the now floating capacitor and lifted both plates by 0.34 V, its top plate sitting at vhv. Weakening the driver's off pull-up to 1/0.5 um left 0.50 V, and to 0.42/2 um cut the lift to 0.10 V and the row's figure at 3.3 V to 0.343 V, with the floating plates still rising about 0.1 V with each step of the other terminal through the off switches. At 5 V that driver still gave 0.46 V. At the start of a c phase the bottom plate, more than a volt from its terminal, closed a few nanoseconds ahead of the top plate and lifted it 0.39 V above vhv before its switch conducted. Then, with both closed, the top plate sits above the held terminal by the drop across its switch. 10 pF from each plate to vss (0.27 V on the plates) drove the low terminal to -0.42 V at d1 instead, and was dropped. Top switches of 300 um alone gave 0.44 V, the bottom plate closing behind the top plate in c phases alone 0.47 V, and the two together 0.29 V on the plates. The design now has all three: the slow off pull-up, the c-phase order in the phase generator and 300 um top-plate switches, drawn as 30 fingers.

## Layout

- **Off-state leakage three to five times higher on the extracted switch network.** In the switch_ron bench at tt the worst leakage rose from 25, 40 and 311 pA on the schematic to 128, 211 and 1070 pA on the extracted view (vrect 2, 3.3 and 5 V), while the on-resistance moved by at most 10%. The wiring is not the cause. The wide switches are drawn as fingers of 10 um, and the kit's model bin for a 10 um 5 V device leaks more per micron than the bin of the whole width: at tt with 5 V across them, ten 10 um PMOS fingers leak 144 pA against 48 pA for one 100 um device, and six 10 um NMOS fingers 102 pA against 64 pA. No row bounds the leakage, so the fingers stay; the extracted netlist is the one that the benches simulate.
- **Driver energy nearly doubled on the extracted views.** In the driver_edge bench at tt the energy per cycle rose from 2.77 pJ (schematic without wire estimates) to 5.70 pJ with the first driver layout, which stood all NMOS in one group and all PMOS in another, so the latch nets na and nb ran the length of the 122 um row with 30 fF each. Each stage's NMOS now stands beside its PMOS, which cut na and nb to 14 and 18 fF and the energy to 5.01 pJ. Swapping one view at a time puts about 1.4 pJ of the remaining rise in the driver's wiring and 0.8 pJ in the switch network's.

## Comparator and trim

- **Model bins.** A 1.8 V PMOS with L = 40 um has no model in the kit, whose bins stop at 20 um. Longer devices are series stacks of 20 um instances.
- **DAC unit drift.** With a reference at half the unit's length the unit current moved 20% over the corners (LSB 1.45 to 2.57 mV). The reference is now built from copies of the unit, and the LSB stays within 1.60 to 2.01 mV.
- **cmp chatter.** On a slow falling ramp at ss_cold the output stages kicked ntrim back by about 6 mV as they switched. An 8 fF capacitor from cmp to ntrim gives positive feedback only while cmp moves.
- **A fixed centring current is trimmed out.** A half-LSB current that is always on moves every code's trip by the same amount, so the search simply ends one code away and the residual stays 0 to 1 LSB above zero. The centring unit is switched on by cal going low, after the search.
- **Operating threshold following izcd.** In 20 samples at ss_cold the trimmed operating threshold moved with izcd, whose mismatch spread was 13 to 16% (sigma) with 1 um wide bias devices. The bias devices are 4 um wide now (see the phase generator below).
- **1.8 V gates past their rating in conduction (2.08 V at ff_hot).** While the rectifier conducts, the watched terminal sits near -0.3 V and the input device pulls ntrim to -0.13 V at ff, 70 C, so the trim DAC's clear-bit switches (gate at vdd, drain on ntrim), its fixed copy and the first PMOS of the output stage saw up to 2.08 V. The DAC's switches now sit at the units' sources, where no switch gate faces the output, and the output stage's first PMOS is a 5 V device. The zcd_trip bench is unchanged (LSB 1.93 mV, range 74.7 mV at ff_hot, schematic).
- **Trim-bit inverters kicked past the rails.** With the DAC fixed, the whole-circuit run at tt and vrect 3.3 V still put 2.02 V on the DAC's switch gates: a trim bit from the logic arrives through a kit buffer with a sub-nanosecond edge, far faster than the minimum inverters that drive tn, and their gate-drain overlap kicked tn 0.22 V past the rails. The comparator's sel inverter did the same (1.96 V). A 35 fF MIM capacitor on each tn and on seln holds the kick to a few tens of millivolts, and the same run then read 1.945 V at vrect 5 V (scratch copy, tt, commit 8ce3988 cells).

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
- **Late detector node kicked above vdd.** When go falls the ramp is reset to vdd and rises through the detectors' gate overlap before they conduct, with their loads already off, which kicked xl to 0.20 V above vdd at tt and 0.23 V at ff_hot (2.18 V) in the phase_timing deck. Reset pull-downs on xe and xl, gated by gob, removed the kick but pulled the nodes down so fast that the inverters behind them dipped to -0.30 V at tt (attempt 1). With weak pull-downs (l = 4 um) kicks and dips stayed within 0.07 and 0.10 V, but the enable e1bp then pulsed to 1.08 V during a 1 us vdd ramp (attempt 2). The fix is a slow ramp reset (0.42/8 um), during which the detectors' own subthreshold current bleeds the kick: xl reaches 1.88 V at tt and 2.04 V at ff_hot, with no dip and no pulse at power-up, and every phase_timing row holds (`signoff sim signoff/cessa.toml phase_timing --corner tt,ss_cold,ff_hot` at 64e1e59, schematic).

## Logic

- **Reset never seen in d_cosim.** With `rst_n` low from time zero, Icarus saw no falling edge and the asynchronous reset never acted, so the state machine left reset in an unknown state. Every bench holds `rst_n` low across the first clock edges, so that the reset acts at a clock edge too.
- **Decode glitches on the logic's outputs.** `start`, `cal`, `ratio` and `cal_done` were decoded from the state register. On the kit-cell netlist a state change of three bits (ARMED to ABOVE) passed through other codes for a few hundred picoseconds, so `cal` closed the cal switch, `start` started a flip and the search clock gate opened; the power run then made seven flips and recalibrated. These outputs now come straight from flip-flops (`calibrated` and `firing`).
- **Gated clock domains racing the state register.** The search, flip and event registers ran on latch-based gated clocks, and their inputs came from the state register on the free clock. On transistors the gated edge came a latch and a gate later than the free one, so those registers caught the new state instead of the old one: the kit-cell netlist calibrated but never fired. Every register now runs on the one clock with enables, so all 38 flip-flops are clocked after calibration. Gating comes back once the logic's flow builds a clock tree and repairs hold.
- **sel changing with start.** sel was decoded from the state, and on a restart that slipped the polarity it changed on the same clock edge where start rose, so the phase generator's decode saw the new selection just as d1 began. On the kit-cell netlist a restart from the probe could also glitch it, since the state, `held_sel` and the timer change on that edge. The logic bench's check that sel settles a cycle before start found the slip. sel is now a flip-flop that takes the decode's next value, and a slipping restart turns the selection over one cycle before it fires.
- **A short conduction window taken as the period.** A conduction window of 2 ms right after a flip was measured as the half period, and the restart timer then fired every 2 ms. The period is now only taken from an interval longer than half the default one.
- **Restart flips draining the flip capacitors.** In the logic bench around the real-number model (doc/model.md, `signoff sim signoff/cessa.toml logic` at 8de801e), a reset released at a zero crossing leaves that crossing to the controller while it calibrates. The restart flips that follow come at a fixed interval and at arbitrary points of the source cycle, so each takes charge from the flip capacitors (cf1 from 3.66 to 1.73 V over five restarts at vrect 5 V and 22 Hz), and conduction does not return within three periods. With empty flip capacitors the restarts do not build up the harvester's swing to vrect within ten periods at 5 V, nor at 3.3 V and 30 Hz, and after a wrong polarity at 5 V they do not find conduction again. In all 73 of 246 cases fail. This is the first of three recorded attempts at the restart, and the transistors agree: `make restart` with this logic (commit 9d0ab9c, extracted core, tt, vrect 3.3 V, reset released 30 degrees after an unflipped crossing) fired five restarts 24.2 ms apart, the first from 0.84 to -2.04 V, took cf1 from 2.45 to 1.00 V and gave no armed flip within three periods (27.4 CPU-minutes).
- **Restart schedule, as proposed (attempt 2).** Restarts 17/16, 7/4 and 3/2 half periods apart, then every 17/16, each of the opposite selection, with the probe reading both terminals after each. A behavioural sweep in Python over one polarity had it recovering at 2 and 3.3 V with charged capacitors. The review found that it held for one polarity only, that `sel` could change on the edge that raised `start` at the 3H/2 restart, that the half period wrapped at 15 Hz, and that a restart could beat a conduction that had just begun (doc/design_review.rst, S1 to S7). Around the model, before those fixes, 60 of 246 cases failed.
- **Restart schedule with the review's fixes (attempt 3).** The probe hands `sel` back a cycle before a restart, the half period is kept in pairs of cycles and only from a measurement above 5/8 of the present one (a disturbed flip had set a 16 ms period at 15 Hz and the restarts never caught up), and the restart waits while the probe reads low. The probe's 32-cycle wait applies after a restart flip only, since after calibration it would hold off arming by 1 ms, past the end of the conduction window that the power run flips first. Around the model with its parameters extracted at tt, 60 of 246 cases fail (73 with the logic before the change): at 22 Hz one charged restart (5 V, released at a crossing), 14 empty ones (every phase at 5 V, two at 3.3 V) and one recovery (a wrong polarity at 5 V), and 44 cases at 15 and 30 Hz, where the schedule still counts the 22 Hz half period. Blind flips cannot do better by much: each one that misses the source phase by more than about 60 degrees spends capacitor charge, and a harvester swinging 1.5 V never reaches a 5.3 V conduction level by pumping at an unknown phase before the capacitors charge. On transistors (`make restart`, doc/restart.md) the change recovers from the reset that the logic before it did not, with its first armed flip 1.92 periods after release, and from one unarmed half cycle at 5 V in 0.49 periods. The rows stay open until the logic can see the source phase while nothing conducts (a slope detector or a level referred to vrect).
- **Flow floorplan too small for the restart logic.** The restart schedule took the logic from 330 to 518 cells in the stock flow, and at global placement the 70 by 70 um core stood at 100.3% utilisation (GPL-0301), so the flow bench failed in the clean-clone `.ci/run` of a8981c8. The core is now 100 by 100 um, at 50% (`make flow` at ee768c9, doc/flow.md).

## Whole-circuit runs

- **Kit-cell logic miscounting.** In the power run with the logic as kit cells the search ended at about cycle 32 under the clocked runs' charge tolerance of 0.1 pC, and had not ended by 2 ms under ngspice's default of 10 fC: the timer skipped and lost counts. With the bench's 20 ns clock edge the clock root switched inside a step of a few nanoseconds, so a flip-flop could take its data after that data had changed. Edges of 0.2 ns alone did not cure it. Their two breakpoints lay closer than ngspice's minimum breakpoint spacing (5e-5 of the longest step, 1 ns here), and where one was dropped a single step of 0.87 us crossed the whole edge. The power run then drove the clock with 0.1 ns edges and set `minbreak=1e-12`, and at 0.1 pC the search ended at cycle 53, but only by chance, since the pulse source still lost rising edges (see "Pulse clock losing edges" below). A run at 1 fC (`chgtol=1e-15`) had used more than 10 CPU minutes for the first 2 ms when it was stopped.
- **Setup cost of the kit-cell netlist.** ngspice spends about 300 s of CPU expanding the kit-cell netlist before the first step, since each kit transistor is a subcircuit holding every bin of its model, and the run holds 2.9 GB. Two such runs were killed for memory while other runs filled the machine. The power bench then made one run and no preset run (the replay below cuts the models instead).
- **Trapezoidal ringing on floating nodes.** With the trapezoidal rule and long steps, the floating nodes of the bootstrapped switches rang to 10 to 20 V in whole-circuit runs, which the gate-oxide measure reported. The whole-circuit runs use Gear integration, which gave the same flipping coefficient to 1e-5.
- **Preset run too late at vrect 5 V.** Starting the preset run at 150 degrees, conduction at ff_hot and 5 V ended (Rp takes the source current about 8 degrees before it reverses) before the logic had finished its search, so the first zero crossing went unflipped. Later starts at 135 and then 120 degrees, tried to shorten the runs, left too little source current when the logic was ready to arm, and on the extracted core at ff_hot with vrect 2 V the low terminal never reached the operating threshold (it got to -151 mV), so nothing armed. Both runs went back to 100 degrees, and that point still armed late. The cause was a bottom-plate switch held half on from time zero (see the switch network above); with it fixed the runs start at 120 degrees.
- **Preset extrapolated capacitor by capacitor.** The first preset search took each capacitor's own ratio of successive steps. The capacitors are coupled through the harvester (the lossless map's modes relax by 0.88, 0.67 and 0.53 a flip), so capacitor 2's step grew from one flip to the next and its extrapolated preset came out at 1.27 V against about 1.63 V. The search now fits the fixed point of all three together, with the lossless flip's own map, and the two steps of the first run agree within 1 mV.

- **CPU time of a whole-circuit run.** The plan's estimate of under 6 core-minutes for a whole-circuit run does not hold. Every edge of the 32.768 kHz clock costs about 35 time points, because ngspice cuts its step at the edge and grows it back by doubling, and each time point evaluates all of the circuit's devices. A first cut took about 49 s of CPU for each millisecond simulated (about 80 minutes for a harvest run). A charge tolerance of 0.1 pC (`chgtol=1e-13`), KLU and device bypass brought this to about 27 s a millisecond. Later the clock's kit buffer left the d_cosim view (it drove only the input bridge), which cut the harvest run at tt by about a quarter, and the run was cut to two zero crossings from reset.
- **CPU time of a harvest point, again.** With two zero crossings in the measured run a harvest point (preset run and measured run) took 9.4 to 13.1 core-minutes. The measured run now covers one zero crossing, of the other polarity from the preset run's, and the preset run's flip counts towards the missed flips, so both halves of the switch network still flip from reset at every point. The steady-state gate scales the drift of one flip to five by the slowest mode, as before. Starting at 120 degrees and a longest step of 12 us cut the time points by 18% but hardly the CPU time: `rusage` on the preset run at tt and 3.3 V (commit 69bda04, extracted core) gave 47 s for subcircuit expansion and parsing (every kit transistor carries its own copy of about 50 model bins), 37 s for the 6.9 ms before the flip and about 100 s for the flip itself, whose fourteen switching events take 150 to 220 steps each. A point took 7.0 to 7.4 core-minutes run alone (`signoff sim`, commit 69bda04), and 7.0 to 8.0 core-minutes in the clean-clone `.ci/run` of 92dd050 with eight runs beside it, against the plan's 6.
- **A bottom-plate switch left half on in c1.** In three of nine harvest runs on the merged circuit one flip stopped short in c1: the bottom-plate switch of capacitor 1 conducted at about 16 kOhm instead of a few hundred ohms, and the capacitors drifted 4 to 10% from their preset. The same deck passed with reltol 1e-4, with the default charge tolerance, or when it merely stopped 1.5 ms earlier, so it was the solver and not the switch. Under the 0.1 pC charge tolerance the level shifters' and boost loops' few femtofarads had no error control, and a latch could be resolved wrongly in one long step. The whole-circuit runs now keep the default tolerance, at about a third more CPU time.
- **Nondeterministic whole-circuit runs.** Before every deck set `num_threads=1`, the same deck gave different flips from run to run, since ngspice's model evaluation ran on several threads in a varying order.
- **Power run at the default charge tolerance.** To rule out the c1 hazard in the power run, it was run once with the default charge tolerance in place of 0.1 pC (clock edges of 0.1 ns, minbreak kept). The kit-cell logic then raised cal_done at cycle 83 instead of 53, which the bench caught, after about 20 CPU-minutes. The bench kept 0.1 pC until the two entries below found the causes.
- **No whole flip in the power run on the merged circuit.** On the extracted core with the reworked phase generator, the power run at 0.1 pC calibrated at cycle 53 and started a flip at 2.848 ms, and start fell 488 us later while done stayed at 0 V. With the phase generator's nodes saved, d1 to c2 ran in turn for 65 to 67 us each, and c1 began at 3.277 ms. At 3.2770 ms, 1.6 us after a rising clock edge and with no edge in between, the kit-cell done synchroniser (`done_sync_0`) went from 0 to 1.8 V in one step of 0.1 us while its input `done_l` sat at 0 V. The logic took that as done, so start fell at 3.3364 ms, 59 us into c1, and stage 7's ramp (down to 0.45 V) never reached its taps. The phase generator and its done path were right; the flip-flop was mis-solved under 0.1 pC, as the analog latches had been. The power run now keeps the default charge tolerance.
- **Pulse clock losing edges.** The miscount at the default charge tolerance came from the clock, not from the tolerance. In a deck of the pulse source and an RC alone, under the power run's options, ngspice 45 stepped over 6 of 138 rising edges of 0.1 ns in 4.2 ms, each in one step of about 370 ns, and 7 to 9 with edges of 0.2, 0.5 and 2 ns (none with 1 ns), while every falling edge kept its breakpoints. The breakpoint lost is the one at the start of a period. The 0.1 pC run above had stepped over 8 of 112 rising edges too (steps up to 0.81 us) and reached cycle 53 only by chance. The kit-cell logic alone at the default tolerance with the pulse clock calibrated at cycle 67, and with device bypass off it had not calibrated by 1.8 ms, its timer held between 4 and 7 for twelve edges. A PWL source with a corner at each end of every edge kept all edges in the same RC deck, so the power run now drives the clock that way.
- **Power run at the default tolerance with the PWL clock.** The kit-cell logic calibrated at cycle 53, the zero crossing got one complete flip (3.433 V to -2.708 V) and the power row read 196.3 nW at tt, in 18.3 CPU minutes against the bench's budget of 20. As a cross-check the same sequence was split in two runs at the same tolerances, the whole circuit with the logic in d_cosim and then the kit-cell logic alone, fed the first run's comparator output and done. The logic alone calibrated at cycle 53 as well, and the two gave 196.27 nW (22.4 nW of it the logic's) in 14.1 CPU minutes. The bench kept the single run, which needed no replay, until the row was read over a whole period (next entries).
- **Bottom-plate switch missed in a flip from a preset.** The model bench's flip on transistors (bias, phase generator, extracted drivers and switch network, rectifier, no logic) first ran with a longest step of 4 us and read 0.570 at tt and vrect 3.3 V. In c1 the bottom-plate switch of capacitor 1 never closed: its enable rose inside one accepted step of 0.3 us, in which mnk and mpq settled with q and bb both at 1.8 V, so the boost capacitor was emptied and g stayed at 0 V. Without the logic's clock nothing else in that run kept the step short. At 0.5 us tt read 0.713 at all three vrect, but at ss_cold and vrect 2 V the bottom-plate switches of all three c phases stayed open and the flip read 0.270. The same deck read 0.273 with chgtol=1e-15 and 0.676 without device bypass, and 0.7146 both with a longest step of 0.2 us and with trtol=1 at 0.5 us. The bench now runs at 0.2 us (94 s of CPU for that flip, against 45 s at 0.5 us) with the whole-circuit options unchanged, and prints any plate that has not reached its terminal by the end of its phase.
- **Flip preset with the flip capacitors' plates in the wrong place.** With each top plate preset at vrect and the bottom plate below it, the flip at tt and vrect 2 V read 0.696, and capacitor 3 ended at 0.581 V against its preset of 0.507 V, while 3.3 V and 5 V read 0.713 and 0.712. Between flips each bottom plate follows the low terminal, as the phase generator's lag cell says. With the bottom plates preset at the low terminal the flip at 2 V reads 0.713. What carried the charge was not traced.
- **Model read a PMOS switch at the wrong end.** The model bench at ss_cold read the model's flip at vrect 2 V as -0.22 against 0.7127 on transistors (`signoff sim signoff/cessa.toml model --corner ss_cold,ff_hot` at 42f3549). The model took each switch's resistance at the terminal it meets, and after the short both terminals sit near the middle of the swing, where a top-plate or short PMOS reads megohms. A PMOS switch conducts by its higher end and an NMOS by its lower, and the model now reads them there; flip_error at ss_cold is 0.0007.
- **Restart runs classified wrongly.** The first `make restart` runs counted every flip as a restart, armed ones too, since the bench took a flip as armed only if the low terminal had risen back through -0.1 V before it, and the logic fires as the terminal passes the comparator's threshold near -0.14 V. A flip now counts as armed if the rectifier conducted within 3 ms before it, and the saved waveforms were read again (doc/restart.md).
- **A switch without current read as open.** A switch that carried no current in the model bench's staircase entered the model as 1 GOhm without a message. Only the top-plate and short switches at the two lowest steps may read that ceiling now, and any other such reading stops the extraction.
- **Bridge PMOS taken at the corner's vrect.** The rectifier PMOS was read once at the corner's vrect (1.62 kOhm at tt) and reused near the bridge's optimum, where it reads 34 kOhm at 0.7 V (118 kOhm at ss_cold). It is now read at 20 levels from 0.1 to 6 V and taken at each run's own vrect. The bridge's optimum moved to 0.70 to 0.76 V and the harvest gain to 6.21, 6.52 and 5.48 at tt, ss_cold and ff_hot (`signoff sim signoff/cessa.toml model --corner tt,ss_cold,ff_hot` at 8946deb, extracted core).
- **Logic bench at tt only.** The logic bench read committed parameters extracted at tt, though the comparator's threshold and delay, the phase widths and the diode law all move with the corner (the comparator fires at -129.6 mV at ss_cold and -156.4 mV at ff_hot against -139.6 mV at tt). It now extracts them itself at each corner. The calibration, every-crossing and watchdog cases pass at all three, and ff_hot loses two more charged restarts at 5 V than tt.
- **1.8 V devices at ff_hot, where vdd is the rating itself.** With the comparator, the trim DAC and the phase generator mended, the 1.8 V devices stay within 1.943 V at tt and 1.738 V at ss_cold in every whole-circuit run, but at ff_hot vdd is 1.95 V, the limit itself, and 410 of the 507 gate-to-terminal pairs go past it by the few tens of millivolts to 0.14 V that a CMOS node overshoots a rail at a fast edge, the kit buffers' own nodes included. The worst, 2.09 V, is between the logic's sel line and the comparator's switch-gate node gn (`signoff sim signoff/cessa.toml harvest --corner tt,ss_cold,ff_hot` at 0ff8aff and the clean-clone `.ci/run` of 5ce1750, extracted core). Three recorded attempts (the DAC's switches moved to the units' sources with a 5 V output PMOS, the slow ramp reset in the phase generator, and capacitors on the inverters behind the logic's trim bits and sel) met the row at tt and ss_cold. At ff_hot it stays open, since a limit equal to the supply leaves no room for any overshoot.
- **Power as idle windows and one flip.** The power figure was idle power from two windows (207.4 nW and 172.7 nW, 17% apart) plus twice one flip's energy, not the mean over a source period. A whole period on kit cells does not fit the budget: a kit-cell clock cycle costs 2.8 to 3 s of CPU (about 69 time points of 4.6 Newton iterations over 3778 transistors, half of them spent growing the step back after each edge), and the 1556 cycles up to the end of a period would take about 75 CPU-minutes. Trapezoidal integration (64 s for 20 cycles against 66 s) and bypass off (91 s) did not help. The bench now runs the analog blocks with the RTL in d_cosim over one whole period at steady state, then replays the kit-cell logic on that run's comparator output and done, holding everything up to the period's start, every input change in it and each flip until the logic can arm again, and charging the quiet cycles left out at a measured quiet cycle.
- **Replay inputs losing their edges.** The replay's PWL inputs kept a corner only where a recorded input had moved 50 mV since the last kept one, so a step after a still stretch became a ramp from that corner. done rose over 0.62 ms instead of 75 ns, and the kit-cell logic took it eight cycles into the first flip and ended the flip there. The replay's edge match against the RTL caught it. The sample before each kept corner is now kept as well.
- **Replay ending short of its last cut.** wrdata writes time to 11 digits, so the record ended just before the last kept span's end and that span's energy could not be read. The replay now runs 2 us past its last cut, while the clock is low.
- **Setup cost of the kit-cell netlist, cut.** The replay includes a copy of the header's `models_fet.spice` cut to the bins that the placed kit cells' sizes fall in, written into its run folder. A 20-cycle run gave the same waveform to the last printed digit, with 6.6 s of setup and 280 MB against 335 s and 3.3 GB, and 59 s of transient against 91 s. The power bench reads 200.63 nW at tt in 13.5 core-minutes (`signoff sim signoff/cessa.toml power --corner tt` at f38e84e, extracted core).
- **Logic's share of the power below its own leakage.** The replay gave the kit-cell logic 25.2 nW of the 200.6 nW at tt (clean-clone run of 5ce1750), and the earlier split cross-check 22.4 nW (bb90423). The synthesised netlist alone on its own rail at tt, 1.8 V, 25 C, with its outputs on kit buffers, draws 39.3 nW with the clock held low after reset and 78.3 nW clocked through the wait before the search (39.3 and 111.4 nW with the kit cells as extracted layouts). Those netlist figures come from a run outside this tree's benches and were not repeated here. The bench printed its figure with nothing to compare it against. Cause not traced; the candidates are the transistor models cut to the placed cells' bins, the energy summed over sparse time points at a 20 us maximum step, and the charge given to the cycles left out. The logic's share, the total, the idle power and the energy a flip are withdrawn from the README and the datasheet; the analog 167.4 nW from vdd and 8.1 nW from vhv stand. Analog blocks near those figures and a logic near 80 nW would still meet the 400 nW row.
