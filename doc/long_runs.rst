Long runs
=========

These runs are too long for CI and are started by hand. Each record names its
command, the commit and the netlists that it ran.

Offset before and after trim
----------------------------

``make cal-mc SEEDS=20 CORNER=tt`` at commit 7b9af93 on 2026-12-26, on the
compact core with its mirrors at one unit, with every analog block and the
kit's buffers extracted (capacitance), on eight threads. Each seed is one
mismatch sample of the whole macro: start-up calibration in ngspice with
cal_sar in d_cosim. Before is the offset at mid-scale, after is the offset at
the kept code, both read by the calibrate bench. The table is
doc/records/cal_mc_tt.txt, which the datasheet plots.

.. code-block:: text

   run                       before_mv   after_mv   cycles
   tt_sample_1                   0.628      0.047       63
   tt_sample_2                   3.778      0.012       63
   tt_sample_3                   0.085      0.085       63
   tt_sample_4                   1.081     -0.039       63
   tt_sample_5                   1.533     -0.116       63
   tt_sample_6                   0.355     -0.290       63
   tt_sample_7                  -0.174     -0.174       63
   tt_sample_8                   1.099     -0.042       63
   tt_sample_9                  -0.039     -0.039       63
   tt_sample_10                  0.354     -0.209       63
   tt_sample_11                 -0.310      0.235       63
   tt_sample_12                  0.731      0.235       63
   tt_sample_13                  0.570      0.000       63
   tt_sample_14                  0.459     -0.080       63
   tt_sample_15                 -0.223     -0.223       63
   tt_sample_16                  0.067      0.067       63
   tt_sample_17                  3.117      0.155       63
   tt_sample_18                  0.372     -0.235       63
   tt_sample_19                 -0.171     -0.171       63
   tt_sample_20                  2.396      0.118       63

Every seed met the trimmed-offset limit of +/-0.6 mV, with a worst of
-0.290 mV (seed 6, 0.355 mV before trim). The spread before trim was
1.13 mV (sample standard deviation of 20 seeds). Seeds 3, 7, 9, 15, 16 and
19 kept mid-scale. The compact core and the one-unit mirrors list the
devices in another order than the record before them (commit e9530ab, worst
-0.295 mV, spread 0.92 mV), so the same seeds draw other values.

Calibration through the model
-----------------------------

``make cal-sweep CORNER=...`` (``signoff sim tb/calsweep/sweep.toml sweep``)
fits the op-amp model, model/ota_model.va, at the corner by
tools/model_fit.tcl, and calibrates through it. The latch, switches and DAC
of the loop are behavioural, cal_sar runs in d_cosim and the kit's buffers
are extracted from the kit's own layout. Each of the 301 offsets, -15 to +15
mV in 0.1 mV steps, is placed in series with the + input and calibrated in
an ngspice process of its own, SWEEP_JOBS at a time (four unless set); the
offset at each code comes from one more run. A miss is a kept code other
than the nearest, and its distance from a tie is how far the balance point
of the trim lies from half-way between the two codes, in steps. The target
refuses a tree with uncommitted changes and writes its table, with the
netlist that ran and its wall time, to doc/records/cal_sweep_CORNER.txt.

The tables are doc/records/cal_sweep_tt.txt, cal_sweep_ss.txt and
cal_sweep_ff.txt, from ``make cal-sweep CORNER=...`` (four points at once)
at commit a3a4bda, on the compact core with its mirrors at one unit, with
the model fitted from every block extracted (the core, the bias mirror, the
feedback network, the sampling latch and the input switches, capacitance
only).

