Design review
=============

The plan was reviewed before design work, and reviewed again later by reading the plan and
the specification. Each finding below was shown with a concrete failing case. The table gives
the fix that the design carries and the test or run that covers it. Where that test is still to
come, the entry says so and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt and 3.3 V the rectifier diode still drops about 0.25 V when its current reverses, so
       a comparator at 0 V fires about 30 degrees late and the gain at a coefficient of 0.60
       falls to about 4.
     - blocker
     - The comparator fires at about -150 mV, set by the operating ratio after the search.
     - harvest (``fire_delay_us`` from each source zero crossing), offset (operating
       threshold), model_agreement (the model holds the transistors' coefficient within
       0.0006 at every corner).
   * - R2
     - A missed or wrong-polarity flip leaves the harvester swinging 3 V inside a bridge that
       needs 4.6 V or more, so harvesting stops for good.
     - blocker
     - The probe repeats until a terminal reads below threshold, and a restart flip is fired
       when nothing arms within a measured half period.
     - ``tests/logic/tb_cessa_ctrl.sv`` (restart, probe with nothing conducting), the logic
       bench's restart and recovery cases around the model at each corner (restart rows, in
       ``signoff/pending``), and ``make restart`` on transistors (``doc/restart.md``).
   * - R3
     - At ss, 0 C and 2 V no plain NMOS, PMOS or transmission gate conducts from about 0.8 to
       1.15 V, so capacitor 2 stalls in c2.
     - blocker
     - Bottom-plate switches are bootstrapped NMOS, top-plate and short switches PMOS with wells
       on vhv.
     - switch_ron (own row), flip_coefficient at ss_cold and 2 V.
   * - R4
     - Preset at the lossless voltages, a design whose true steady state is 0.596 reads 0.62.
     - serious
     - The harvest bench finds its own preset from a first run, and prints no coefficient
       unless every flip capacitor ends within 0.5% of its preset.
     - harvest (``capacitor_drift_pct``), ``tests/test_flips.py`` (fixed point of a known
       coupled map).
   * - R5
     - Through d_cosim the flip-flops draw nothing from vdd.
     - serious
     - The power bench runs the logic as its synthesised kit-cell netlist. Clock gating after
       calibration stays out: with all 39 flip-flops clocked the power row reads 197.3 nW
       against 400 nW (clean-clone run of 92dd050, extracted core), and a split cross-check at
       commit bb90423 put 22.4 nW of the whole in the logic.
     - power
   * - R6
     - A kit gate reading a starved ramp or the comparator output draws microamps for tens of
       microseconds, about 0.7 uW in all.
     - serious
     - Every reader of a slow node is current-limited.
     - power, phase_timing (``energy_nj``)
   * - R7
     - With 5 nA branches the search does not settle, and the trimmed offset reaches 3 to 3.7 mV.
     - serious
     - 20 nA branches and DAC, an LSB of 1.5 to 2 mV, 12 cycles of settling and 8 cycles a bit.
     - offset (20 samples at 0 C and 70 C), calibration
   * - R8
     - With Rp = 10 MOhm a design at 0.60 stops conducting at vrect 5 V.
     - serious
     - The bench harvester has Rp = 20 MOhm with Ip = 2.075 uA.
     - harvest at vrect 5 V, every corner
   * - R9
     - While vdd ramps with vrect charged no level shifter is defined, and one stray switch can
       short the harvester or pull a plate below ground.
     - serious
     - A vhv-side clamp holds every driver off while vdd is below about 1.2 V.
     - power_up (own row, 1 us and 1 ms ramps)
   * - R10
     - The rectifier PMOS sees vrect + Vd across its gate.
     - minor
     - Vd is held to 0.35 V at ss, and the port range to 5.35 V.
     - harvest (``gate_oxide_v``, own row at vrect 5 V), rectifier_drop
   * - R11
     - A current ratio would leave the trim 64 times weaker in operation.
     - serious
     - The ratio changes the reference width at constant branch current.
     - offset

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ss, 0 C, vdd 1.6 V and vrect 5 V the body effect lifts the boosted NMOS threshold to
       1.7 to 1.9 V, so the bottom-plate switch of capacitor 3 does not conduct in c3.
     - blocker
     - A PMOS with its well on vhv is placed in parallel with each boosted bottom-plate NMOS.
     - switch_ron at ss_cold with vrect 2, 3.3 and 5 V
   * - S2
     - Reset released while the harvester does not conduct: the probe repeats for ever and the
       chip never flips.
     - blocker
     - The restart timer runs during the probe from a default half period (745 cycles) plus a
       sixteenth, so the attempts sweep the source phase, and each attempt fires with the
       selection that the probe holds.
     - ``tests/logic/tb_cessa_ctrl.sv`` (probe with nothing conducting), and the logic bench's
       empty-capacitor cases around the model (restart_empty, in ``signoff/pending``). On
       transistors ``make restart`` covers a reset with the flip capacitors charged; no run
       with empty ones was made.
   * - S3
     - The trimmed offset read at the search ratio passes while the operating threshold is off
       by several mV, since the ratio devices bring mismatch that the search never saw.
     - serious
     - The offset row also holds the operating threshold of each sample to the mismatch-free
       one, and the ratio device is sized for it.
     - offset (``offset_trimmed_mv`` at both ratios)
   * - S4
     - A restart that toggles sel fires the wrong polarity twice in a row at vrect 5 V.
     - serious
     - Taken over by the restart schedule (review of the restart): each restart takes the
       opposite selection of the one before, and the probe reads both terminals after it.
     - ``tests/logic/tb_cessa_ctrl.sv`` (restarts alternate their selection), the logic bench's
       recovery cases, and the unarmed half cycle at vrect 5 V on transistors
       (``make restart``, ``doc/restart.md``, at ae60302, before cd60c5a changed the logic)

