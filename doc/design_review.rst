Design review
=============

The plan was reviewed before design work by reading and hand calculation, and
a second reading of the plan against the specification followed. The table
keeps each failing case that was found, its severity, the fix, and the test or
run that covers it now. A fix that waits for a part not built yet says so; a
part of the specification that is not built yet stands in
``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Trim range below 15 mV at slow-cold, because gm1 rises in the cold
       and the step falls.
     - serious
     - DAC unit sized at the cold corner; range counted on the shorter
       side, 31 codes up from mid-scale.
     - trim bench, row trim_range at tt, ss and ff, and at the crossings of
       ``make crossings`` (ff at -20 C among them), recorded in Long runs.
   * - 2
     - Rounding cell shifts the trim the wrong way for one code polarity,
       and the search keeps the code next to the nearest.
     - serious
     - A set bit steers into x and raises the output; a trial bit is kept
       when the output reads below vcm; the half unit sits on out1 during
       the search and on x after it.
     - trim bench prints step_mv and rounding_mv, and the project's row
       rounding_polarity holds their ratio between 0.35 and 0.65 at every
       corner. The rounding bench places the offset at k + 0.3 and k + 0.7
       steps at the mid-scale carry (k = 31) through the fitted model, and
       rows rounding_nearest_low and rounding_nearest_high require the
       nearest code at every corner in CI.
   * - 3
     - Charge left on a floating inn at the settle-to-decide edge is
       integrated with the offset.
     - serious
     - Make-before-break on inn, written into the state table: S_cn closes
       in the fourth settle cycle and S_fb opens at the start of decide.
     - calibrate bench prints inn_step_mv, the largest inn excursion in the
       20 ns after each such edge. It read 21.5 mV at tt (``make cal-mc
       SEEDS=2``, schematic), and the waveform of seed 1 shows a pulse of
       under 1 ns while the two gates of the S_fb transmission gate turn off
       about 1 ns apart, then inn back within 0.01 mV of vcm 4 ns after the
       edge, held there by S_cn. The project's row make_before_break holds
       the overlap at the switch gates to at least 50 ns, every seed and
       corner; rows offset_trimmed at tt, ss and ff.
   * - 4
     - StrongARM kickback on out and vcm sets a systematic offset.
     - serious
     - Continuously biased preamplifier in front of the latch, and a local
       cap_cmim on vcm.
     - latch bench at every corner, printing the input-referred offset with
       kickback and the kick on out and vcm; the project's rows latch_offset
       and latch_kick hold them. The waveform at tt, read from the latch
       bench with nbias from bias_mirror, shows about 1 mV of common-mode
       kick on out and vcm at each strobe edge (down at the rise, up at the
       fall), of which 0.3 to 0.4 mV is differential, of opposite sign at
       rise and fall, and back within 0.08 mV of its level before the edge
       by the next edge.
   * - 5
     - Thick-oxide flicker of a pair sized for gain alone breaks the noise
       row.
     - serious
     - Flicker step in the sizing order: the pair is 80 um by 1.2 um.
     - noise bench at every corner prints the op-amp's own share
       (opamp_nv) and the pair's (pair_nv) beside the total.
   * - 6
     - With + on the diode-side gate the loop is positive.
     - minor
     - + drives the pair device on out1.
     - openloop bench, row loop_sign.
   * - 7
     - Gates of the shifters and latch see 3.6 V at ff.
     - minor
     - Rated lengths for those devices; range kept; exposure listed in the
       datasheet.
     - macro bench prints gate_max_v, and the datasheet lists the
       exposure at ff.
   * - 8
     - A 15 MHz GBW floor breaks the integration gain and loop gain claims.
     - minor
     - Floor raised to 16 MHz.
     - openloop bench, row unity_gain_frequency (20 MHz at every corner);
       loop bench prints loop_100khz_db.
   * - 9
     - Planted faults left out of the CI time.
     - minor
     - Faults aim at the short benches.
     - Each bench's time is printed by the CI run. Five faults run in CI:
       one on a short thd bench, one on the rules bench, one on model_fit,
       two on the logic and rounding benches (210 s in the CI run of
       37ad5d5).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The low edge of the input range read from a 6 dB gain drop passes
       with the tail out of saturation, because the gain rises there.
     - serious
     - The low edge is the common mode at which the tail's VDS equals its
       saturation voltage; the 6 dB criterion serves the high edge alone.
       Seen in simulation: the gain did not drop down to 0.85 V.
     - inputrange bench, row input_range_low, at 3.0 V and -20 C at every
       process corner.
   * - 11
     - Rows required on the extracted core are held on schematics only, and
       the CI budget leaves out their runs.
     - serious
     - ota_core is drawn, and it is the listed cell of the macro's
       configuration with its layout and capacitance extraction, so every
       locked row runs on the extracted core at the same limits. A
       configuration of kind analog for ota_core alone holds its DRC, LVS,
       extraction and open-loop gain.
     - signoff/sibling_ota.toml and signoff/ota_core.toml in CI (see
       finding 19).
   * - 12
     - No block gives the make-before-break that the decide edge needs,
       since the state table switched both lines on one edge.
     - serious
     - The overlap is in the state table, as in finding 3.
     - As finding 3.
   * - 13
     - A static output nonlinearity behind two poles cannot match the
       Miller amplifier's THD: the modelled HD2 comes out about 32 dB high.
     - serious
     - The model puts gm1 into an out1 node and a nonlinear second stage
       with Cc and Rz around it, fitted from the DC transfer runs. The
       100 kHz HD2 of the core comes from gm1 moving with the input common
       mode, so the model carries that term too; without it the model read
       -94 dBc against the core's -72.7 dBc at tt.
     - model bench, row model_agreement at every corner in CI.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The drawn core adds capacitance on x, out1 and out, and the phase
       margin was 60.5 deg at ff on the schematic with its estimated wire
       loads.
     - serious
     - The estimated wire loads left the three leaf schematics once the
       core was drawn; the margin is judged on the extraction. Rz and Cc
       kept their values, since the extracted core keeps more than 7 deg
       over the limit.
     - loop bench, row phase_margin, on the extracted core at every corner
       in CI. ``signoff sim signoff/sibling_ota.toml loop --corner X`` on
       the extraction read 63.4, 64.4 and 62.3 deg at tt, ss and ff, and
       ``make crossings`` 60.1 deg or more at every crossing (ff at -20 C).
   * - 15
     - Sizing comments stated gm/ID about 12 and gm1 0.37 mS in stage 1, and
       2.5 uA in the bias branches, against the simulated operating point.
     - minor
     - Every leaf cell's sizing comments state the simulated tt figures.
       The operating_point bench prints gm1, gds of pair and mirror, and
       A1 = gm1/(gds2 + gds4) beside stage 1's simulated gain.
     - ``make records`` (schematic, three corners), row stage1_hand_gain of
       tb/records.toml: hand over simulated 1.000 to 1.001, recorded in
       Long runs.
   * - 16
     - The trim DAC's cascodes left saturation (25 mV across the MSB
       cascode at ff), so the cascoded bias was not cascoded.
     - serious
     - pcas diode 4 um by 4 um in place of 2 um by 8 um (see Design
       failures).
     - trim bench prints cascode_vsd_min_v and source_vsd_min_v over codes
       0, 32, 33 and 63; the project's rows dac_cascode_headroom and
       dac_source_headroom hold both at 0.25 V or more at every corner in
       CI, and ``make crossings`` ran them at the crossings.
   * - 17
     - The macro bench was CI's critical path (about 690 s a corner),
       because the running clock keeps the time step short through the
       whole sine.
     - minor
     - The sine settles for one period before the record, not four, and
       the coherent record holds two periods of 4096 points, not four
       (the thd bench keeps four). The bench prints settle_drift_mv, the
       change of the output from the first recorded period to the second.
       The calibrate bench stops at 9 us, 1.7 us after the code is fixed.
     - Row macro_settling holds the drift to 0.08 mV at every corner in
       CI. At tt on the extracted core the drift read 0.0034 mV, and THD
       -72.69 dBc, power 1.730 mW and amplitude 1.5957 Vpp were the same
       with two recorded periods as with four.
   * - 18
     - The noise row in the README was read as the op-amp's noise, but it
       is referred to the column source and holds the 10 kOhm source and
       the divider.
     - minor
     - The README says so beside the figure, with the op-amp's own share.
     - ``make records``, noise_shares bench (schematic): op-amp share 12.96
       to 15.2 nV/rtHz over ss, tt and ff.
   * - 19
     - With the core extracted flat, its devices are renumbered, and any
       bench that probes a device inside the core fails, which voids the
       run.
     - serious
     - Benches in CI probe nets only: the inputrange bench reads its low
       edge from a replica tail in the bench, biased from nbias with its
       drain on the core's tail net; the noise bench prints the total only.
       The device breakdowns are schematic records (``make records``).
     - Every bench of signoff/sibling_ota.toml runs on the extraction in CI.
   * - 20
     - The kit's deck leaves LU.b and the space beside wide metal to the
       project, and a layout could pass DRC with both broken.
     - serious
     - tools/layout_rules.py measures both on the GDS. Its rules bench
       runs in the macro's configuration, whose rows hold LU.b at 20 um,
       the violations at 0 and the margin at 0 um or more. The
       configuration of kind analog refuses it, because a command bench
       there must read the simulated netlist.
     - tests/layout_rules.test on the GDS cases of tests/cases/rules, inside
       and outside each of the four spaces and an N+ strip tied at one end;
       rows latch_up_tie_distance, wide_metal_space and wide_metal_margin
       in CI.
   * - 21
     - A patch to a leaf schematic of the core changes nothing that CI
       simulates once the core runs from its layout.
     - serious
     - One fault patches the layout script (the ring around m7 drawn in
       metal1 alone, no tie near the second stage), caught by row
       latch_up_tie_distance. One patches feedback_network, which stays
       schematic (one R1 unit left out, gain 2.33), caught by row
       thd_amplitude.
     - faults check of signoff/sibling_ota.toml in CI.
   * - 22
     - The drawn core's DRC, LVS and extraction, if run after the macro's
       configuration, lengthen CI past its 30 minutes.
     - minor
     - ``make signoff`` starts every configuration at once, the analog ones
       with two threads, and prints each bench's wall time after the logs.
     - The CI run of commit 37ad5d5 in the README: 1,504 s on eight cores,
       the drawn core's configuration done in 27 s beside the
       simulations, with each bench's time printed.

