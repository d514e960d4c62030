# Cessa: inductorless flip front end for piezoelectric harvesting

Cessa is analog and mixed-signal IP on SKY130 for the power chip of a leadless pacemaker. It sits between a piezoelectric harvester and the chip's storage capacitor, rectifies the harvester's current, and at every zero crossing of that current flips the harvester's voltage through three external flip capacitors and a short (multilevel synchronized switch harvesting on capacitors). No inductor is needed. A trimmed common-gate comparator sees the end of rectifier conduction, so each flip is timed by the chip itself, and the control logic trims that comparator with a 5-bit search at power-up.

## Application circuit

```
              ┌───────────── Cessa ─────────────┐
  harvester   │                                 │
  Ip ‖ Cp ‖ Rp┤ vp                        vrect ├──┬── 2.1 uF storage, load
              ┤ vn                          vhv ├──┘
              │                                 │
   47 nF ─────┤ cf1t                        vdd ├── 1.6 to 1.95 V
         ─────┤ cf1b                        vss ├── 0 V
   47 nF ─────┤ cf2t                        clk ├── 32.768 kHz
         ─────┤ cf2b                      rst_n ├── reset, released once vdd is valid
   47 nF ─────┤ cf3t                   cal_done ├── trim set
         ─────┤ cf3b                            │
              └─────────────────────────────────┘
```

The three flip capacitors are 47 nF ceramics with at most 1 Ohm of series resistance, each across its own pair of pins. vhv is tied to vrect on the board; it is a separate pad only so that the drivers' current can be measured. The harvester the figures below assume is a sinusoidal current of 2.075 uA at 22 Hz into Cp = 10 nF in parallel with Rp = 20 MOhm, which gives 1.5 V of open-circuit amplitude.

## Ports

| Port | Range | Function |
|---|---|---|
| vp, vn | −0.35 V to vhv + 0.35 V | Harvester terminals |
| cf1t, cf1b, cf2t, cf2b, cf3t, cf3b | −0.35 V to vhv + 0.35 V | Flip capacitor terminals, t holding the higher voltage |
| vrect | 2.0 to 5.0 V | Rectified output to the storage capacitor and load; the power chip must hold it at or below 5 V |
| vhv | = vrect | Driver and level-shifter rail |
| vdd | 1.6 to 1.95 V | Control rail |
| vss | 0 V | Ground and substrate |
| clk | 0 to vdd | 32.768 kHz clock |
| rst_n | 0 to vdd | Active-low reset |
| cal_done | 0 to vdd | High once the comparator's trim is set, 53 cycles after reset |

## Operating conditions

| Condition | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| vrect | 2.0 | 3.3 | 5.0 | V |
| vdd | 1.6 | 1.8 | 1.95 | V |
| Temperature | 0 | 25 | 70 | C |
| Source frequency, flipping at steady state | 15 | 22 | 30 | Hz |
| Source frequency, restart after reset or a missed flip | | 22 | | Hz |
| Flip capacitors | | 47 | | nF |

Restart is held at 22 Hz only. The restart schedule counts the default half period of 22 Hz until two armed flips in a row have measured the source's own, so at 15 and 30 Hz its phase steps fall elsewhere and many of the restart cases miss (see Known limits). Flipping at steady state measures the period and holds at 15, 22 and 30 Hz around the model.

Cessa keeps flipping while `rst_n` is high, and the flips pump charge into vrect whatever the load takes. With no load the model at tt (`make noload` at 8946deb) takes vrect from 5 V at 0.20 V/s, to 5.5 V in 2.7 s and 6 V in 6.2 s, and it settles near 7.6 V after about 50 s, where the harvester's Rp draws what the flips deliver and the comparator no longer arms. Above 5.5 V the 5 V devices are past their rating. The power chip must therefore hold vrect at or below 5 V, with a shunt or a load it switches in, or hold `rst_n` low while vrect is above 5 V, which stops the flips and leaves the harvester to the rectifier alone.

## Electrical characteristics

Corners are tt (1.8 V, 25 C), ss_cold (ss, 1.6 V, 0 C, high resistance and capacitance) and ff_hot (ff, 1.95 V, 70 C, low resistance and capacitance). "Extracted" means the switch network and drivers as drawn, with capacitance-only extraction, and the other blocks as schematics; "schematic" means no block drawn. Runs are named by their command and commit; 5ce1750 is the clean-clone `.ci/run` whose circuits, logic and benches are those of this revision.