Review of the first circuit
---------------------------

The landed first circuit was read as a design review reads it (every cell, the logic, the
whole-circuit and power benches, the open items) and run from a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With the logic as kit cells under the 0.1 pC charge tolerance of the clocked runs,
       cal_done rose near cycle 32 and flips ran back to back, so the power row was never
       measured.
     - blocker
     - The power bench runs its kit-cell logic at the default charge tolerance with a PWL clock
       that keeps a breakpoint at each end of every edge, and checks calibration at cycle 53
       and the count of flips before it prints a figure. On the extracted core at tt it reads
       196.3 nW (commit bb90423).
     - power (``power_nw`` by rail, idle power and energy per flip)
   * - L2
     - 5.64 V across the gate of the top-plate switch to vn at vrect 5 V, at all three corners.
       Between flips the off bottom-plate NMOS switches leak while their terminal sits a diode
       drop below ground, so each flip capacitor's bottom plate follows the low terminal. In d1
       the top plate closed first, lifting the whole floating harvester by the plate's 1.4 V
       offset through the plates' parasitics, and the low terminal dipped to -0.62 V.
     - serious
     - The phase generator closes the top plate of each d phase after its bottom plate, which
       took the low terminal's dip from -0.62 to -0.48 V. The worst figure then sat in the level
       shifter, whose latch-node capacitors had not reached the cell (5.637 V at tt); they are now
       in the cell and the drawn driver. The next limit was the top plate in the c phases, which
       rises above the terminal that the rectifier holds at vrect by the drop across its switch,
       while switch edges kick the floating harvester upwards. The top-plate switches are now
       150 um and each terminal has 11 pF to vss. ``signoff sim signoff/cessa.toml harvest
       --at vrect=5.0`` at commit 426eb04, extracted core, gives 5.409 V at tt, 5.350 V at
       ss_cold and 5.441 V at ff_hot, with the flipping coefficient at 0.710 to 0.712 and no
       missed crossing. The attempts are in ``doc/failures.md``.
     - gate_oxide (own row, vrect 5 V, every corner, extracted core)
   * - L3
     - ``sel`` was decoded from the state while every other output came from a flip-flop, so a
       restart from the probe could glitch it into the phase decode as d1 began.
     - serious
     - ``sel`` is a flip-flop output.
     - ``tests/logic/tb_cessa_ctrl.sv`` (sel settled before start and held through the flip),
       power (kit-cell logic)
   * - L4
     - Whole-circuit runs took 5 to 14 core-minutes and CI 26 to 45 minutes on 8 cores, with
       the drawn core, the model and the flow still to come.
     - serious
     - The clock's kit buffer moved into the kit-cell view as the clock tree's root (in the
       d_cosim view it drove only the input bridge). The harvest bench's preset run and
       measured run each cover one zero crossing from reset, of opposite polarities, with the
       drift gate scaled to what five flips would show. The charge tolerance went back to its default, since at 0.1 pC the
       solver left a bottom-plate switch half on in three of nine runs. A harvest point still
       takes about 7 core-minutes against 6: each run spends 47 s expanding the kit's device
       subcircuits and about 100 s on its flip's fourteen switching events
       (``doc/failures.md``).
     - CPU time of each bench in the closing runs
   * - L5
     - Reset released while the rectifier does not conduct, flip capacitors charged: restart
       flips at a fixed interval land at unrelated phases of the source and drain the flip
       capacitors, and no armed flip follows.
     - blocker
     - A restart schedule, reviewed before it was built (next section). It recovers from some
       of the cases, not all.
     - restart_charged, restart_empty, recovery (own rows, logic bench around the model),
       ``make restart`` on transistors (``doc/restart.md``)
   * - L6
     - The README said that the logic gates its clock and that ``make harvest`` runs three
       values of vrect. Neither was true.
     - minor
     - Both corrected.
     - README
   * - L7
     - The bootstrapped bottom-plate switch was written out six times in the switch network,
       and the bench conditions that several benches share lived in the harvest bench.
     - minor
     - One ``boost_switch`` subcircuit placed six times, as the layout draws it, and
       ``cessa/conditions.py`` for the clock, reset release and bench harvester.
     - cessa_core (LVS of the drawn ``boost_switch``), pytest
   * - L8
     - Over 20 mismatch samples at ss_cold the shortest gap between phases was -0.25 us, so two
       flip capacitors were connected at once.
     - serious
     - 4 um bias devices, and the phase generator's tails and loads hang on the bias core's own
       gate lines, so it has no mirror of its own and nothing in it floats between flips. Over
       the samples the phases run from 48.3 to 84.0 us and the gaps from 3.42 to 7.37 us
       (commit 8414948, schematic).
     - phase_*_mismatch (own rows, 20 samples at ss_cold and ff_hot), ``doc/mismatch.md``
   * - L9
     - The search leaves a one-sided residual of up to one LSB, so the trimmed offset had 6%
       margin (2.81 of 3 mV).
     - minor
     - The trim DAC adds half an LSB once the cal switch opens.
     - offset (``offset_trimmed_mv``), ``doc/mismatch.md``
   * - L10
     - At the crossings of the ranges (ss at 1.6 V and 0 C with low resistance and
       capacitance, ff at 1.6 V and 70 C with high), the gap between phases reached 2.90 and
       9.90 us against 3 to 8 us.
     - serious
     - Both detectors of a stage are the same device, six units against one.
     - ``make crossings``, ``doc/crossings.md``
   * - L11
     - The boosted gate's drive at the end of the longest phase at ff_hot and 70 C was not
       shown by any bench.
     - minor
     - None needed: 99.9% of the drive remains after 100 us.
     - boost_margin (own row, ff_hot, vrect 2 and 5 V)
   * - L12
     - With both rails up and ``off`` asserted, the boost loop of a bottom-plate switch also
       rests half on (gate near 0.6 V, mtg on). The initial operating point of the
       whole-circuit run at ff_hot and vrect 2 V found that state for one switch, which held
       the low terminal near ground, so the logic armed late and missed its flips.
     - serious
     - A second gate pull-down that needs only vdd makes off the only DC state (T1 below), so
       the whole-circuit runs no longer preset the gates.
     - power_up (own row, now at vrect 2 and 5 V), boost_off_op and boost_off_power (own rows),
       harvest at ff_hot and vrect 2 V

