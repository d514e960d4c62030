# Mismatch in the phase generator, the bias and the trim

All figures here are from the schematic, each from 20 fixed-seed mismatch samples drawn by `signoff sim` at the corners named. The sample-by-sample fits come from `python3 -m cessa.mismatch_spread FOLDER X Y...` on the run's folder, which fits each figure against the logarithm of a bias current over the samples.

## Phase widths and gaps

A negative gap between two phases connects two flip capacitors at once, so the phase generator's widths and gaps are held over 20 samples at ss_cold and ff_hot by four rows of the project's own (`phase_shortest_mismatch`, `phase_longest_mismatch`, `phase_gap_mismatch`, `phase_gap_longest_mismatch`). The phase bench now meters iphase while the first flip runs, and izcd beside it.

| Figure | Before, ss_cold | Before, ff_hot | After, ss_cold | After, ff_hot | Limit |
|---|---|---|---|---|---|
| Shortest phase | 43.2 us | 31.4 us | 54.2 us | 37.4 us | at least 40 us |
| Longest phase | 116.2 us | 71.8 us | 104.5 us | 67.4 us | at most 100 us |
| Shortest gap | −0.25 us | 2.86 us | 4.51 us | 2.86 us | at least 3 us |
| Longest gap | 11.7 us | 9.32 us | 10.0 us | 6.14 us | at most 8 us |
| iphase, sigma | 16.5% | 13.0% | 8.1% | 6.7% | |
| Mean phase, sigma | | | 11.0% | 9.2% | |

"Before" is the run `signoff sim signoff/cessa.toml phase_timing --corner ss_cold,ff_hot --samples 20` on the phase generator and bias of commit 8b7da1a (with the bench's new meters), and "after" is the same command at commit cbb7dbf.

Before, the phases within one sample differed by up to a factor of 2, since each stage's tail was a 1 um2 device in weak inversion, and the gap came from 0.15 to 0.42 um2 detectors and loads, whose mismatch could exceed the 100 mV between the taps. The tails, detectors, loads and the phase generator's own mirror are now 2 to 12 um2, and the gap no longer changes sign. What is left follows iphase: over the samples the mean phase goes as iphase to the power −0.94 at ss_cold and −0.92 at ff_hot (correlation −0.69 and −0.67), and the gaps, being a share of the phase, follow it too. iphase itself spread by 13 to 16% (sigma) with the bias's 1 um wide devices. At 4 um it spreads by 7 to 8%, and the rest of the width's spread comes from the phase generator's mirror and tails. With the top plate of each d phase closed after its bottom plate as well, `signoff sim signoff/cessa.toml phase_timing --corner ss_cold,ff_hot --samples 20` at commit f3ea974 gives a shortest gap of 3.07 us, so phase_gap_mismatch holds, while the other three rows still miss in 1 to 12 of the 20 samples (shortest phase 37.3 us, longest 104.5 us, longest gap 9.76 us at ss_cold) and stand in `signoff/pending`. Closing them needs about half the present spread of iphase and of the mirror, which means still larger devices on nodes that float between flips and must settle within the first microseconds of stage 1.

## Operating threshold

The operating ratio lowers the comparator's gate line by about 150 mV, and that shift depends on the branch current, so the spread of izcd reaches the operating threshold that the trim does not correct. In `signoff sim signoff/cessa.toml offset --corner ss_cold --samples 20` at 70 C, 10% more izcd moved the operating threshold by −0.58 mV (correlation −0.77) with the 1 um bias devices (commit 011363b), where izcd spread by 13%. With the 4 um devices (commit cbb7dbf) izcd spreads by 6.8%, the threshold's sigma falls from 1.04 to 0.72 mV, and the fit gives −0.52 mV for 10% (correlation −0.51). At 0 C the dependence is weaker (−0.11 to −0.16 mV for 10%).

## Offset centring

The search keeps the highest code whose trip lies above 0 V, which leaves the trip 0 to 1 LSB above zero. A half-LSB current that is always on does not help, since the search then simply ends one code away. The trim DAC instead sources one more unit (half an LSB) once the cal switch opens, so that every trip after the search moves down by half an LSB.

| Run | Commit | Bias devices | Trimmed offset, 40 values each at 0 C and 70 C | Search part | Operating part |
|---|---|---|---|---|---|
| README, before the centring | 7b17697 | 1 um | −1.06 to 2.81 mV | | |
| Centring unit | 011363b | 1 um | −1.06 to 2.65 mV | −0.35 to 1.82 mV | −1.06 to 2.65 mV |
| Centring unit, wider bias | cbb7dbf | 4 um | −0.62 to 2.00 mV | −0.20 to 1.79 mV | −0.62 to 2.00 mV |

The search part is the trip at the search ratio with the code found. It now sits at −0.35 to 1.82 mV, about 0.7 mV above the centre that the half LSB aims at, because the bench reads each trip on a 5 V/s ramp and the comparator's delay adds to it. The operating part is each sample's operating threshold against the mismatch-free one at the same corner. The centring moves both of these by the same half LSB, so it cannot move their difference, and with the 1 um bias that part (up to 2.65 mV at 70 C) set the worst figure. With the wider bias the worst is 2.00 mV, a margin of 33% on the 3 mV row where it was 6%. Each offset run took about 23 CPU-minutes (1400 s user and system over 40 samples, 11.5 to 12 minutes on two cores).
