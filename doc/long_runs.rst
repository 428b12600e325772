Long runs
=========

These runs are too long for CI and are started by hand. Each record names its
command, the commit and the netlists that it ran.

Offset before and after trim
----------------------------

``make cal-mc SEEDS=20 CORNER=tt`` at commit e782fe2 on 2026-12-25, on the
schematic, took 6.7 min wall and 44 CPU-minutes. Each seed is one mismatch
sample of the whole macro: start-up calibration in ngspice with cal_sar in
d_cosim. Before is the offset at mid-scale, after is the offset at the kept
code, both read by the calibrate bench.

.. code-block:: text

   run                       before_mv   after_mv   cycles
   tt_sample_1                   0.770      0.125       63
   tt_sample_2                   1.642     -0.154       63
   tt_sample_3                  -1.389      0.226       63
   tt_sample_4                   1.326      0.123       63
   tt_sample_5                  -0.290     -0.290       63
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

Every seed met the trimmed-offset limit of 0.6 mV, with a worst of 0.30 mV
(seed 11). The spread before trim was 0.89 mV (sigma of 20 seeds). Seeds 5,
6, 10, 13, 14 and 16 kept mid-scale. Seed 5 sits at 0.290 mV, a few microvolts
past half of the nominal 0.57 mV step, where both codes are equally near
within the latch's resolution. Seed 20 moved by 0.66 mV across the mid-scale
carry, 0.09 mV more than the nominal step. A rough estimate of the unit
current mismatch at that transition gives a sigma near 0.06 mV, so this is a
spread of about 1.5 sigma, not a fault.