| Parameter | Conditions | Minimum | Typical | Maximum | Unit | View, run |
|---|---|---|---|---|---|---|
| Flipping coefficient | vrect 2, 3.3, 5 V, each corner | 0.7091 | 0.7122 | 0.7151 | | extracted, whole circuit, `signoff run` at 5ce1750 |
| Zero crossings without a flip | from reset, each corner and vrect | | 0 | 0 | | extracted, 5ce1750 |
| Comparator offset after trim | ss, 0 and 70 C, 20 samples each | −1.28 | | 1.95 | mV | schematic, 5ce1750 |
| Comparator offset before trim | the same | −2.26 | | 2.51 | mV | schematic, 5ce1750 |
| Trim step (LSB) | at the input, tt | | 1.74 | | mV | schematic, model bench at 5ce1750 |
| Operating threshold | tt | | −139.6 | | mV | schematic, model bench at 5ce1750 |
| Comparator input-referred noise | tt, at the operating threshold, estimate from `.noise` | | 31 | | uV rms | schematic, `signoff sim ... zcd_noise` at 58b9fb9 |
| Comparator delay | the model bench's ramp through the threshold, tt | | 111 | | us | schematic, model bench at 5ce1750 |
| Calibration | cycles from reset to cal_done, each corner | 53 | 53 | 53 | cycles | schematic, 5ce1750 |
| Mean power over a source period, vdd and vhv | tt, vrect 3.3 V, steady state | | withdrawn | 400 (limit) | nW | the logic's share from the kit-cell replay reads below the netlist's own leakage at tt, so it and the total are withdrawn |
| The same by part | analog from vdd, vhv | | 167.4, 8.1 | | nW | extracted, 5ce1750 |
| Idle power, energy a flip | the same | | withdrawn | | nW, pJ | both hold the logic's replayed share |
| Bias settling | 1 us and 1 ms vdd ramps, each corner | | 77.7 | 92.9 | us | schematic, 5ce1750 |
| Flip phase width | each corner | 54.4 | 65.2 to 67.3 | 72.4 | us | schematic, 5ce1750 |
| Gap between phases | each corner | 3.89 | 4.97 | 6.59 | us | schematic, 5ce1750 |
| Flip phases over 20 mismatch samples | ss_cold and ff_hot | 49.1 | | 85.2 | us | schematic, 5ce1750 |
| Switch on-resistance, worst over its swing | vrect 2, 3.3, 5 V, each corner | 90 | 106 to 225 | 309 | Ohm | extracted, cessa_core at 5ce1750 |
| Driver output edge | each corner | 0.065 | 0.090 | 0.206 | us | extracted, cessa_core at 5ce1750 |
| Largest gate-oxide voltage, 5 V devices | vrect 5 V, each corner | 5.42 | 5.45 | 5.49 | V | extracted, 5ce1750 |
| Largest gate voltage, 1.8 V devices | each corner and vrect | 1.73 | 1.94 | 2.09 | V | extracted, 5ce1750; limit 1.95 V, open at ff_hot |
| Pins beyond vss or vhv | each corner and vrect | 0.338 | 0.343 | 0.398 | V | extracted, 5ce1750; limit 0.35 V, open at ss_cold, 5 V |
| Switch drive while vdd ramps | vrect 2 and 5 V, 1 us and 1 ms | | | 19 | mV | extracted, 5ce1750 |
| Bottom-plate drive while vhv ramps after vdd | vrect 2 and 5 V, 1 us and 1 ms | 19 | 47 | 66 | mV | extracted, 5ce1750 |
| Rectifier diode drop | 2 uA, each corner | 238 | 266 | 292 | mV | schematic, 5ce1750 |
| Harvest gain over a full bridge | model, each at its optimum vrect, each corner | 5.48 | 6.21 | 6.52 | | model, `signoff run` at 5ce1750 |
| Harvest gain net of 400 nW | the same | 4.50 | 5.18 | 5.40 | | model, 5ce1750 |
| Optimum vrect, flipping / bridge | tt | | 3.81 / 0.71 | | V | model, 5ce1750 |
| Model against transistors, flipping coefficient | vrect 2, 3.3, 5 V, each corner | | | 0.0007 | | model and extracted, 5ce1750 |
| Restart after a reset with nothing conducting | tt, vrect 3.3 V | | 1.92 | 3 | source periods | extracted, `make restart` at ae60302, before the logic of cd60c5a |
| Recovery from one unarmed half cycle | tt, vrect 5 V | | 0.49 | 3 | source periods | extracted, `make restart` at ae60302, before the logic of cd60c5a |

