Long runs
=========

These runs are too long for CI and are started by hand. Each record names its
command, the commit and the netlists that it ran.

Offset before and after trim
----------------------------

``make cal-mc SEEDS=20 CORNER=tt`` at commit e88f719 on 2026-12-25, with
ota_core extracted (capacitance) and the other cells from their schematics;
12.5 min wall on eight threads, shared with other runs. The uncommitted
changes of that tree did not touch the calibrate bench or its cells. Each seed
is one mismatch sample of the whole macro: start-up calibration in ngspice
with cal_sar in d_cosim. Before is the offset at mid-scale, after is the offset
at the kept code, both read by the calibrate bench. The table is
doc/records/cal_mc_tt.txt, which the datasheet plots.

.. code-block:: text

   run                       before_mv   after_mv   cycles
   tt_sample_1                   0.708      0.085       63
   tt_sample_2                   0.805      0.175       63
   tt_sample_3                   1.757      0.117       63
   tt_sample_4                   0.306     -0.292       63
   tt_sample_5                   1.875     -0.022       63
   tt_sample_6                  -1.660     -0.042       63
   tt_sample_7                  -0.099     -0.099       63
   tt_sample_8                  -1.260     -0.061       63
   tt_sample_9                  -1.008      0.170       63
   tt_sample_10                 -0.134     -0.134       63
   tt_sample_11                  1.537     -0.163       63
   tt_sample_12                 -0.352      0.189       63
   tt_sample_13                  0.792      0.229       63
   tt_sample_14                  0.804      0.257       63
   tt_sample_15                  0.775      0.090       63
   tt_sample_16                 -0.015     -0.016       63
   tt_sample_17                 -0.025     -0.025       63
   tt_sample_18                  0.674      0.055       63
   tt_sample_19                 -0.036     -0.036       63
   tt_sample_20                  0.044      0.044       63

Every seed met the trimmed-offset limit of 0.6 mV, with a worst of 0.29 mV
(seed 4, which sits at 0.306 mV before trim, at half its step, and took the
code below). The spread before trim was 0.93 mV (sigma of 20 seeds). Seeds 7,
10, 16, 17, 19 and 20 kept mid-scale. The seeds draw other values than on the
schematic, because the extracted netlist lists its devices in another order,
so the table is not comparable seed by seed with the earlier record.

The earlier record, at commit b1e663e on the schematic, gave a worst of
0.33 mV and a spread of 0.89 mV over 20 seeds.

Calibration through the model
-----------------------------

``signoff sim tb/calsweep/sweep.toml sweep --corner tt`` (the command of
``make cal-sweep CORNER=tt``) on 2026-12-25, on the tree that was committed
as 992911e. The op-amp is model/ota_model.va, fitted at tt by
tools/model_fit.tcl from the extracted ota_core and the schematic leaf cells;
the latch, switches and DAC are behavioural, cal_sar runs in d_cosim and the
kit's buffers as transistors. The step at the carry is 0.576 mV. The run took
37 min wall and 69 CPU-min for 301 offsets on two threads.

.. code-block:: text

   points 301, nearest code kept at 232, missed at 69
   widest miss 0.49 steps from a tie at offset -13.200 mV, code 47 against 54
   worst code error 35 at offset -11.000 mV, code 15 against 50

From -15.0 to -9.4 mV (57 offsets) the search kept code 47, up to 10 codes
from the nearest (5.9 mV left at -15 mV). Three of these offsets (-11.9, -11.0
and -10.3 mV) ran while their processes were stopped and resumed by hand, which
disturbed d_cosim, and read codes 31, 15 and 31; each rerun alone kept code 47
like its neighbours, so the worst code error above is that disturbance and not
the loop. From -9.3 to +15 mV, 12 offsets missed by one code, nine of them
within 0.05 step of a tie and the widest 0.21 step away (+9.2 mV), with at
most 0.41 mV left. The cause of the stick is the model's large-signal
recovery (see Design failures). The transistors, run through the calibrate
bench at tt with an offset source in series with S_cp, kept code 53 at -12 mV
and code 55 at -14 mV. The sweep was not run at ss or ff.

The rounding cases of CI place the offset at 0.3 and 0.7 steps above code 31
through the same loop. Run alone on the extracted core's fit they kept:

.. list-table::
   :header-rows: 1

   * - corner
     - step at the carry
     - kept at k + 0.3
     - kept at k + 0.7
   * - tt
     - 0.576 mV
     - 31 (-0.172 mV left)
     - 32 (+0.172 mV left)
   * - ss
     - 0.546 mV
     - 31 (-0.163 mV left)
     - 32 (+0.163 mV left)
   * - ff
     - 0.622 mV
     - 31 (-0.186 mV left)
     - 32 (+0.186 mV left)

Model against the transistors
-----------------------------

The model bench run alone at each corner, fitted from the extracted core,
before CI ran it:

.. list-table::
   :header-rows: 1

   * - corner
     - fitted UGF
     - core UGF
     - THD difference
     - model SFDR
     - CPU time, transistors over model
   * - tt
     - 21.31 MHz
     - 20.96 MHz
     - 3.19 dB
     - 75.9 dB
     - 7.0
   * - ss
     - 20.82 MHz
     - 20.50 MHz
     - 3.53 dB
     - 75.3 dB
     - 6.8
   * - ff
     - 21.36 MHz
     - 20.98 MHz
     - 2.83 dB
     - 76.5 dB
     - 6.9