.. list-table::
   :header-rows: 1

   * - corner
     - step at the carry
     - nearest code kept
     - misses, each one code
     - widest miss from a tie
     - worst offset left
     - wall time
   * - tt
     - 0.582 mV
     - 296 of 301
     - 5 (-14.8, -14.2, -13.6, -4.8, +12.1 mV)
     - 0.04 step
     - 0.295 mV (-14.8 mV, code 56)
     - 396 s
   * - ss
     - 0.536 mV
     - 296 of 301
     - 5 (-12.0, -10.9, -8.2, -5.5, +14.4 mV)
     - 0.03 step
     - 0.271 mV (-12.0 mV, code 53)
     - 383 s
   * - ff
     - 0.644 mV
     - 299 of 301
     - 2 (-11.8, -10.5 mV)
     - 0.00 step
     - 0.325 mV (+14.7 mV, code 9)
     - 366 s

Every offset kept the nearest code or, within 0.04 step of a tie, the one
beside it, and no offset was left with more than about half a step (0.325 mV
at ff, where half a step is 0.322 mV), against the 0.6 mV limit. Every miss
kept the lower of the two codes. The runs before the core was redrawn (tt at
commit a32e4c7, ss and ff at 58f7bd3 with only the core drawn) kept the
nearest code at 298, 292 and 299 offsets, within 0.02 step of a tie, and
left at most 0.314 mV.

The first run of this sweep, at tt on the tree of 992911e, kept the nearest
code at only 232 of 301 offsets: from -15.0 to -9.4 mV it stuck at code 47,
and three offsets lost their first decision. Both are in Design failures: the
model's second stage could then source or sink only some 70 uA, and the
points ran after a reset in shared ngspice processes. The model's second
stage is now the output device's current, and every point runs alone.

Calibration at the ends of the trim range, on transistors
---------------------------------------------------------