The comparator's noise is an estimate. ngspice has no periodic noise analysis, so the figure is the integrated output noise of a `.noise` run at the operating threshold, referred to the input by the DC gain. At 31 uV it is about 2% of the trim step and 1% of the offset limit.

## Curves

![Flipping coefficient against vrect at the three corners](coefficient.png)

The flipping coefficient against vrect at each corner, extracted switch network and drivers (`python3 -m cessa.datasheet_plots` on the spec folder of the clean-clone `.ci/run` of 5ce1750).

![Harvested power against vrect on the model](harvest.png)

Harvested power against vrect on the model at tt, for the flipping circuit and for a full bridge of the same rectifier devices (`python3 -m cessa.plot_harvest` with the tt extraction of the clean-clone `.ci/run` of 5ce1750).

![Power by rail, and as idle power and flips](power.png)

Mean power over a source period by rail, and as idle power plus flips at 44 flips a second (the same run). The vdd bar and both bars on the right hold the logic's withdrawn share (the power rows above); only the vhv bar stands.

![Offset before and after trim over the 40 draws](offset.png)

The worst offset of each of the 40 mismatch draws over both selections, before and after trim (the same run, schematic).

![One flip](flip.png)

The harvester voltage over a harvest run at tt and vrect 3.3 V, and one flip close up with the three flip capacitors through its seven phases (`make harvest` on a fresh clone of 0d8e897, extracted switch network and drivers).

![Layout of the switch network and the driver](layout.png)

The drawn switch network (208.4 × 320.7 um) and one driver cell (123.9 × 26.1 um), from `make layout` at 0ff8aff.

## Logic

| Figure | Value | Run |
|---|---|---|
| Flip-flops | 40, all on the one clock | `logic/synth.tcl` at ee768c9 |
| Reset test, unknown outputs after reset | 0 | Icarus, `signoff sim ... logic --corner tt,ss_cold,ff_hot` at 8946deb |
| Calibration, every-crossing and watchdog cases | 0 failures at each corner | the same |
| Routed in the stock flow, violations | 0 | `make flow` at ee768c9 |
| Setup and hold slack, slow and fast corners, 5% derate | 30503 ns, 0.160 ns | the same |

## Known limits

| Limit | Best figure | Why |
|---|---|---|
| Restart with the flip capacitors empty, ten source periods | misses 14 of 36 cases at 22 Hz: every phase at vrect 5 V, two at 3.3 V | While nothing conducts the comparator sees no event, so every restart is a blind flip at an unknown phase of the source. A harvester swinging 1.5 V is not pumped to the 5.3 V conduction level before the capacitors charge. Three attempts are recorded in `doc/failures.md`. |
| Restart with the flip capacitors charged, three source periods | misses 1 of 36 at 22 Hz at tt and ss_cold (vrect 5 V, reset released at a zero crossing), 3 of 36 at ff_hot | The same. |
| Recovery from a wrong polarity, three source periods | misses at vrect 5 V | The same. |
| Restart at 15 and 30 Hz | 45 of 152 cases miss at tt, 48 at ss_cold, 59 at ff_hot | The schedule counts the 22 Hz half period until a period is measured. |
| 1.8 V devices within 1.95 V | 2.09 V at ff_hot; 1.943 V at tt and 1.738 V at ss_cold | At ff_hot vdd is 1.95 V, the limit itself, and the overshoot of a fast edge passes it on 410 of 507 gate-to-terminal pairs, the kit buffers' own included (`doc/failures.md`). |
| Pins within vhv + 0.35 V | 0.398 V at ss_cold and vrect 5 V; within 0.345 V at the other eight points | A flip capacitor left floating at vhv rises with the moving terminal through the drawn top switch's drain-source stripes (`doc/failures.md`). |

The restart misses come from the logic bench around the model (`signoff sim signoff/cessa.toml logic --corner tt,ss_cold,ff_hot` at 8946deb, the model's parameters extracted at each corner). Meeting them needs the source phase while nothing conducts, from a slope detector or a level referred to vrect, which would be a new block.
