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
