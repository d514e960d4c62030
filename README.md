# Cessa

Cessa is the piezoelectric harvesting front end of a leadless pacemaker's power chip, built on SKY130. It flips the harvester voltage at every zero crossing of the source current by stepping the harvester through three external 47 nF flip capacitors and a short (multilevel synchronized switch harvesting on capacitors, ML-SSHC), so no inductor is needed. The chip times every flip itself: a common-gate zero-crossing comparator watches the end of rectifier conduction, and the control logic trims that comparator with its own 5-bit successive-approximation search at power-up, before the first flip.

## Block diagram

```
            vp ─┬──────────────┬───────────────────────┬─────────────┐
 harvester      │  rectifier   │ vrect ─ Cstorage, load│  switch     │── cf1t cf1b
 Ip ‖ Cp ‖ Rp   │  (PMOS pair, │                       │  network    │── cf2t cf2b
            vn ─┴─ NMOS diodes)┴──┐                    │  (14 × 5 V) │── cf3t cf3b
                                  │                    └──────▲──────┘
                       ┌──────────▼─────────┐                 │ on, off
                       │ zcd: select, cal,  │◄── trim_dac     │
                       │ common-gate stage  │       ▲    14 × ls_driver (vdd → vhv)
                       └─────────┬──────────┘       │         ▲
                                 │ cmp              │ trim    │ 14 enables
   clk, rst_n ──► cessa_ctrl (RTL, kit buffers) ────┘         │
                  sel, cal, ratio, start ◄── done ── phase_gen┘
                                                       ▲
                     bias (beta multiplier) ───────────┴── izcd, idac, nb and pb
```

## Results

The switch network and its drivers are drawn, and every bench of `signoff/cessa.toml` simulates their extracted netlists (capacitance only) with the other blocks as schematics. The "now" column comes from `signoff run` on both configurations in the clean-clone `.ci/run` of commit 5ce1750, whose circuits, logic, model and benches are those of this revision. That run ended SIGNOFF PASS on `signoff/cessa_core.toml` and SIGNOFF OPEN on `signoff/cessa.toml`, every failing row on `signoff/pending`. The rows of the phase generator, the bias, the offset and the rectifier are on schematics there. The "schematic" column is the clean-clone `.ci/run` at commit 7b17697, before anything was drawn. The whole circuit runs with the logic's RTL in Icarus through d_cosim, and the power row adds the logic as its kit-cell netlist on transistors, replayed on the whole-circuit run's inputs.

| Row | Limit | Schematic, 7b17697 | Now, worst over the corners |
|---|---|---|---|
| Flipping coefficient, vrect 2, 3.3, 5 V | at least 0.60 | 0.710 to 0.714 | 0.7091 (extracted core, ff_hot, vrect 2 V); 0.7091 to 0.7151 at the nine points |
| Flipping coefficient at typical (stretch) | at least 0.65 | 0.713 | 0.712 (extracted core) |
| Zero crossings without a flip, from reset | 0 | 0 at all nine points | 0 at all nine points, one crossing of each polarity a point |
| Comparator offset after trim, 20 samples at 0 C and 70 C | within 3 mV | 2.81 mV (−1.28 to 3.58 mV before trim) | −1.28 to 1.95 mV (schematic; −2.26 to 2.51 mV before trim) |
| Calibration, cycles from reset | at most 64 | 53 | 53 |
| Mean power from vdd and vhv over a source period | at most 400 nW | not measured | 167.4 nW analog from vdd and 8.1 nW from vhv (extracted core). The logic's share from the kit-cell replay reads below the netlist's own leakage at tt, so it, the total, the idle power and the energy a flip are withdrawn |
| Bias settling after a 1 us and a 1 ms ramp | at most 200 us | 29.5 us | 92.9 us (schematic, ss_cold, 1 us ramp) |
| Harvest gain over a full bridge, model | at least 4 | not built | 5.48 (model, ff_hot); 6.21 at tt, 6.52 at ss_cold |
| Model against transistors, flipping coefficient | within 0.03 | not built | 0.0007 (ss_cold); 0.0003 at tt, 0.0002 at ff_hot |
| Logic bench, failures | 0 | not built | 61 of 255 cases at tt, every one a restart or recovery case (open, see below) |
| Logic reset test, unknown outputs | 0 | not built | 0 |
| Flow: violations, setup and hold slack at slow and fast, 5% derate | 0, at least 0 | not built | 0, 30503.7 ns, 0.159 ns (`doc/flow.md`) |