The model reads about 3 dB less distortion than the core (-75.9 against
-72.7 dBc at tt), within the 4 dB of row model_agreement but close to it. The
core's HD2 at 100 kHz comes from gm1 moving with the input common mode; the
fit reads that slope from gm1 at 1.2, 1.6 and 2.0 V (about 0.08 per volt),
and a slope of 0.12 per volt set by hand matched tt exactly, so the fit
understates it. The model bench keeps the kit's switches, divider, latch and
bias mirror around the model, which is why it runs only about seven times
faster than the transistors.

Crossings
---------

``make crossings`` at commit 730d963 on 2026-12-25, on the extracted core
(capacitance only) with the other cells from their schematics. It runs each
block's short benches once at the corners of tb/crossings.toml, which extend
the three corners to the rest of the specification's ranges:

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
moves only the transistors and passives. The 41 runs took 599 s on five
threads. The five inputrange runs first failed in the script's reading of
their summary line, which carries the row's conditions, and were rerun alone
after that fix (408 s). ``make crossings`` ran again whole at commit e88f719
(the tree held uncommitted changes outside the benches' cells and decks),
41 runs in 555 s with none failed, and printed the same figures. Its output is
doc/records/crossings.txt, which the datasheet reads. No row was missed. The
worst figure of each row:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - at
   * - open-loop DC gain
     - 70 dB or more
     - 75.97 dB
     - ff_low
   * - unity-gain frequency
     - 10 MHz or more
     - 16.88 MHz
     - ss_hot
   * - phase margin
     - 55 deg or more
     - 60.14 deg
     - ff_cold
   * - input noise at 100 kHz
     - 30 nV/rtHz or less
     - 26.42 nV/rtHz
     - ss_hot
   * - lowest input common mode
     - 1.2 V or less
     - 0.916 V
     - ss_hot, ss_bcs
   * - highest input common mode
     - 2.0 V or more
     - 2.87 V
     - ss_hot, ss_bcs
   * - trim range, shorter side
     - 15 mV or more
     - 16.91 mV
     - ss_bcs
   * - rounding move over one step
     - 0.35 to 0.65
     - 0.489
     - ff_cold
   * - THD, 1.6 Vpp at 100 kHz
     - -60 dBc or less
     - -71.05 dBc
     - ss_hot
   * - THD bench amplitude
     - 1.56 to 1.64 Vpp
     - 1.596 Vpp
     - ss_hot, ff_wcs
   * - DAC cascode VSD
     - 0.25 V or more
     - 0.339 V
     - ff_wcs
   * - DAC source VSD
     - 0.25 V or more
     - 0.301 V
     - ss_bcs
   * - latch offset with kickback
     - within 0.5 mV
     - 0.068 mV
     - ff_wcs
   * - kick on vcm after a strobe
     - 5 mV or less
     - 1.83 mV
     - ff_cold
   * - shifter delay
     - 10 ns or less
     - 3.70 ns
     - ss_hot
   * - shifter swing, share of its rail
     - 0.9 or more
     - 1.00
     - every crossing

The unity-gain frequency is lowest at ss_hot, 16.9 MHz, above the 16 MHz
floor that the decide window's integration gain needs, and ff_wcs reads
17.9 MHz, so the hot corners with high-sheet passives are the slow ones.

Device-level records
--------------------

``make records`` at commit 730d963 on 2026-12-25, on the schematic (these
benches probe devices inside ota_core, which the flat extraction renumbers).
It runs the operating_point and noise_shares benches of tb/records.toml at tt,
ss and ff, 7 s on three threads.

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
     - 29.95
     - 29.39
     - 30.49
   * - gm/ID of the pair (S/A)
     - 15.7
     - 16.8
     - 14.3
   * - gds of a pair device (uS)
     - 3.14
     - 3.52
     - 2.81
   * - gds of a mirror device (uS)
     - 0.355
     - 0.335
     - 0.397
   * - A1 = gm1/(gds2 + gds4), hand (dB)
     - 42.58
     - 42.18
     - 42.66
   * - A1 hand over simulated
     - 1.000
     - 1.000
     - 1.001
   * - tail VDS less its saturation voltage (V)
     - 0.586
     - 0.535
     - 0.641
   * - second stage current (uA)
     - 437.9
     - 437.1
     - 438.2
   * - gm6 (mS)
     - 3.67
     - 3.95
     - 3.33
   * - pbias branch (uA)
     - 3.25
     - 3.24
     - 3.23
   * - pcas branch (uA)
     - 3.17
     - 3.15
     - 3.16
   * - DAC unit (uA)
     - 0.135
     - 0.135
     - 0.135
   * - latch tail (uA)
     - 10.05
     - 9.87
     - 10.23
   * - total input noise at 100 kHz (nV/rtHz)
     - 23.11
     - 21.70
     - 24.86
   * - op-amp's own share (nV/rtHz)
     - 13.92
     - 12.96
     - 15.20
   * - pair's share (nV/rtHz)
     - 11.76
     - 10.99
     - 12.75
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

``make pex`` at commit 730d963 on 2026-12-25, tt, openloop and loop benches:

.. code-block:: text

   figure              extracted    schematic
   dc_gain_db             77.054       77.053
   ugf_mhz                20.991       21.055
   pm_deg                  63.38       63.935
   crossover_mhz          10.334       10.388
