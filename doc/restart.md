# Restart on transistors

Two whole-circuit runs show the restart on transistors at typical (tt, 1.8 V, 25 C), with the switch network and drivers extracted and the other blocks as schematics, and the logic's RTL in Icarus through d_cosim. `make restart` runs both (`cessa/restart_bench.py`, benches `restart_reset` and `restart_unarmed` of `signoff/cessa.toml`). They take about 38 CPU-minutes each, so they stay out of CI. Each starts with the harvest bench's preset run, which finds the flip capacitors' steady-state charge, and then runs three source periods past its event.

| Run | Event | Logic | Restart flips before the first armed flip | First armed flip after the event | CPU |
|---|---|---|---|---|---|
| Reset, vrect 3.3 V | rst_n held over a zero crossing and released 30 degrees after it, rectifier idle, capacitors at steady state | before the change (9d0ab9c) | 5, none armed | none within 3 periods | 27.4 min |
| Reset, vrect 3.3 V | the same | with the change (ae60302) | 2 | 1.92 periods | 38.2 min |
| Unarmed half cycle, vrect 5 V | the source falls to 40% for one half period after an armed flip, so the next crossing sees no conduction | with the change (ae60302) | 1 | 0.49 periods | 37.8 min |

With the logic before the change, the restarts came 24.2 ms apart. The first took the harvester from 0.84 to -2.04 V, and after five cf1 had fallen from 2.45 to 1.00 V. This reproduces the failure found at review. With the change, the first restart (25.7 ms after release) took the harvester from 0.83 to -2.03 V and missed. The second, 7/4 of a half period later, took it from -2.54 to 2.03 V, conduction followed, and the armed flip came at 98.6 ms. cf1 had lost 12.7% of its charge by then and was recovering over the armed flips that followed (2.13, 2.20, 2.25 V). In the unarmed case the restart came 1.2 ms after the unarmed crossing with the right selection, and every later crossing was flipped.

The runs were classified again from their saved waveforms after a fix to the bench. It first took a flip as armed only if the low terminal had risen back through -0.1 V before the flip began. The logic fires as the terminal rises through the comparator's threshold near -0.14 V, which can come first, so every flip read as a restart. A flip now counts as armed if the low terminal was below -0.1 V within 3 ms before it, and the runs' figures above come from that rule.

These runs are of the logic at ae60302 and of the circuits of that commit. The logic has changed twice since (cd60c5a, the probe's 32-cycle wait only after a restart flip, and 44db9de, the flip watchdog), and so have the switch network, the driver, the phase generator and the comparator, and the two runs were not made again, since each takes about 38 CPU-minutes.

Around the model the logic bench covers the rest: resets at every 30 degrees with the capacitors charged and empty, at vrect 2, 3.3 and 5 V, and the recoveries. Its misses stand in `signoff/pending` (`doc/design_review.rst`, review of the restart).
