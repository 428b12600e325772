Long runs
=========

These runs are too long for CI and are started by hand. Each record names its
command, the commit and the netlists that it ran.

Offset before and after trim
----------------------------

``make cal-mc SEEDS=20 CORNER=tt`` at commit b1e663e on 2026-12-25, on the
schematic; its output files span 4.3 min wall (CPU time was not recorded).
The earlier record, at commit e782fe2, ran the latch's preamplifier at about
2 uA instead of 10 uA (see Design failures) and is replaced by this one.
Each seed is one mismatch sample of the whole macro: start-up calibration
in ngspice with cal_sar in d_cosim. Before is the offset at mid-scale, after is the offset at the kept
code, both read by the calibrate bench.

.. code-block:: text

   run                       before_mv   after_mv   cycles
   tt_sample_1                   0.770      0.125       63
   tt_sample_2                   1.642     -0.154       63
   tt_sample_3                  -1.389      0.226       63
   tt_sample_4                   1.326      0.123       63
   tt_sample_5                  -0.290      0.332       63
   tt_sample_6                   0.047      0.047       63
   tt_sample_7                  -0.508      0.089       63
   tt_sample_8                  -0.833     -0.241       63
   tt_sample_9                   0.541     -0.035       63
   tt_sample_10                  0.089      0.089       63
   tt_sample_11                  0.309     -0.295       63
   tt_sample_12                  1.612     -0.146       63
   tt_sample_13                 -0.039     -0.039       63
   tt_sample_14                 -0.136     -0.136       63
   tt_sample_15                  1.703     -0.153       63
   tt_sample_16                  0.202      0.202       63
   tt_sample_17                 -0.729     -0.184       63
   tt_sample_18                 -0.547      0.003       63
   tt_sample_19                  1.174     -0.012       63
   tt_sample_20                  0.429     -0.230       63

Every seed met the trimmed-offset limit of 0.6 mV, with a worst of 0.33 mV
(seed 5). The spread before trim was 0.89 mV (sigma of 20 seeds). Seeds 6,
10, 13, 14 and 16 kept mid-scale. Seed 5 sits at -0.290 mV before trim, 0.02 mV
from half of its own step (0.62 mV between the two codes), so a decision
error of 0.02 mV picks either code: at e782fe2 it kept mid-scale
(-0.290 mV), here it took the next code (0.332 mV). The other 19 seeds kept the same codes as at
e782fe2, with the same offsets to the printed digit. Seed 20 moved by 0.66 mV
across the mid-scale carry, 0.09 mV more than the nominal step. A rough
estimate of the unit current mismatch at that transition gives a sigma near
0.06 mV, so this is a spread of about 1.5 sigma, not a fault.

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
after that fix (408 s). No row was missed. The worst figure of each row:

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