Review of the restart
---------------------

A reset released while the rectifier does not conduct (L5) needed a new restart, which changes
the control sequence, so the change was written up and reviewed before it was built by a
reviewer who had no part in it and read only the specification, the plan, the proposal and the
logic as it stood. While nothing conducts the comparator sees no event at all, so the logic has
neither the source phase nor the harvester's polarity, and every restart is a blind flip. The
proposal fires restarts 17/16, 7/4 and 3/2 half periods apart, then every 17/16, each of the
opposite selection, and reads both terminals after each, so that one of the first three lands
near the right phase and the later ones pump the harvester. The reviewer checked it with a
behavioural model of their own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The coverage claim held for one harvester polarity only. At 3.3 V, a reset 60 degrees
       after an unflipped crossing of the other polarity wastes two restarts that take cf1
       from 2.56 to 1.51 V, and the third lands a degree before the conduction it would have
       started. At 5 V with the capacitors charged, 7 of 12 phases over both polarities fail
       in the reviewer's model.
     - serious
     - The claim is withdrawn. The logic bench sweeps both polarities, since its harvester
       flips in steady state until the reset is released, and the misses are printed.
     - restart_charged (own row), ``signoff/pending``
   * - S2
     - The 3H/2 restart fires at timer 1117, where the probe shows the other terminal, so
       ``sel`` would change on the edge that raises ``start``.
     - serious
     - The probe hands ``sel`` back to ``held_sel`` on the cycle before a restart.
     - ``tests/logic/tb_cessa_ctrl.sv`` (restarts alternate their selection), logic bench
   * - S3
     - At 15 Hz the 1092-cycle half period wraps in a 10-bit register to 68, and restarts then
       follow every armed flip 72 cycles later.
     - serious
     - The half period is kept in pairs of cycles, so 10 bits reach 2046 cycles. A measurement
       below 5/8 of the present half period is dropped, since an early flip after a
       disturbance once set a 16 ms period at 15 Hz in the model and every later restart ran
       at that rate.
     - logic bench at 15 Hz (every crossing flipped, unarmed half cycle)
   * - S4
     - The schedule counts the default 22 Hz half period until two armed flips measure it, so
       at 15 and 30 Hz its phase steps fall elsewhere and many restart cases fail.
     - serious
     - The datasheet states 22 Hz as the frequency at which restart is held. The cases at 15
       and 30 Hz stay in the bench and are printed.
     - restart_other_frequencies (stretch row), ``doc/datasheet.md``
   * - S5
     - A conduction that starts up to 18 cycles before the limit, while the probe reads the
       other terminal, gets a blind flip at its onset.
     - minor
     - The restart is held off while the probe reads low, until its dwell ends and it arms.
     - logic bench
   * - S6
     - A comparator across vp and vn, proposed as the way to the source phase, sees no edge
       after a missed flip, since the harvester then keeps one sign (0.6 to 3.6 V at vrect
       3.3 V) for about four periods.
     - serious
     - Dropped. The source phase needs a slope detector or a level referred to vrect, which is
       a new block and was not built.
     - ``signoff/pending`` (restart rows)
   * - S7
     - The change takes the logic to 40 flip-flops, the whole of its budget.
     - minor
     - Accepted. The power row holds with every flip-flop clocked.
     - power

