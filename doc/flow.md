# The logic through the stock flow

The control logic `cessa_ctrl` (rtl/cessa_ctrl.sv) is taken through the kit's stock OpenROAD flow for sky130hd, from the RTL to a routed block with extracted parasitics, and timed after routing at a slow and a fast library corner. The benches still run the kit-cell netlist of `logic/synth.tcl` on transistors. The flow shows that the same logic places, routes and closes timing as a block of kit cells, and its figures stand in the rows `flow_violations`, `flow_setup_slack` and `flow_hold_slack`.

## Running it

`make flow` runs `python3 -m cessa.flow_bench --work build/flow`, and signoff runs the same module as the command bench `flow` in its own run folder. The module calls the Makefile of `$FLOW_HOME` with `DESIGN_CONFIG=logic/flow/config.mk`, `WORK_HOME` in the run folder, `NUM_CORES=1` and the target `finish`, so nothing is written under `$FLOW_HOME`. Synthesis reads the RTL through `read_slang`.

After the flow, `logic/flow/timing.tcl` opens `6_final.odb` twice in OpenROAD, each time with one corner's Liberty alone. It reads `logic/flow/constraint.sdc` with the clock propagated, derates every cell and net delay by 0.95 early and 1.05 late, and reads `6_final.spef`, which the flow extracted with OpenRCX and the platform's `rcx_patterns.rules`. The worst setup and hold slack of each corner come from `report_checks` reports, with recovery checks included. The violations are the sum of the detailed router's DRC markers, the antenna violations of its last check, and the signal nets without wires in the routed database.

Every figure is read from a report. A missing report, a line that doesn't parse, a DRC report that disagrees with the router's own count, a loaded net without extracted parasitics, a failed step or a run longer than 20 minutes ends the bench with a non-zero exit. `tests/test_flow.py` holds the parsers to excerpts of a real run and to garbled copies of them.

## Settings

| Setting | Value |
|---|---|
| Platform | sky130hd, the flow's own configuration |
| Synthesis | the platform's tt_025C_1v80 Liberty, `-nofsm` |
| Corners (`CORNERS`) | slow, ss_n40C_1v60; fast, ff_n40C_1v95 |
| Hold margin of the repair (`HOLD_SLACK_MARGIN`) | 0.05 ns |
| Derate in the timing report | 0.95 early, 1.05 late |
| Die and core | 110 by 110 um, core 100 by 100 um |
| Placement density | 0.60 |
| Clock | `clk`, 30518 ns (32.768 kHz) |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| Port drivers and loads | sky130_fd_sc_hd__buf_1 on every input, 5 fF on every output |
| Input and output delays | 0 to 2 ns against `clk` |
| Threads | one for OpenROAD |

The corners bound the control rail of 1.6 to 1.95 V. The kit has no view at 0 C or 70 C, so both corners take its coldest one, where the slow cells are slowest (buf_1 about 2% slower than at 100 C) and the fast cells fastest.

Synthesis keeps the state register's encoding, as `logic/synth.tcl` does. Left to itself the stock synthesis re-encodes the state one-hot, and the block then has more flip-flops than the 40 of the netlist on transistors.

The flow's own timing repair after clock tree synthesis is skipped (`SKIP_CTS_REPAIR_TIMING`), and `logic/flow/post_cts.tcl` repairs instead, with the SDC read again once the tree is built and the clock propagated. The flow unsets `SDC_FILE` before that step, so the SDC's path reaches it as `CESSA_SDC`.

`cmp` and `done` enter two-flop synchronisers and `rst_n` clears every register, all three asynchronous to the clock. Their input delays bound the setup and recovery paths, and their hold and removal checks are false, since none of their edges is timed to the clock. The outputs drive kit buffers into analog blocks that don't sample on `clk`, so their delays only keep the wires short.

## Figures

The figures come from `python3 -m cessa.flow_bench --work build/h3/flow` (what `make flow` runs) at commit 44db9de, which added the flip watchdog, on the routed layout with the flow's extracted parasitics.

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Worst setup or recovery slack | 30503.7 ns | 30514.2 ns | at least 0 |
| Worst hold slack | 0.647 ns | 0.159 ns | at least 0 |

| Figure | Value |
|---|---|
| Violations (DRC, antenna, unrouted nets) | 0 (0, 0, 0) |
| Cells, without fill and tap cells | 479 |
| Flip-flops | 40 |
| Cell area | 4561 um2 |
| Utilisation of the core | 47% |
| CPU time of the bench (user and system) | 445 s |
| Wall time | 446 s |

The restart schedule took the block from 330 to 518 cells, and the 70 by 70 um core of the first floorplan then exceeded 100% at global placement, so the core is now 100 by 100 um. The flip watchdog reuses the flip timer and adds no flip-flop. The run at ee768c9, before the watchdog, gave 518 cells and took 679 s of CPU with the clean-clone CI beside it.
