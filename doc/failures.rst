Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and fix.

Trim step larger than planned
-----------------------------

The first trim DAC, with a unit of 2.5 uA / 18, gave a step of 0.72 mV at ss
and 0.82 mV at ff (trim bench). The plan assumed gm1 of 0.48 mS at the cold
corner, but the pair at L = 1.2 um reaches only about 0.39 mS there, and the
step moves only 14 % from ss to ff, not the 34 % that the plan assumed. The
bias mirror now divides the DAC reference over 24 units, which gives 0.54 mV
at ss and a trim range of 16.9 mV.

Input range sweep stopped converging
------------------------------------

The inputrange bench measures the open-loop gain at each common mode with one
.ac analysis a step. ngspice starts each operating point afresh, and the
high-gain loop closed through 1 TH failed gmin and source stepping at
isolated steps (1.92 V and 1.35 V at ss, 3.0 V, -20 C), which read as a false
6 dB edge. A .nodeset of the output at 1.6 V fixed it.

Input range low edge read from the gain
---------------------------------------

With the low edge taken where the gain falls 6 dB, the sweep ran down to
0.85 V at every corner without a drop, because the mirror's output resistance
rises as the tail leaves saturation. The low edge is now the common mode at
which the tail's VDS equals its saturation voltage (0.92 V at ss, 3.0 V,
-20 C), and the 6 dB criterion serves the high edge alone.

Latch repeated its last decision
--------------------------------

A NAND SR latch on the StrongARM outputs loaded the two sides unequally,
depending on the state of q, so the latch kept its previous decision even
with 10 mV of input. Two equal inverters now buffer the StrongARM outputs,
followed by a NOR SR latch.

Latch kickback on vcm
---------------------

The first latch kicked 2.8 mV into out and 4.2 mV into vcm at each strobe,
because the StrongARM pulled the preamplifier outputs through the pair's
gate-drain capacitance. A 100 fF cap_cmim on each preamplifier output cut the
kick by about four (latch bench: 0.8 mV on out, 1.2 mV on vcm at tt).

Latch spread at ff
------------------

With a preamplifier gain of 10 and a larger StrongARM pair, the latch's
input-referred sigma was 2.19 mV at ff over 30 seeds, against a budget of
2 mV, because the larger pair kicked the preamplifier harder. The preamplifier
now has 200 kOhm loads (gain about 17) and a pair of 80 um2 a side, with the
small StrongARM kept: 1.63 mV at ff.

Latch bench stalled at a clock edge
-----------------------------------

At ff and -20 C the latch bench stopped with "timestep too small" at a clock
edge, on nbias, under gear integration. Changes to gmin, abstol, itl4, the
order and added capacitance did not help. The bench uses trapezoidal
integration, which passes at every corner with the same figures.

Logic outputs low through the operating point
---------------------------------------------

d_cosim holds every output at zero through the operating point and until the
first time step, and Verilator fires no edge for a reset held low from time
zero, so the macro started with the switches open and the code at zero. The
outputs that are high in reset leave the co-simulated wrapper inverted and
are turned back in ``cal_sar_io``, and the model is built with
``--x-initial-edge``.

Co-simulation library silently missing
--------------------------------------

vlnggen names its output after the first source ending in ``.v``, so a
SystemVerilog-only call wrote a hidden file named ``.so``, and ngspice exits 0
when vlnggen fails. The wrapper is linked in as ``cal_sar_cosim.v``, and the
make rule checks that the library exists.

THD measured on a flat record
-----------------------------

A flat record left a fundamental of about 1e-16 V, and the THD code returned
a figure instead of failing. The fundamental must now exceed 1e-6 of the
largest sample.

Latch bench biased unlike the macro
-----------------------------------

The latch bench fed nbias from a 4 um by 2 um diode at 10 uA, the size of
the latch's tail, but the macro's nbias comes from the bias mirror's 12 um by
1 um diode. In the macro the preamplifier therefore ran at about 2 uA instead
of 10 uA (0.21 V across its 200 kOhm loads at tt, found by an operating
point of bias_mirror and sampling_latch together), with a gain near 5 instead
of 17, and the latch rows judged a latch that the macro did not hold. The
tail is now one 12 um by 1 um unit of the bias mirror, and the latch bench
takes nbias from bias_mirror itself.

Trim DAC cascodes in triode
---------------------------

The operating point of the trim bench showed the DAC's cascodes with 25 mV
across them at ff (MSB cell, against a saturation voltage of 155 mV) and
149 mV at tt (against 117 mV), and the bias reference's own cascode alike.
pcas came from a 2 um by 8 um diode at about 3 uA, 1.57 V below avdd at ff,
so the cascode sources sat above x by less than a saturation voltage, because
the cascodes carry a body effect of about 0.15 V from their shared NWell. The
units then hung on their long sources alone. The pcas diode is now 4 um by
4 um, which puts pcas 1.2 to 1.4 V below avdd. The unit sources keep 0.30 V
or more and the cascodes 0.34 V or more at every corner (trim bench,
schematic), and the project's rows dac_cascode_headroom and
dac_source_headroom hold both at 0.25 V or more.

Layout built from stale cells
-----------------------------

A second ``make layout`` drew a core whose stage 2 did not follow a change of
its script: Magic loads a cell from a .mag file in its working folder before
it runs a script that creates the same cell, so the script drew over the old
cell. The layout target now empties build/layout before Magic starts.

Trim bench read nets that the extraction renames
------------------------------------------------

The trim bench's headroom figures first read the DAC's inner nets by their
schematic path (xdac.s0). The flat extraction of ota_core names them xdac_s0,
so on the extracted core the run stopped with an unknown vector. The bench now
reads the extraction's names, and like every bench in CI it probes nets only;
device-level figures are schematic records (make records).

Flow synthesised with no clock period
-------------------------------------

The stock flow reads the clock period for synthesis only from a line
``set clk_period`` in the constraints. With the period under another name it
synthesised against a period of 0 and gave no warning. The constraints now
name it so.

Icarus reported every output unknown
------------------------------------

In the reset test, ``$isunknown`` on a concatenation of the outputs always
returned 1 under Icarus 13. The benches gather the outputs into one vector
first and test that.

Model stuck after a saturated decide window
-------------------------------------------

The calibration sweep through the model kept code 47 for every offset from
-15.0 to -9.4 mV at tt, up to 10 codes from the nearest. At such offsets the
first decide window drives the output into the rail. The model's output branch
(rb and cb, about 5 kOhm and 42 pF, which stand for the sink's gate coupling
through its bias filter) and its output current limit of about 70 uA hold that
excursion into the next window, so the second decision is wrong. Setting cb to
0 cured one such case at ff but moved others. The transistors, run through the
calibrate bench with an offset source in series with S_cp, kept code 53 at
-12 mV, the nearest, and code 55 at -14 mV, one code below the nearest with
0.55 mV left, so the stick belongs to the model. It is not mended yet and the
sweep stands in the pending list.

CI past its 30 minutes
----------------------

With the model, rounding, logic and flow benches and five planted faults, the
CI run of commit 992911e took 1,937 s on eight cores, past the 30 minutes that
CI aims at. signoff starts the runs in the order of the rows, so the 30
calibrate samples (about 250 s each with every core busy) ran before the three
macro runs (about 820 s each), which set the end. The macro bench now records
two periods of the sine after one of settling, not four, and the calibrate
bench stops at 9 us in place of 10 us; neither changed a figure at tt. The
CI run of commit 8e1dc8d then took 1,547 s, with each macro run at about
555 s.