The project's own rows:

| Row | Limit | Schematic, 7b17697 | Now |
|---|---|---|---|
| Switch on-resistance over its swing, vrect 2, 3.3, 5 V | at most 600 Ohm | 314 Ohm | 309 Ohm (extracted, ss_cold, vrect 2 V) |
| Driver output edge | at most 1 us | | 0.21 us (extracted, ss_cold; the off output's slow pull-up) |
| Largest gate-oxide voltage, vrect 5 V | at most 5.5 V | 5.64 V (missed) | 5.493 V (extracted core, ff_hot); 5.454 V at tt, 5.422 V at ss_cold |
| Largest gate voltage of a 1.8 V device, every point | at most 1.95 V | | 2.091 V at ff_hot (open); 1.943 V at tt, 1.738 V at ss_cold |
| Pins beyond vss or vhv, every point | at most 0.35 V | | 0.398 V at ss_cold, vrect 5 V (open); 0.338 to 0.345 V at the other points |
| Switch drive while vdd ramps, vrect 2 and 5 V | at most 0.2 V | 4.2 uV | 19 mV (extracted, tt, 1 us ramp) |
| Bottom-plate gate from the half-on state | at most 0.1 V | | 13 uV (extracted, ff_hot, vrect 5 V) |
| Bottom-plate drive while vhv ramps after vdd | at most 0.2 V | | 66 mV (extracted, ss_cold, 1 us ramp) |
| Boosted drive kept through a 100 us phase, ff_hot | at least 0.9 | | 0.997 (extracted) |
| Restarts with the flip capacitors charged, reset at every 30 degrees, vrect 2, 3.3, 5 V, 22 Hz | armed flip within 3 periods | | 1 of 36 miss at tt and ss_cold, 3 at ff_hot (model; open) |
| The same with the flip capacitors empty | within 10 periods | | 14 of 36 miss at each corner (model; open) |
| One unarmed half cycle at 5 V, a wrong polarity at 2, 3.3, 5 V | within 3 periods | | 1 of 4 miss at each corner (model; open); on transistors at tt the reset case recovered in 1.92 periods and the unarmed half cycle in 0.49 (`doc/restart.md`, at ae60302, before the logic of cd60c5a) |
| Flip phases, and the gap between them | 40 to 100 us, 3 to 8 us | 50.2 to 80.3 us, 5.12 to 5.80 us | 54.4 to 72.4 us, 3.89 to 6.59 us (schematic); over 20 samples 49.1 to 85.2 us and 3.46 to 7.41 us (see doc/mismatch.md) |

![Harvester voltage over a harvest run and one flip close up](doc/flip.png)

The plot (`doc/flip.png`, written by `make harvest` through `cessa/plot_flip.py`) is the measured run of the harvest bench at tt with vrect 3.3 V, from `make harvest` on a fresh clone of commit 0d8e897, with the switch network and drivers extracted: one zero crossing from reset, and its flip with the three flip-capacitor voltages through its seven phases.

Each harvest point makes two runs from reset. The preset run takes the flip capacitors from the lossless preset through one zero crossing and fits their fixed point, and the measured run starts half a source period later from that fixed point, so its zero crossing has the other polarity. Both count towards the missed flips, and the measured run's flip gives the coefficient only if its capacitors stay within 0.5% of the preset, as five flips would show it. Every run starts with the bottom-plate switches off, as the power-up bench leaves them.

On the extracted core the comparator fires 0.16 ms after the source zero crossing at typical with vrect 3.3 V (0.41 ms after it at 2 V and 0.17 ms before it at 5 V), 0.83 to 1.39 ms after it at ss_cold (the low terminal leaves the diode drop only as fast as the harvester's Rp and the reversed source current lift it), and 1.9 to 2.6 ms before it at ff_hot. Rp alone would end conduction 0.4 to 0.9 ms early there. The rest is probably leakage at 70 C, which was not looked into further. In the clean-clone run (28.3 minutes on 8 cores, 138 CPU-minutes for the whole `.ci/run`) a harvest point took 2.5 to 3.5 minutes from its first file to its last, one ngspice run at a time, the power run 13.1 CPU-minutes (1.3 for the preset, 2.7 for the period, 9.1 for the kit-cell replay), the model bench about 2 minutes a corner and the logic bench 1.5. The corner crossings are in `doc/crossings.md` and the mismatch of the phase generator, the bias and the trim in `doc/mismatch.md`. What is not met stands in `signoff/pending` with its reason.

## Ports

| Port | Range | Function |
|---|---|---|
| vp, vn | −0.35 V to vhv + 0.35 V | Harvester terminals |
| cf1t, cf1b, cf2t, cf2b, cf3t, cf3b | −0.35 V to vhv + 0.35 V | Flip capacitor terminals (t holds the higher voltage) |
| vrect | 2.0 to 5.0 V | Rectified output, storage capacitor and load; the power chip must hold it at or below 5 V (see the datasheet) |
| vhv | = vrect | Driver rail, a separate pad so that its current is measured |
| vdd | 1.6 to 1.95 V | Control rail |
| vss | 0 V | Ground and substrate |
| clk | 0 to vdd | 32.768 kHz clock |
| rst_n | 0 to vdd | Active-low reset, released once vdd is valid |
| cal_done | 0 to vdd | High once the trim is set |

## Blocks

| Block | File | What it does |
|---|---|---|
| rectifier | cells/rectifier.spice | Cross-coupled 5 V PMOS pair to vrect, native 5 V NMOS diodes from vss, 11 pF from each terminal to vss |
| zcd | cells/zcd.spice | Common-gate comparator on the low terminal, with select, cal switch and the switched operating ratio |
| trim_dac | cells/trim_dac.spice | 5-bit binary current DAC into the comparator's input branch, zero at code 16 during the search, with a half-LSB unit added once the cal switch opens |
| bias | cells/bias.spice | Beta-multiplier nanoamp reference with start-up, sinking izcd and idac, and giving its gate lines nb and pb to the phase generator's tails and loads |
| phase_gen | cells/phase_gen.spice | Current-starved delays giving the seven non-overlapping flip phases, decoded with sel into 14 enables, the top plate of each d phase closed after its bottom plate and the bottom plate of each c phase after its top plate |
| ls_driver | cells/ls_driver.spice, drawn by layout/draw.py | Level shifter from vdd to vhv with tapered outputs, a slow off pull-up, a capacitor on each latch node and a power-on clamp, one cell for all fourteen switches |
| switch_network | cells/switch_network.spice, drawn by layout/draw.py | Six 300 um top-plate and two short PMOS switches, and one bootstrapped bottom-plate switch (`boost_switch`, held off from vdd alone) placed six times |
| cessa_ctrl | rtl/cessa_ctrl.sv | Reset, trim search, probe, arming, firing and restart, all on one clock |

The top level `cells/cessa.spice` holds the leaves, the kit buffers on the logic's ports and the logic (`cessa_ctrl`). Benches include it with either `cells/cessa_ctrl_cosim.spice` (the RTL in Icarus through ngspice's d_cosim) or `build/logic/cessa_ctrl.spice` (the synthesised kit-cell netlist on transistors). Every output that reaches an analog block passes a kit buffer. The clock's buffer is the root of the logic's clock tree and sits in the kit-cell view, since in the d_cosim view only the input bridge reads the clock.

## Model and logic

The real-number model (`model/`, `doc/model.md`) holds the harvester, the rectifier, the flip network, the comparator and the phase generator around the logic's own RTL. The model bench (`model`, a command bench) takes its parameters at each corner from five short block decks on the extracted core, flips the transistors once from the model's own steady state at vrect 2, 3.3 and 5 V, and holds the model to them; it then sweeps vrect on the model for the harvest gain. The logic bench (`logic`) is a self-checking SystemVerilog bench around the model, and the logic goes through the kit's stock OpenROAD flow (`flow`, `doc/flow.md`). The restart after a reset or a missed flip was reviewed before it was built (`doc/design_review.rst`) and is shown on transistors in `doc/restart.md`. The datasheet is `doc/datasheet.md`.

## Layout

The switch network and the driver are drawn by `layout/draw.py`, which places the kit's own device generators (Magic's sky130 generators) and draws its wires with klayout.db. `boost_switch` is drawn once and placed six times, and the half of the network that serves sel = 1 is the mirror image of the half that serves sel = 0 about the vp–vn centre line, so both flip directions see the same resistance and strays. One driver cell serves all fourteen switches. `signoff/cessa_core.toml` holds both cells (kind analog): DRC in the kit's KLayout deck and Magic's full rules, LVS, capacitance-only extraction, and one row on each block alone. Every bench of `signoff/cessa.toml` simulates their extracted netlists.