Model and calibration records
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A circuit slip that moves the op-amp is followed by the refitted
       model, so the model's agreement with the transistors cannot catch it.
     - serious
     - The model's planted fault (bias_mirror's nbias diode twice as wide,
       which takes the fitted unity-gain frequency to about 13.3 MHz) is
       aimed at the project's row model_ugf, which holds the fitted
       unity-gain frequency at 16 MHz, the floor that the decide window's
       integration gain needs. The locked 10 MHz row on the core does not
       catch it.
     - faults check of signoff/sibling_ota.toml in CI, fault
       bias_nbias_diode_wide.
   * - 24
     - A decide window that takes the output near a rail kicks nbias
       through the gate-drain capacitance of the output sink. Behind the
       50 kOhm bias filter the kick outlasted the settle phase, and nbias
       also sets the first stage's tail and the DAC's unit current, so the
       next trial was judged against a trim of the wrong size: -14 mV
       placed in series with S_cp left 0.55 mV at tt, against the 0.6 mV
       limit.
     - serious
     - The bias filter's resistor is 5 kOhm, so the kick decays within the
       first settle cycle; the same case leaves 0.02 mV.
     - ``make cal-wide`` at tt, ss and ff, -14 and +14 mV on transistors,
       recorded in Long runs. Not in CI: it needs a netlist of the macro
       with a source in series with S_cp, and two whole-macro runs a
       corner. The calibrate bench in CI runs 10 mismatch seeds a corner,
       whose offsets are far smaller.
   * - 25
     - The model's second stage, an open-circuit curve behind ro2 held
       inside the rails, could source or sink only about 70 uA where the
       transistors sink 438 uA and source milliamperes, so after a wide
       decide window the model recovered slowly and the sweep through it
       kept codes up to 10 from the nearest.
     - serious
     - The second stage is the output device's current: the fitted curve in
       its range, the square law beyond it, a fitted sink, each fading at
       its rail; out1 stays between the tail node and avdd.
     - ``make cal-sweep`` at tt, ss and ff, recorded in Long runs; the
       rounding rows in CI run through the same model.
   * - 26
     - Calibrations run one after another in one ngspice process, with a
       reset between them, lost their first decision about once in a
       hundred; the Verilator shim that d_cosim loads keeps state across a
       reset.
     - moderate
     - Every calibration through the model is the only analysis of its
       own ngspice process.
     - the rounding bench in CI and ``make cal-sweep`` run this way.

