# Mismatch in the phase generator, the bias and the trim

All figures here are from the schematic, each from 20 fixed-seed mismatch samples drawn by `signoff sim` at the corners named. The sample-by-sample fits come from `python3 -m cessa.mismatch_spread FOLDER X Y...` on the run's folder, which fits each figure against the logarithm of a bias current over the samples.

## Phase widths and gaps

A negative gap between two phases connects two flip capacitors at once, so the phase generator's widths and gaps are held over 20 samples at ss_cold and ff_hot by four rows of the project's own (`phase_shortest_mismatch`, `phase_longest_mismatch`, `phase_gap_mismatch`, `phase_gap_longest_mismatch`). The phase bench meters izcd while the first flip runs, which comes from the same bias core as the tails.

Each stage's tail is a copy of the bias diode (4 by 8 um) on the bias core's own nb, and each detector load a quarter of the core's PMOS on its pb. The phase generator therefore has no mirror of its own, and nothing in it floats between flips. Before, its 2 um2 PMOS units and 4 um2 NMOS diode added about 7.5% (sigma) to the spread of iphase, its 4 um2 tails spread the stages of one sample by ±15%, and stage 1 came up with nb, which had decayed by a different amount depending on the idle time before the flip (see doc/failures.md).

| Figure | Before, ss_cold | Before, ff_hot | Now, ss_cold | Now, ff_hot | Limit |
|---|---|---|---|---|---|
| Shortest phase | 53.8 us | 37.3 us | 60.9 us | 48.3 us | at least 40 us |
| Longest phase | 104.5 us | 67.1 us | 84.0 us | 63.5 us | at most 100 us |
| Shortest gap | 4.67 us | 3.07 us | 5.01 us | 3.42 us | at least 3 us |
| Longest gap | 9.76 us | 5.89 us | 7.37 us | 4.81 us | at most 8 us |
| Mean phase, sigma | 11.0% | 9.2% | 8.1% | 6.7% | |
| izcd, sigma | 8.0% | 6.6% | 7.9% | 6.5% | |
| Mean phase against izcd, slope and correlation | −0.91, −0.68 | −0.89, −0.65 | −0.98, −0.98 | −0.98, −0.99 | |

The clean-clone `.ci/run` of commit 5ce1750 (`signoff run`, the same 20 samples a corner, schematic) holds the phases from 49.1 us (ff_hot) to 85.2 us (ss_cold) and the gaps from 3.46 to 7.41 us. It came after the slow ramp reset (64e1e59) and the lagged bottom plate of the c phases (406e2c0), and it gives the trimmed offset as −1.28 to 1.95 mV over the 40 values of the offset bench.