| Cell | Size | Devices | Extracted wiring |
|---|---|---|---|
| switch_network | 208.4 × 320.7 um | 110 | vp and vn 485.7 fF each, top plates 143.2 fF, bottom plates 91.8 fF |
| ls_driver | 123.9 × 26.1 um | 24 | 178.6 fF in all |

The sizes come from `make layout` and the wiring from `signoff extract signoff/cessa_core.toml` at commit 0ff8aff, as the sum of the extracted capacitances on each net.

![Layout of the switch network and the driver](doc/layout.png)

## Control sequence

After `rst_n` rises the logic closes the cal switch and waits 12 cycles, then searches the trim code MSB first at 8 cycles a bit, reading the comparator through a two-stage synchroniser. A high comparator with the input grounded means the code is too high, so that bit is cleared. At cycle 53 it opens the cal switch, sets `ratio` (the operating threshold near −150 mV) and raises `cal_done`. It then probes the two terminals in turn until one reads below threshold, arms on conduction, and fires `start` when the terminal reads above threshold on two samples in a row. `done` from the phase generator toggles `sel`. If nothing arms within 17/16 of the measured half period (745 cycles before two armed flips have measured it), a restart flip is fired, and the probe reads both terminals again. Later restarts come 7/4 and 3/2 of a half period after the one before, which steps the flip's phase against the source, and from then on every 17/16; each takes the opposite selection of the one before. While nothing conducts the comparator sees no event, so these flips are blind (see `doc/design_review.rst`, review of the restart). Every output that reaches the analog blocks, `sel` included, comes straight from a flip-flop. All 40 flip-flops run on the one clock with enables, since gated domains raced the state register on transistors (see `doc/failures.md`).