Work beyond the specification
-----------------------------

The plan of the work after the specification (every leaf drawn, power-down,
the rows that a SAR converter's designer reads first, and the assembled
macro) was reviewed by reading the specification, the plan, the project and
the sign-off command's help, and the landed core, model, records and
datasheet were read again after it. Findings 27 to 30 and 37 concern the
power-down mode and the ADC-driver rows.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - In power-down, nbias pulled to vss still joins the bias pin to the
       pull-down through the 5 kOhm filter, which sinks the whole 10 uA; an
       opened pin leaves a bench's ideal 10 uA source nowhere to go.
     - serious
     - A series switch opens the pin ahead of the diode and the filter, and
       the power-down benches feed ibias from a kit PMOS mirror off avdd.
     - powerdown bench (the whole macro, ibias from a kit PMOS mirror off
       avdd, the logic as routed transistors), row powerdown_current at
       every corner; powerdown_analog bench (the op-amp fixture entering
       power-down), row powerdown_analog_current at every corner, and the
       fault stage2_out1_pullup_missing, which it catches.
   * - 28
     - The logic in d_cosim draws nothing from dvdd, so a power-down
       current row would miss the clocked logic's 10 uA.
     - serious
     - The clock stops at an integrated clock gate in power-down, and the
       logic's share comes from the flow's netlist as transistors.
     - powerdown bench with the routed block from ``make logic-netlist``
       as the kit's transistors, row powerdown_current at every corner. It
       found the logic's leakage at ff and 85 C, 2.8 uA, past the whole
       row: see Design failures, Power-down current at ff.
   * - 29
     - Power-down straight from the pin can unbias the latch before the
       last strobe, and a wake decides its first bit before pbias returns.
     - serious
     - The logic owns pd, stops the search before it raises the analog
       power-down, and restarts a search only 64 cycles after a wake or a
       reset released in power-down.
     - logic bench: pd on every cycle from the reset release to past done,
       early and late in the cycle, pulses shorter than the synchroniser,
       a long power-down and one that ends as the analog goes down, a reset
       released in power-down and one pulled in power-down; restart delay
       64 cycles; the reset test holds a copy with pd high from power-up.
       Fault cal_sar_restart_at_once. wake bench at every corner, rows
       wake_time, wake_code_kept and wake_done_kept.
   * - 30
     - A drift row on the macro cannot keep one mismatch sample and its
       code across temperatures.
     - serious
     - A search by .op at 27 C on the op-amp fixture, then .op at -20 and
       85 C on the same netlist, and 27 C read again at the end.
     - drift bench, rows offset_drift_cold, offset_drift_hot,
       offset_drift_reread and offset_drift_temperature, 10 seeds at tt.
   * - 31
     - The trimmed offset's row judged one side only: its figure is signed
       and its limit had only a maximum, so a negative offset of any size
       passed the row that names a magnitude. The worst trimmed offset was
       -0.318 mV (ff, sample 9), not the 0.269 mV then printed.
     - serious
     - The locked row offset_trimmed has min = -0.6 beside max = 0.6. The
       datasheet picks the worst of a two-sided row as the value farthest
       from the middle of its limits.
     - calibrate bench, row offset_trimmed, 10 seeds at tt, ss and ff in
       CI; the worst of the CI run is in the README.
   * - 32
     - The datasheet and its records cited runs at "58f7bd3-dirty", a tree
       that cannot be checked out again.
     - moderate
     - ``make cal-mc``, ``make crossings`` and ``make records`` refuse a
       tree with uncommitted changes outside doc/records and name the
       commit alone.
     - The three records in doc/records, rerun from a committed tree and
       named in the datasheet.
   * - 33
     - With six more drawn blocks to extract and check, CI would pass its
       30 minutes: the inputrange bench took 711 to 783 s a corner for
       about 130 .ac runs, each calibrate sample 367 to 525 s, and the
       macro bench 1,144 to 1,210 s a corner.
     - serious
     - The logic's bridge senses the clock at its pin, where a buffer that
       loaded nothing analog took half of every co-simulation's time steps;
       the open-loop gain against the common mode comes from one .dc sweep
       made at three output levels, checked against one .ac run; the
       drawn blocks' own configurations run beside the macro's with one
       thread each, and each configuration's and bench's time is printed.
       See Design failures, CI time.
     - The CI run of commit bb8e556: 1,027 s on eight cores, each
       configuration's and bench's time printed.
   * - 34
     - The datasheet printed the lowest input common mode as 0.916375 V and
       gave "tt" as the corner of the Icarus, flow and rules rows.
     - minor
     - Every figure to four significant digits; those rows say "no corner
       (Icarus)", "slow and fast" and "no corner (one layout)".
     - ``make datasheet`` in CI.
   * - 35
     - The two decks of ``make cal-wide`` were one deck twice, differing
       only in the placed offset.
     - minor
     - One deck, tb/calwide/wide.sp, with the offset as a parameter that
       the make target sets to -14 and +14 mV.
     - ``make cal-wide``.
   * - 36
     - The model's rb and cb branch looked inert, with cb = 0.
     - minor
     - The branch is fitted from the output admittance at every corner
       (rb 5.2 to 5.6 kOhm, cb 9.0 to 9.9 pF at ss, tt and ff), and the
       card carries the fit; its defaults are now the fit at tt, so a card
       without them still carries it.
     - model_fit bench at every corner in CI, which prints rb_kohm and
       cb_pf; tests/model.test recovers a known branch from its
       admittance.
   * - 37
     - The new rows would take CI past 30 minutes: a wake row with seeds at
       three corners and a drift row on the whole macro would add 40 to 60
       calibrations.
     - serious
     - The wake row takes one calibration a corner; drift runs by .op on
       the op-amp fixture; the new faults aim at short benches (the out1
       pull-up at the analog power-down bench, the restart at the Icarus
       bench); the whole-macro power-down run with the logic as transistors
       was timed before it entered CI, at 4 to 5 minutes a corner with
       three corners side by side.
     - CI time, recorded: the CI runs of commits bd7aaba and 38fbed7 took
       1,878 and 2,056 s on eight cores, past the 30 minutes. With the
       power-down and wake rows in a configuration of their own, run beside
       the macro's, the CI run of commit eee0ecb took 1,786 s; see Design
       failures, CI time with the power-down and ADC-driver rows.