With the change, the logic bench around the model misses 1 of 36 charged restarts at 22 Hz
(5 V, released at a crossing), 14 of 36 empty ones (every phase at 5 V, two at 3.3 V) and 1 of
4 recoveries (a wrong polarity at 5 V) at tt (``signoff sim signoff/cessa.toml logic`` at
8946deb, the parameters extracted at tt). At ff_hot it misses 3 charged restarts. The logic
before the change missed 3, 17 and 2 of them at tt (the same bench on the logic of commit
1968054, with the parameters then extracted at tt). Meeting every case needs the source
phase while nothing conducts, and those rows stay in ``signoff/pending``.

Review of the landed tree
-------------------------

The landed tree of commit 01bb652 was read again (every cell, the layout script, the model, the
logic and their benches) and run from a clean clone. It found ways the silicon could fail that no
bench showed, and binding figures whose evidence was not what their row says.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With vdd up while vhv is still low, neither ``off`` nor the cascoded pull-down holds a
       bottom-plate gate, and the boost loop has a second stable state with the switch on
       (g at 1.11 V at ss_cold to 1.58 V at ff_hot). The whole-circuit runs hid it by starting
       with the gates at 0 V.
     - serious
     - A second gate pull-down from vdd alone: mhp and mhn invert ``on`` into h, and mvd under
       the cascode mvc sinks about 40 uA against the loop's 12 uA at ff, 70 C. The
       whole-circuit, model-flip and calibration decks no longer preset the gates.
     - boost_off_op (own row, from the half-on state with vhv up and at 0 V, ss_cold and
       ff_hot, vrect 2 and 5 V), boost_off_power (own row, vhv ramping 1 us and 1 ms after
       vdd), harvest at every point without the preset
   * - T2
     - In each conduction window the input device pulls ``ntrim`` to -0.13 V at ff_hot, so
       1.8 V devices of the trim DAC and the comparator saw up to 2.08 V. The gate-oxide row
       covered only the 5 V devices.
     - serious
     - The DAC's switches sit at the units' sources and the comparator's first output PMOS is a
       5 V device. The run then found 1.8 V nodes kicked past the rails by fast edges: the late
       detector node of the phase generator (a slower ramp reset) and the inverters behind the
       logic's trim bits and sel (35 fF on each output).
     - oxide_1v8 (own row, every 1.8 V device in the whole-circuit runs, kit cells included,
       every corner and vrect): met at tt and ss_cold; at ff_hot vdd is the limit itself and
       edge overshoot passes it, so the row stands in ``signoff/pending``
   * - T3
     - No row held the harvester terminals and flip-capacitor plates inside the ports' range,
       and top plates went up to 0.50 V above vhv (tt, vrect 3.3 V), where the top switch's
       drain-well junction conducts.
     - serious
     - A slow off pull-up in the driver, the bottom plate of a c phase closing behind its top
       plate, and 300 um top-plate switches (``doc/failures.md``).
     - pin_range (own row, every whole-circuit run): met at eight of the nine points; 0.398 V
       at ss_cold and vrect 5 V stands in ``signoff/pending``
   * - T4
     - The logic waited for ``done`` without limit, so a lost ``done`` would hold a flip
       capacitor across the harvester for ever.
     - serious
     - A flip that returns no ``done`` within 32 cycles (977 us, against at most 0.63 ms for
       the longest flip over mismatch at ss_cold) is ended, the phase generator resets with
       ``start`` low, and the probe reads the polarity again.
     - ``tests/logic/tb_cessa_ctrl.sv`` (done never comes), the logic bench's watchdog cases
       around the model (the chain stalled in d2), logic_steady
   * - T5
     - With a light load the flips pump vrect past 5 V while ``rst_n`` is high.
     - serious
     - None in the IP. The power chip must clamp vrect or hold ``rst_n`` low before it passes
       5 V (datasheet, ports).
     - ``make noload`` (model, tt): from 5 V, 5.5 V after 2.7 s, 6 V after 6.2 s, 7.59 V at
       most after 49 s
   * - T6
     - The power figure was idle power from two windows plus twice one flip's energy, not the
       mean over a source period.
     - serious
     - The power bench measures one whole source period at steady state: the analog blocks
       with the RTL in d_cosim, then the kit-cell logic on transistors fed that run's cmp and
       done. The replay holds every input change and each flip until the logic can arm, and
       charges the quiet cycles left out at a measured quiet cycle. At tt the analog part
       reads 167.4 nW from vdd and 8.1 nW from vhv, with the logic calibrated at cycle 53 on
       the RTL and the kit cells and both flips after their crossings (clean-clone run of
       5ce1750); the logic's share is withdrawn (T13).
     - power (``power_nw`` by part and rail, ``idle_power_nw``, ``flip_energy_nj``)
   * - T7
     - Each sample's trim search and its trip ramps ran in separate ngspice runs, and nothing
       showed that both drew the same mismatch.
     - minor
     - One run a sample: the logic searches in d_cosim, then the bench takes the trim lines and
       ramps the input at the code found and at mid-code.
     - offset (``offset_trimmed_mv``, ``offset_untrimmed_mv``)
   * - T8
     - The logic bench read parameters extracted at tt, though the comparator's threshold and
       delay, the phases and the diode law move with the corner.
     - serious
     - The bench extracts its parameters at its own corner.
     - logic_steady and the restart rows at tt, ss_cold and ff_hot
   * - T9
     - A switch that carried no current entered the model as 1 GOhm without a message, and the
       bridge's PMOS was read at the corner's vrect and reused near 0.67 V.
     - minor
     - Only the switches meant to be open may read open, and the PMOS is read at twenty levels
       of vrect.
     - ``tests/test_model_params.py``, model bench
   * - T10
     - Figures named runs that had not made them, and several documents said "on this
       revision" or "still to come" of runs done since.
     - minor
     - Each figure names its run and view.
     - README, ``doc/datasheet.md``, this review
   * - T11
     - On a fresh clone ``make harvest`` stopped at once for want of the drawn core, and so did
       ``make crossings``.
     - minor
     - Every target that simulates builds the logic and the layout it needs.
     - the README's commands run on a fresh clone
   * - T12
     - The run-cost row quoted 61 minutes and 260 CPU-minutes from a loaded machine, while a
       clean clone of the same tree took 27 minutes and 113 CPU-minutes.
     - minor
     - The budgets stand. The power bench replays the kit-cell logic with its models cut to
       the bins it uses, and the harvest, model and logic benches fit their budgets.
     - the clean-clone ``.ci/run`` of 5ce1750: 28.3 minutes on 8 cores and 138 CPU-minutes in
       all, a harvest point at most 3.5 minutes, the power run 13.1 CPU-minutes
   * - T13
     - The kit-cell replay gave the logic 25.2 nW at tt, below the netlist's own leakage.
     - serious
     - The logic's share, the total, idle power and energy a flip are withdrawn; cause not
       traced.
     - README and datasheet power rows