The model does not carry every path from one decision into the next (the
kick on nbias reaches the first stage's tail as well, see Design failures),
so the ends of the trim range also run on transistors: ``make cal-wide
CORNER=...`` places -14 and +14 mV in series with S_cp, in a netlist of the
macro that the target types out from spice/sibling_ota.spice, and runs the
whole macro's start-up with every block extracted, no mismatch. The offset
left is the placed offset plus the one measured after calibration. At commit
7b9af93 on 2026-12-26, on the compact core with its mirrors at one unit, one
thread a run:

.. list-table::
   :header-rows: 1

   * - corner
     - placed
     - kept code
     - offset left
   * - tt
     - -14 mV
     - 56
     - +0.159 mV
   * - tt
     - +14 mV
     - 7
     - -0.296 mV
   * - ss
     - -14 mV
     - 58
     - +0.105 mV
   * - ss
     - +14 mV
     - 6
     - +0.255 mV
   * - ff
     - -14 mV
     - 53
     - -0.226 mV
   * - ff
     - +14 mV
     - 10
     - +0.121 mV

Every case was left within 0.30 mV, about half a step at each corner (0.27
to 0.32 mV by the model's fits), against the 0.6 mV limit. The runs before
the core was redrawn (commit ccd4328) kept another code, one away, at three
of the six cases and left at most 0.19 mV.

Before the bias filter's resistor went from 50 to 5 kOhm, the same -14 mV
case at tt, run by hand in the same way, kept a code that left -0.55 mV.

The rounding cases of CI place the offset at 0.3 and 0.7 steps above code 31
through the same loop, each case in a process of its own. In the CI run of
commit eee0ecb, on the compact core, they kept:

.. list-table::
   :header-rows: 1

   * - corner
     - step at the carry
     - kept at k + 0.3
     - kept at k + 0.7
   * - tt
     - 0.581 mV
     - 31 (-0.174 mV left)
     - 32 (+0.174 mV left)
   * - ss
     - 0.536 mV
     - 31 (-0.161 mV left)
     - 32 (+0.161 mV left)
   * - ff
     - 0.644 mV
     - 31 (-0.193 mV left)
     - 32 (+0.193 mV left)

Model against the transistors
-----------------------------

The model bench in the CI run of commit eee0ecb, fitted from the extracted
compact core at each corner:

.. list-table::
   :header-rows: 1

   * - corner
     - fitted UGF
     - core UGF
     - THD, model
     - THD, core
     - THD difference
     - model SFDR
     - CPU time, transistors over model
   * - tt
     - 23.53 MHz
     - 23.07 MHz
     - -75.76 dBc
     - -75.98 dBc
     - 0.22 dB
     - 75.8 dB
     - 4.8
   * - ss
     - 23.62 MHz
     - 23.18 MHz
     - -75.00 dBc
     - -75.26 dBc
     - 0.26 dB
     - 75.1 dB
     - 4.9
   * - ff
     - 23.12 MHz
     - 22.62 MHz
     - -76.39 dBc
     - -76.53 dBc
     - 0.13 dB
     - 76.4 dB
     - 3.8

The run of commit 37ad5d5, before the core was redrawn, agreed within
0.11 dB, with the transistors 7 to 8 times slower than the model, against
3.8 to 4.9 times in this run.

Before the bias filter's resistor went from 50 to 5 kOhm, the model read
about 3 dB less distortion than the core (2.83 to 3.53 dB over the corners,
-75.9 against -72.7 dBc at tt), and a larger slope of gm1 against the input
common mode, set by hand, had matched it. The extra second harmonic was the
output's kick on nbias (Design failures), which the model does not carry;
with the faster bias filter the core lost it, and the model, with its fitted
slope, agrees within 0.26 dB. The model bench keeps the kit's switches,
divider, latch and bias mirror around the model, which is why it runs only
a few times faster than the transistors.

Crossings
---------

``make crossings`` at commit 084df01 on 2026-12-26, on the compact core with its mirrors at one unit,, with every analog block
and the kit's buffers extracted (capacitance only). It runs each block's
short benches once at the corners of tb/crossings.toml, which extend the
three corners to the rest of the specification's ranges:

.. list-table::
   :header-rows: 1

   * - crossing
     - transistors
     - passives
     - avdd
     - dvdd
     - temperature
   * - ss_hot
     - ss
     - wcs
     - 3.0 V
     - 1.08 V
     - 85 C
   * - ff_low
     - ff
     - bcs
     - 3.0 V
     - 1.32 V
     - 85 C
   * - ff_cold
     - ff
     - bcs
     - 3.6 V
     - 1.32 V
     - -20 C
   * - ss_bcs
     - ss
     - bcs
     - 3.0 V
     - 1.08 V
     - -20 C
   * - ff_wcs
     - ff
     - wcs
     - 3.6 V
     - 1.32 V
     - 85 C
   * - ss_wide
     - ss
     - wcs
     - 3.6 V
     - 1.08 V
     - -20 C

ff_low is also the shifters' narrowest gap between the rails, and ss_wide
their widest, where only the shifters bench ran. The inputrange bench always
runs at 3.0 V and -20 C, the conditions of its rows, so at a crossing it
moves only the transistors and passives. The 41 runs took 200 s on seven
threads, none failed, and no row was missed. Its output is
doc/records/crossings.txt, which the datasheet reads. The run before it, at
commit 312d851, stopped in the latch bench at ff_cold on the ibias node, and
the bench now carries 1 pF of bias line there (Design failures, Latch bench
stopped at ff and -20 C). Against the record of the first drawn floorplan
(commit 2d5f826), the phase margin rose by 5.7 to 7.5 degrees with the
longer Rz and the unity-gain frequency by 7 to 10 %; with the unit legs the
DAC step and the trim range moved by -2 to +4 %, 12 to 25 mV of headroom
went from the DAC cascodes to the unit sources, and the other figures moved
by 0.5 % or less. The worst figure of each row:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - at
   * - open-loop DC gain
     - 70 dB or more
     - 75.81 dB
     - ff_low
   * - unity-gain frequency
     - 10 MHz or more
     - 18.42 MHz
     - ss_hot
   * - phase margin
     - 55 deg or more
     - 66.39 deg
     - ff_cold
   * - input noise at 100 kHz
     - 30 nV/rtHz or less
     - 26.42 nV/rtHz
     - ss_hot
   * - lowest input common mode
     - 1.2 V or less
     - 0.913 V
     - ss_hot, ss_bcs
   * - highest input common mode
     - 2.0 V or more
     - 2.87 V
     - ss_hot, ss_bcs
   * - trim range, shorter side
     - 15 mV or more
     - 16.61 mV
     - ss_bcs
   * - rounding move over one step
     - 0.35 to 0.65
     - 0.489
     - ff_cold
   * - THD, 1.6 Vpp at 100 kHz
     - -60 dBc or less
     - -74.76 dBc
     - ss_hot
   * - THD bench amplitude
     - 1.56 to 1.64 Vpp
     - 1.595 Vpp
     - ff_low, ff_cold, ss_bcs
   * - DAC cascode VSD
     - 0.25 V or more
     - 0.315 V
     - ff_wcs
   * - DAC source VSD
     - 0.25 V or more
     - 0.314 V
     - ss_bcs
   * - latch offset with kickback
     - within 0.5 mV
     - 0.128 mV
     - ff_wcs
   * - kick on vcm after a strobe
     - 5 mV or less
     - 1.90 mV
     - ff_cold
   * - shifter delay
     - 10 ns or less
     - 3.35 ns
     - ss_hot
   * - shifter swing, share of its rail
     - 0.9 or more
     - 1.00
     - every crossing

The unity-gain frequency is lowest at ss_hot, 18.4 MHz, above the 16 MHz
floor that the decide window's integration gain needs, and ff_wcs reads
19.7 MHz, so the hot corners with high-sheet passives are the slow ones.

Device-level records
--------------------

``make records`` at commit 312d851 on 2026-12-26, on the schematic (these
benches probe devices inside ota_core, which the flat extraction renumbers),
with the avdd current of the same operating point on the extracted blocks
beside it, without the 10 uA that the bench feeds into ibias. It runs the
operating_point and noise_shares benches of tb/records.toml at tt, ss and
ff, 29 s on six threads. Every bias-mirroring NMOS is at one unit here: the
pbias and pcas branches carry about 3.9 uA where the 3 um legs before gave
3.2, and MP1 grew to 29 units, so the DAC unit stays near 0.135 uA.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - gm1 (mS)
     - 0.471
     - 0.495
     - 0.436
   * - pair current (uA)
     - 29.96
     - 29.38
     - 30.53
   * - gm/ID of the pair (S/A)
     - 15.7
     - 16.8
     - 14.3
   * - gds of a pair device (uS)
     - 3.14
     - 3.52
     - 2.82
   * - gds of a mirror device (uS)
     - 0.355
     - 0.335
     - 0.395
   * - A1 = gm1/(gds2 + gds4), hand (dB)
     - 42.58
     - 42.18
     - 42.66
   * - A1 hand over simulated
     - 1.000
     - 1.000
     - 1.001
   * - tail current (uA)
     - 60.12
     - 58.95
     - 61.25
   * - tail VDS less its saturation voltage (V)
     - 0.588
     - 0.538
     - 0.642
   * - second stage current (uA)
     - 440.1
     - 439.6
     - 440.1
   * - gm6 (mS)
     - 3.68
     - 3.97
     - 3.34
   * - pbias branch (uA)
     - 3.96
     - 3.84
     - 4.05
   * - pcas branch (uA)
     - 3.86
     - 3.73
     - 3.95
   * - DAC unit (uA)
     - 0.137
     - 0.133
     - 0.140
   * - latch tail (uA)
     - 10.06
     - 9.87
     - 10.25
   * - avdd current of the extracted blocks (uA)
     - 518.1
     - 516.0
     - 519.6
   * - total input noise at 100 kHz (nV/rtHz)
     - 23.11
     - 21.71
     - 24.86
   * - op-amp's own share (nV/rtHz)
     - 13.92
     - 12.96
     - 15.19
   * - pair's share (nV/rtHz)
     - 11.76
     - 10.99
     - 12.74
   * - column source's share (nV/rtHz)
     - 12.87
     - 11.82
     - 14.06

The hand gain of stage 1 agrees with the simulated one within 0.1 % at every
corner (row stage1_hand_gain, 0.9 to 1.1). The noise figures are referred to
the column source through the signal gain of 1.995, so the total holds the
10 kOhm source and the divider as well as the op-amp.

Extracted core against the schematic
------------------------------------

``make pex`` at commit 5453d12 on 2026-12-26, tt, openloop and loop benches,
on the compact core (the capacitance table that the target prints first is
in the design review):

.. code-block:: text

   figure              extracted    schematic
   dc_gain_db             76.839       76.835
   ugf_mhz                23.08        22.377
   pm_deg                 70.049       70.395
   crossover_mhz          10.83        10.607

Sampling latch offset over mismatch
-----------------------------------

``make latch-mc`` at commit a3a4bda on 2026-12-26, with the latch tail at three unit fingers, runs the latch bench of
signoff/sampling_latch.toml at tt over 20 mismatch seeds (``signoff sim
signoff/sampling_latch.toml latch --corner tt --samples 20 -j 2``), on the
latch and the kit's buffers extracted (capacitance only), with the bias
mirror and both level shifters from their schematics, as the latch's own
configuration runs it. Each seed's offset with kickback comes from the same
two ramps as the latch's own row. The record is doc/records/latch_mc_tt.txt,
which the datasheet reads; the target took about 9 minutes on two threads.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - sample standard deviation, 20 seeds
     - 1.481 mV
   * - mean
     - 0.028 mV
   * - worst
     - 3.148 mV (seed 10)

The spread is within the budget of 2 mV sigma. The search sees the latch's
offset at the output, after the decide window's integration gain of at
least 50, so the worst seed moves a decision by at most about 0.063 mV at
the op-amp's input. The record before the latch tail went to unit fingers
(commit fe0ae4a) read 1.358 mV and a worst of 2.248 mV.

Body capacitance of the rppd resistors
--------------------------------------

Magic extracts the body of each rppd resistor as a node of its own, which
the sign-off holds to ground through 1e15 Ohm, so the body's capacitance to
the substrate and to its neighbours loads neither end of the resistor.
``make rppd-split`` extracts the four blocks that hold rppd resistors
(feedback_network, ota_core for Rz, bias_mirror and sampling_latch) with
``signoff extract``, moves every capacitance on a body node half onto each
end of its resistor (scripts/rppd_split.tcl, which finds each resistor's
body in Magic's .ext file of the same extraction), and runs the loop and THD
benches at tt through tb/rppd/rppd.toml on both netlists, with every other
block extracted as in the macro's configuration. At commit a3a4bda on
2026-12-26, on the compact core with Rz at 8 um, the record is
doc/records/rppd_split.txt.

.. list-table::
   :header-rows: 1

   * - figure
     - plain extraction
     - bodies split
   * - phase margin
     - 70.05 deg
     - 68.76 deg
   * - crossover
     - 10.83 MHz
     - 10.79 MHz
   * - THD, 1.6 Vpp at 100 kHz
     - -75.98 dBc
     - -75.97 dBc

The bodies hold about 206 fF in all: 99 fF in the feedback network, 100 fF
in the latch's load resistors, 4.3 fF in the bias filter and 3.0 fF in Rz.
The phase margin falls by 1.29 degrees, more than half a degree, and THD
does not move; the miss stands in signoff/pending as a tool row, and the
datasheet gives both figures. Before the core was redrawn (commit 024ebda)
the margin fell from 62.98 to 61.76 degrees. Split one block at a time by
hand at commit 10d45de (the
loop bench through tb/rppd/rppd.toml, with the other three blocks plain),
the feedback network alone gave 61.76 degrees, and each of the other three
gave 62.98 degrees, so the shift comes from the divider's bodies at fb and
its inner nodes. The plain extraction that the sign-off runs therefore
reads the phase margin about 1.2 degrees high.