Review of the drawn leaves
--------------------------

The drawn leaves, their benches and the long runs were read again once every
analog block ran from its extraction, and a new user's first run was tried
in a shell without the kit's environment.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - The bias mirror's headroom bench typed its own copies of a DAC unit
       source, cascode and switch, of the stage-1 mirror device and of half
       the tail, so a change of size in the trim DAC or stage 1 never
       reached the row pcas_headroom.
     - serious
     - The bench runs the drawn bias mirror into the trim DAC and stage 1
       from their xschem netlists, with code 1 and the rounding cell on
       out1, so that unit 0 alone goes into x, and reads the VSD of that
       unit's source and cascode inside the DAC. The row and its limit are
       unchanged.
     - ``signoff run signoff/bias_mirror.toml``. At commit 645fcfe the
       smaller VSD read 0.3297, 0.3020 and 0.3604 V at tt, ss and ff
       (extracted mirror, schematic DAC and stage 1), against 0.3298,
       0.3021 and 0.3636 V from the typed copies at commit 3f80b92. x sits 19 to 23 mV
       higher than under the half tail, which ran high, so at ff the
       cascode (0.3604 V) is now the smaller of the two.
   * - 39
     - In a shell without PDK_ROOT, ``make sim CORNER=tt`` stopped inside
       the netlister with the Tcl error "no such variable".
     - minor
     - The Makefile takes PDK_ROOT from the environment, defaults to
       /opt/pdk and exports it. Every goal other than those known to run
       without the kit stops at once, with one line that names the missing
       ihp-sg13g2 folder, when the kit is not there.
     - tests/kit.test in ``make unit``: make with PDK_ROOT at a made-up
       nokit folder fails with that one line, and ``make -n sim CORNER=tt``
       without PDK_ROOT takes /opt/pdk.
   * - 40
     - Magic gives each rppd body a node of its own, which the extraction
       holds at 1e15 Ohm, so the body's capacitance to the substrate loads
       neither end, and no figure had measured what that leaves out.
     - moderate
     - ``make rppd-split`` moves each body's capacitance half onto each end
       of its resistor in the extractions of feedback_network, ota_core,
       bias_mirror and sampling_latch (scripts/rppd_split.tcl, which takes
       the body of each resistor from Magic's own .ext file), and runs the
       loop and THD benches at tt on both.
     - The record doc/records/rppd_split.txt (commit a3a4bda, every block
       extracted): about 206 fF moved, of which 99 fF in the feedback
       network and 100 fF in the latch's loads. The phase margin fell
       from 70.05 to 68.76 degrees, more than half a degree, and THD stayed
       at -75.98 dBc. The difference stands in signoff/pending as a tool
       row, and the datasheet gives both. tests/rppd_split.test checks the
       split on a small case.
   * - 41
     - The latch's offset with kickback was met without mismatch only,
       against a budget of 2 mV sigma.
     - moderate
     - ``make latch-mc`` runs the latch's own bench on its extraction at tt
       over 20 mismatch seeds and records each offset, the sample standard
       deviation and the worst; the datasheet reads the record and fails
       without it.
     - The record doc/records/latch_mc_tt.txt (commit a3a4bda, the latch's
       tail at one unit): sigma 1.481 mV, worst 3.148 mV (seed 10), mean
       0.028 mV.
   * - 42
     - The record of the calibration through the model came from commit
       58f7bd3, where only the core was drawn, and ``make cal-sweep`` left
       its table uncommitted in build/.
     - minor
     - ``make cal-sweep`` refuses a tree with uncommitted changes and
       writes its table, the netlist that ran and its wall time to
       doc/records/cal_sweep_CORNER.txt. tb/calsweep/sweep.toml includes
       the macro's configuration, so every block that the sweep runs
       (the core, the bias mirror, the feedback network, the latch, the
       input switches and the kit's buffers) comes from its layout.
       SWEEP_JOBS sets how many points run at once.
     - The records doc/records/cal_sweep_tt.txt, cal_sweep_ss.txt and
       cal_sweep_ff.txt (``make cal-sweep CORNER=...`` at commit a3a4bda,
       the compact core with its mirrors at one unit, model fitted from
       every block extracted): the nearest code kept at 296, 296 and 299 of
       301 offsets, every miss within 0.04 step of a tie, the worst offset
       left 0.295, 0.271 and 0.325 mV, in 366 to 396 s a corner.
   * - 43
     - The drawn core's floorplan left a quarter of its 34,703 um2 box
       empty, ran nbias beside out (44 fF between them in the extraction)
       and put its pins where no neighbour of the assembly sits.
     - moderate
     - The core is one row on its vss rail: stage 1, the trim DAC, and
       stage 2 as a column (sink, Cc with Rz, output device), in a box of
       242.1 by 110.35 um (26,716 um2). nbias runs along the core's foot.
       Each of M7's drain strips keeps one contact, at the end where it is
       carried to its out strap, and the vss source straps cover the rows'
       gates (Design failures, out to nbias above its budget). inp and inn
       are on the west edge, out on the east edge, the bias and DAC gate
       lines and pdb on the south edge.
     - ``make pex`` prints the core's capacitance from its extraction and
       stops when out to a bias net passes 5 fF or a net is missing: out to
       nbias 4.02 fF, to pbias and pcas none, at commit 5453d12.
       ``signoff run signoff/ota_core.toml`` in CI (DRC, LVS, extraction,
       open-loop gain).
   * - 44
     - The NMOS that mirror the bias were not one unit (3 um legs in the
       bias mirror against 12 um fingers in the tail, the stage-2 sink and
       the latch tail), so the kit's width-dependent threshold moved the
       mirrored currents by 8 to 25 %.
     - serious
     - Every NMOS on nbias is fingers of 4 um by 1 um and every ratio a
       finger count: the diode 3, each leg 1, the power-down device on
       nbias 1, the tail 18, the stage-2 sink 120, the latch tail 3. The
       bias mirror interdigitates diode, legs and the power-down device
       between dummies, and the PMOS that mirror pbias end their rows in
       dummies. The legs carry 3.96 uA at tt (their drains sit 1.7 V above
       the diode's), so MP1 and MP2 grew to 29 units and MP3 to 4.4 um
       (Design failures, Unit legs above their ratio).
     - ``make records``: the tail, stage-2 and latch-tail currents at the
       three corners from the schematic's operating point, with the
       extraction's avdd current beside them, in the datasheet's
       operating-point table. ``signoff run`` of bias_mirror.toml and
       sampling_latch.toml in CI; the fault bias_nbias_diode_wide (the
       diode at six fingers) in the faults check.
   * - 45
     - The phase margin at ff, 61.2 to 61.8 degrees, was under the plan's
       budget of 65.
     - minor
     - Rz lengthened from 2.8 to 8 um (about 1 kOhm), which puts its zero
       in the left half-plane ahead of the output pole; Cc stays 3 pF
       (Design failures, Phase margin under the plan's budget at ff).
     - loop and openloop benches in CI at every corner: 67.40 degrees at
       ff and 24.3 MHz at ss on the compact core (commit 6466f88, loop and
       openloop at ff and ss).
   * - 46
     - The datasheet gave no source impedance for vcm, which carries the
       feedback network's current, and no order of rst_n against avdd and
       ibias.
     - serious
     - Stated in the datasheet's ports table and start-up paragraph.
     - No bench (a condition of use).
