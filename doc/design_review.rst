Design review
=============

The plan was reviewed before design work by reading and hand calculation, and
a second reading of the plan against the specification followed. The table
keeps each failing case that was found, its severity, the fix, and the test or
run that covers it now. A fix that waits for a part not built yet says so, and
that part stands in ``signoff/pending``.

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
     - trim bench, row trim_range at tt, ss and ff. The ff, -20 C crossing
       has not been run yet.
   * - 2
     - Rounding cell shifts the trim the wrong way for one code polarity,
       and the search keeps the code next to the nearest.
     - serious
     - A set bit steers into x and raises the output; a trial bit is kept
       when the output reads below vcm; the half unit sits on out1 during
       the search and on x after it.
     - trim bench prints step_mv and rounding_mv, and the project's row
       rounding_polarity holds their ratio between 0.35 and 0.65 at every
       corner. Calibrate cases with the offset placed at k + 0.3 and
       k + 0.7 steps are not built yet.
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
     - macro bench prints gate_max_v. The datasheet is not built yet.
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
     - CI run time, printed by each run. The faults are not built yet.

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
     - A configuration of kind analog for ota_core holds those rows on the
       extracted netlist at the same limits.
     - Not built yet: the layout and that configuration are pending.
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
       with Cc and Rz around it, fitted from the DC transfer runs.
     - Not built yet: the model is pending with this rule.