| Signal | Level | Meaning |
|---|---|---|
| sel | 0 / 1 | vn / vp is the low terminal that the comparator watches |
| cal | 1 | input grounded for the search |
| ratio | 0 / 1 | search threshold near 0 V / operating threshold near −150 mV |
| trim[4:0] | 16 | zero DAC current; a larger code moves the threshold down |

## Using it

The project needs the `signoff` command, the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim and Icarus, Yosys with `read_slang`, Magic and the klayout Python module (`$PYTHON_EXE`), the sky130A kit under `$PDK_ROOT`, and Python 3.11 with the packages in `requirements.txt`.

- `make harvest` runs the whole circuit at one corner and one vrect (`CORNER=tt VRECT=3.3` by default), prints its figures and writes `doc/flip.png`.
- `make model` compiles the real-number model (`model/`) with its benches, and `make logic-bench` runs the logic bench around it at one corner (`CORNER=tt` by default), which first extracts the model's parameters at that corner (about 2 CPU-minutes). It ends with make's error while the restart rows are missed. `cessa/model_run.py` gives the flipping coefficient, the steady preset and the harvest sweep (see `doc/model.md`).
- `make noload` runs the model at tt with no load from vrect 5 V, to show how fast the flips pump vrect up (about 3 CPU-minutes).
- `make flow` takes the logic through the kit's stock OpenROAD flow for sky130hd and times it at the slow and fast corners (`doc/flow.md`, about 6 CPU-minutes).
- `make restart` runs the two restart cases on transistors at typical (`doc/restart.md`, outside CI, about 38 CPU-minutes each).
- `make layout` draws the switch network and the driver into `build/layout/` and writes `doc/layout.png`.
- `make crossings` runs each block's shortest bench at the crossings of the ranges and rewrites the tables of `doc/crossings.md` (outside CI, about 46 CPU-minutes with the drawn core extracted).
- `make test` runs the Python and logic tests, then `signoff run` on `signoff/cessa_core.toml` (the drawn core) and `signoff/cessa.toml` (everything else), then prints `signoff/pending`.

`.ci/run` installs what the project uses and calls `make test`. What is not met yet stands in `signoff/pending` with its reason.