"Before" is `signoff sim signoff/cessa.toml phase_timing --corner tt,ss_cold,ff_hot` at commit 761674a, which drew the same fixed-seed samples at ss_cold and ff_hot (and tt's as well), and "now" is `signoff sim signoff/cessa.toml phase_timing --corner ss_cold,ff_hot --samples 20 -j 2` at commit 8414948, which took 1277 s of CPU (user and system) for the 40 samples and the two nominal runs. Without mismatch the phases run from 53.6 us (ff_hot) to 71.4 us (ss_cold) and 64.1 to 66.2 us at tt, and the gaps from 3.96 to 6.58 us (5.07 to 5.34 us at tt), from the same command and `--corner tt --samples 0`. The same run at commit 09b1dd2, with thirteen units in the late detector and 9.5 um of MIM, met the four rows too, but its shortest gap was 3.17 us against a longest of 7.15 us. The late detector therefore gained a unit, which raises the gap by about 4% (ln 7 against ln 6.5), and the MIM shrank to hold the phase.

Within one sample the phases now agree to about 3% (d1 is the shortest), and the mean phase goes as izcd to the power −0.98, so nearly all of the spread left is that of the bias core's current. The gaps follow it as well. The longest gap, 7.37 us at ss_cold, is the row with the least margin (8.5%), and the shortest gap has 14%. The gap is a smaller share of the phase at ff_hot (7.2%) than at ss_cold (8.6%), since the ramp falls from the higher vdd while the detectors' n Vt ln 7 grows less, and that difference uses up much of the gap's room. A smaller spread of the core's current needs larger core devices, and at 8 by 16 um the core with the tails on its gate lines settled too slowly (doc/failures.md).

The phase generator's seven tails and fourteen loads now hang on the bias core's gate lines, which slows its start-up. `signoff sim signoff/cessa.toml bias_startup --corner tt,ss_cold,ff_hot -j 2` at commit 09b1dd2 gives 64.4 to 92.9 us after a 1 us ramp (worst at ss_cold) against the 200 us limit, where doc/crossings.md had 42.9 to 60.2 us. The later commit changed only the detectors and the MIM, which hang on the ramps and not on nb or pb. The whole circuit still flips: `signoff sim signoff/cessa.toml harvest --corner tt --at vrect=3.3` at commit 8414948, on the extracted switch network and drivers with the other blocks as schematics, gives a flipping coefficient of 0.712 with no missed flips and 3.84 V of largest gate-oxide voltage (675 s of CPU), as it did at commit 09b1dd2.

## Operating threshold

The operating ratio lowers the comparator's gate line by about 150 mV, and that shift depends on the branch current, so the spread of izcd reaches the operating threshold that the trim does not correct. In `signoff sim signoff/cessa.toml offset --corner ss_cold --samples 20` at 70 C, 10% more izcd moved the operating threshold by −0.58 mV (correlation −0.77) with the 1 um bias devices (commit 011363b), where izcd spread by 13%. With the 4 um devices (commit cbb7dbf) izcd spreads by 6.8%, the threshold's sigma falls from 1.04 to 0.72 mV, and the fit gives −0.52 mV for 10% (correlation −0.51). At 0 C the dependence is weaker (−0.11 to −0.16 mV for 10%).

Removing the bias's iphase output changes the order in which the samples' mismatch is drawn, so each sample of the offset bench is a new draw. `signoff sim signoff/cessa.toml offset --corner ss_cold --samples 20 -j 2` at commit 09b1dd2 gives a trimmed offset of −1.07 to 1.69 mV over the 40 values, with izcd spread by 8.1% (sigma) at 0 C and 6.8% at 70 C, and took 2012 s of CPU on a loaded machine. The bias core and its outputs are the same devices as at commit cbb7dbf, and the phase generator adds only gates to nb and pb, so izcd between flips is unchanged (14.49 nA at 0 C and 17.84 nA at 70 C without mismatch). While a flip runs it reads about 2.5% lower, as the tail switches kick nb at each phase, and the core recovers within about 100 us of the flip's end.

## Offset centring

The search keeps the highest code whose trip lies above 0 V, which leaves the trip 0 to 1 LSB above zero. A half-LSB current that is always on does not help, since the search then simply ends one code away. The trim DAC instead sources one more unit (half an LSB) once the cal switch opens, so that every trip after the search moves down by half an LSB.

| Run | Commit | Bias devices | Trimmed offset, 40 values each at 0 C and 70 C | Search part | Operating part |
|---|---|---|---|---|---|
| README, before the centring | 7b17697 | 1 um | −1.06 to 2.81 mV | | |
| Centring unit | 011363b | 1 um | −1.06 to 2.65 mV | −0.35 to 1.82 mV | −1.06 to 2.65 mV |
| Centring unit, wider bias | cbb7dbf | 4 um | −0.62 to 2.00 mV | −0.20 to 1.79 mV | −0.62 to 2.00 mV |

The search part is the trip at the search ratio with the code found. It now sits at −0.35 to 1.82 mV, about 0.7 mV above the centre that the half LSB aims at, because the bench reads each trip on a 5 V/s ramp and the comparator's delay adds to it. The operating part is each sample's operating threshold against the mismatch-free one at the same corner. The centring moves both of these by the same half LSB, so it cannot move their difference, and with the 1 um bias that part (up to 2.65 mV at 70 C) set the worst figure. With the wider bias the worst is 2.00 mV, a margin of 33% on the 3 mV row where it was 6%. Each offset run took about 23 CPU-minutes (1400 s user and system over 40 samples, 11.5 to 12 minutes on two cores).
