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

When the bias filter's resistor went from 50 to 5 kOhm, trapezoidal
integration stalled the same way at ff and -20 C (``make crossings``, on node
ibias). Trapezoidal damped by xmu = 0.4 passed there but stalled at ff in the
CI run of commit 83661d7, which failed on it. Each method was then run on
the bench at tt, ss, ff and the five crossings that run it: gear passed at
all nine, plain trapezoidal stalled at ff_cold and the damped one at ff. The
bench uses gear again; its latch offsets and kicks differ from the
trapezoidal ones by at most 0.003 mV where both ran.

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

Model stuck after a wide decide window
--------------------------------------

The calibration sweep through the model kept code 47 for every offset from
-15.0 to -9.4 mV at tt, up to 10 codes from the nearest. The transistors, run
through the calibrate bench with an offset source in series with S_cp, kept
code 53 at -12 mV and code 55 at -14 mV, so the stick belonged to the model
(the second of these, one code from the nearest, is the next note's).

The waveform of one point (-12 mV, tt) showed the cause. The model's second
stage was an open-circuit curve behind ro2 (22.6 kOhm), its voltage held
inside the rails by a soft clamp, so it could source or sink only about
(rail - out) / ro2, some 50 to 80 uA, where the transistors sink a steady
438 uA and source milliamperes. In the first decide window the output fell to
0.96 V; the branch rb and cb (5.1 kOhm and 42 pF, the sink's gate coupling)
then took more current than the stage had, out1 wound up by 0.3 V, and the
loop needed most of the next settle to unwind it. The output overshot to
1.93 V, was still at 1.83 V when S_cn closed in the fourth settle cycle, and
the second decision read it above vcm.

Attempts, each on that point or the first of the sweep:

1. cb set to 0: one ff case mended, others moved. Dropped, because the
   branch is a fitted part of the output admittance.
2. The output device as a current: the fitted curve inside its range, the
   square law beyond it, matched in value and slope at each end, and a sink
   of the fitted current (fit_dc.sp now also holds out at vcm with out1 at
   avdd and reads the sink, 438 uA at tt); each device's current fades within
   vdsat of its rail. -12 mV then kept the nearest code, but -14 and -13 mV
   ran away to 5e4 V: beyond the rail both fade factors change sign, so the
   output conductance term turned into a negative conductance, and out1,
   bounded by nothing but r1, went with it.
3. out1 is kept between the pair's tail node (the input common mode less
   vgs1) and avdd, as in the transistors, and the conductance term takes
   only the positive part of each fade factor. Offsets of -15 to -9 mV in
   1 mV steps then kept the nearest code each, but every operating point now
   needed source stepping, after gmin stepping failed.
4. The conductance term stays whole, and only the two device currents fade
   and turn back beyond their rails, which still pulls the output back from
   either rail. The operating point at tt converged without stepping, and
   the sweep at tt kept the nearest code at 298 of 301 offsets, the other
   three at a tie. At ss every operating point still needed source
   stepping, which the sweep's log check rejected after all 301 points.
5. The source's saturation voltage grows with its overdrive, as the square
   root of its current (0.14 V at rest), where it was fixed at 0.1 V: with
   a large gate drive the fixed edge pinned the output at avdd so steeply
   that Newton's method lost its way. The operating points at tt, ss and
   ff converge without stepping, and the sweep now reads its table of
   offsets before it starts its points.

The model's small-signal part is unchanged. Run alone at tt with the third
form, the model bench gave a THD difference of 3.19 dB and an SFDR of
75.9 dB, the same as before; the README gives CI's figures for the last.

A kick on nbias carried into the next decision
----------------------------------------------

With -14 mV placed in series with S_cp at tt, the transistors kept a code
that left 0.55 mV, against the 0.6 mV limit, where the nearest code leaves
less than half a step. The waveform showed why: the first decide window takes
the output from 1.6 V to 0.3 V, and the settle phase brings it back within
about 80 ns. Through the gate-drain capacitance of the output sink M7 that
edge kicked nbias up by 33 mV, and nbias, behind the bias filter of 50 kOhm
with about 5 pF of gates and C1, relaxed with a time constant near 200 ns, so
it still stood some 8 mV high when the next decide window opened. nbias also
biases the first stage's tail and the DAC's reference branch, so the tail
current, gm1 and the DAC's unit current were all off for that window, and
the trial was judged against a trim of the wrong size. The fitted model
carries the sink's side of this as its rb and cb branch but not the tail's,
so the sweep through the model cannot show the whole of it.

Fix: the bias filter's resistor is 5 kOhm, not 50 kOhm. The same kick now
decays within about 150 ns, inside the first settle cycle, and -14 mV at tt
left 0.02 mV. Run alone at ff, the loop bench's phase margin moved from
62.3 to 61.2 degrees, the input noise at 100 kHz (24.82 nV/rtHz) and the
latch's kick on vcm (1.793 mV) kept their printed digits, and the latch
offset read 0.028 mV. The same kick had been a source of second harmonic at
100 kHz as well: at the crossings of ``make crossings`` the THD improved by 3
to 4 dB.

Calibration points that lost their first decision
-------------------------------------------------

The calibration sweep ran its offsets in two ngspice processes, with a reset
before each point. About one point in a hundred (-11.9, -11.0 and -10.3 mV in
one run, -14.2 mV in a later one) kept a code 25 or more from the nearest:
cal_sar's log showed its first decision, and at -11.0 mV its second too, as
"below 0" while the output had fallen far below vcm. The same points run
again, alone or in the same order, kept the nearest code, and such runs
differed in their last printed digits. Reading the Verilator shim that
ngspice's vlnggen compiles into the library showed two things that a reset
does not renew: the shim frees its VerilatedContext at the end of set-up
while the model keeps its pointer, and it keeps the previous outputs in a
static array. Which of them lost the decisions was not found. The transistor
benches, which calibrate once a process with no reset, have not shown it.
Each point and each rounding case now runs in a process of its own, with the
calibration as its only analysis and the offset set by alter on its source,
and the table of offsets at each code comes from one more process.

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

Drawn leaves
------------

Divider row with no supply
  The divider bench was first refused by signoff because its deck never uses
  {vdd}: the network has no supply, so the deck cannot take one honestly. The
  row now carries a reason saying that only the resistor corner and the
  temperature move it.

Bias mirror legs at shared-unit fingers
  MN0, MN1 and MN2 were first drawn as 1.5 um fingers in one diffusion. LVS
  matched, but the extracted core's tail current fell from 60.5 to 45.5 uA at
  tt, because the kit's threshold follows the finger width and MN0 is the
  12 um finger that every nbias sink copies. 4 by 3 um fingers still cost
  about 8 % of the tail. Each NMOS is now drawn at its schematic finger width
  in one row (dummy, MN1, MN0, MN2, dummy), symmetric about the diode, so the
  legs are not interdigitated with the diode.

Filter and reservoir capacitors clamped by the generator
  Magic's cap_cmim generator silently draws at most 30 um a side, so the
  bias filter's 36 um plate and the latch's 32 um vcm reservoir came out
  smaller than their schematics. Both are now four equal units in the
  schematic and the layout (18 um and 15.97 um a side).

Upper PMOS row of the bias mirror placed low
  stages::measure read the gate pads of the NMOS row inside the new row's
  box, because the row was first generated at y = 0, which put the row 2.8 um
  low and broke V1.c and M1.b. The row is now generated clear of the layout
  and then measured.

Level shifter rules on 0.5 um fingers and short ties
  On level_up, stages::strip_extend started 0.5 um into the diffusion, which
  on a 0.5 um finger left 0.115 um to the gate bar (M1.b); an n-tie inside
  ThickGateOx had 0.35 um of NWell around it where 0.62 um is needed (NW.e1);
  and rail vias ran past the end of a short tie (V1.c). The shifter now has
  its own strip extension from the strip's middle, 0.65 um of NWell and a via
  strip inside each tie's metal1.

Latch offset from its own wiring
  The first extracted latch read -1.31 mV at tt against +0.05 mV on the
  schematic, then -3.3 mV after a first repair. The reset wire ran beside
  latch_b's track (1.79 fF against 0.61 fF between latch_a and set), and the
  clock track sat above latch_b only (0.78 fF against 0.16 fF); the
  StrongARM turns roughly 2 mV of offset out of each fF of such imbalance.
  The SR latch is now split into two mirrored halves, the latch tracks swap
  levels at the axis, the clock rises on the axis below them, and both
  crossings go through identical metal2 to metal5 stacks. The extracted latch
  reads 0.07 to 0.13 mV at tt, ss and ff.

SR latch on its symmetric point at the operating point
  ``make crossings`` at commit e9530ab read 231 uA of idle current in the
  latch bench at ff and -20 C, against 10 uA at every other crossing. The
  operating point had taken the SR latch's symmetric point, q and qb both
  at 1.50 V with both NOR gates conducting, which is a DC solution of any
  bistable; the drawn latch is mirrored, and the transient held the point
  until the first strobe. No row reads the idle current, so every row was
  met. A .nodeset of q did not move the operating point. The latch bench
  and the whole-macro fixture now start q low with .ic, as a latch powers
  up on one side, and the idle current there is 10.1 uA.

Latch rules
  The preamplifier's ring had no vias to vss, so LVS found the tail tied
  through the substrate alone; square 0.3 um via pads were below the metal
  area rule; and the generator's metal2 pads on the dummy resistors were too
  small where nothing joined them. Rail vias, 0.5 by 0.3 um pads along their
  track and extended dummy pads fixed them.

CI time
-------

Clock input buffer
  The calibrate samples took about 180 s at tt here and the macro about 10
  minutes a corner. ngspice's statistics and the time points of one run
  showed 12,200 of 14,080 accepted points within 5 ns after a clock edge,
  and a run of the first microsecond, before reset is released, still took
  about 94 points a clock period. They were spent on the sg13g2_buf_1 that
  buffered the clock pin into the logic's bridge: every one of its
  transitions took about 30 steps of 7 to 30 ps, and the buffer loads
  nothing analog. Loading it with 5 or 20 fF took more points, not fewer.
  The bridge now senses the clock at the pin: a calibrate run at tt took
  84 s in place of 175 s, with the same code, overlap and steps, and the
  macro run 144 s, with THD and amplitude unchanged. reltol 1e-3 in place of
  1e-4 also halved the run, but was not kept, because the offset that the
  rows judge is read to a few microvolts.

Input range by one sweep
  The inputrange bench took about 8 minutes a corner for some 200 .ac runs,
  each solving its operating point afresh with gmin stepping. The gain now
  comes from one .dc sweep of the common mode made with out held at 1.575,
  1.6 and 1.625 V. With vref as the inner sweep, each step back from 1.625
  to 1.575 V left some points on a false operating point with out near
  0 V, and tighter tolerances made every point need gmin stepping; with the
  common mode as the inner sweep every point held its vref. The bench takes
  20 s, matches the old .ac gains within 0.007 dB at all 231 of their points
  and the old edges exactly, and fails when a point leaves its vref or the
  sweep's gain at 1.6 V differs from one .ac run by 0.1 dB.

With every block extracted, the CI run of commit bb8e556 took 1,027 s on
eight cores: the calibrate samples took 99 to 157 s each, the macro bench 176
to 211 s a corner and the inputrange bench 13 to 15 s, and the drawn blocks'
own configurations ended within 29 to 238 s beside the macro's.

ADC-driver rows
---------------

Sampling capacitor that never held its sample
  The kick bench first held the SAR's 2 pF at the far end of the range
  through a voltage-controlled switch whose threshold had the wrong sign, so
  the hold switch was open before the kick and the capacitor was never at
  its held level when it met out. The hold switch's threshold is now
  negative, so that it is closed until the kick and opens as the sampling
  switch closes.

A string compare in the control language
  ``if $direction = fall`` in ngspice's control language did not compare
  the two words as expected, so the falling case never set its levels. The
  loop now counts numbered cases and takes each direction's name from a
  list.

Two plots in one wrdata
  The kick's two directions come from two transients, and wrdata wrote their
  vectors against one time scale that fitted neither. Each direction is now
  put on a common scale of time after the kick (linearize, then setscale)
  before one wrdata.

Temperature lost at a reset
  In the drift bench, ngspice's ``reset`` put the temperature back to the
  deck's, so a reading after a reset was taken at 27 C whatever the option
  said. No reset now stands between the readings at -20 and 85 C, and the
  bench prints the shift of nbias between them, which must be at least
  30 mV (row offset_drift_temperature), as proof that the temperature
  moved.

CMRR from the column
  The first CMRR drove the common mode at the column source. The 10 kOhm
  source and the input's gate capacitance turn part of a common-mode signal
  into a differential one above a few kHz, so the row read the column's
  pole, not the op-amp. CMRR is now solved from the voltages at both op-amp
  inputs in two runs.

Power-down
----------

Output port joined to nothing in the logic's netlist
  With no output buffers in the routed logic, s_in and round are one flop
  and one net, and openroad's CDL lists both ports with round joined to
  nothing. In the power-down bench the floating round line sat between the
  rails at its level shifter, which drew 3.8 uA from avdd at tt. The outputs
  keep their buffers, and the netlist's converter now fails on a port that
  no instance reaches.

Operating point of the routed logic
  The power-down bench, with some 2,300 transistors of routed logic and its
  flops, found no operating point at tt. Every source now rises from 0 V over
  the first 0.1 us, where the operating point is found at once.

Time step lost at a clock edge in power-down
  At tt the same bench then stopped with "timestep too small" at a rising
  clock edge in power-down, at 2.75 us on the bias mirror's gate, and after
  a capacitance and a leakage resistor were put on the opened bias line, at
  3.15 us on vcm; reltol 1e-3 moved it to 2.35 us. With trapezoidal
  integration in place of gear that deck ran to its end, but a shorter one
  stopped at 0.55 us, on pd; abstol 1e-11 and gmin 1e-11 did not help,
  and rshunt 1e13 moved the stop to 2.35 us. With the clock's edges at 2 ns
  in place of 1 ns, as in the latch bench, every deck ran to its end. The
  bench keeps the bias line's 1 pF and 10 GOhm, which a chip's bias line
  has, the trapezoidal rule and the 2 ns edges; its figures are averages of
  the supplies' charge over whole clock periods.

A comparison that wrote a file
  ``let done_kept = done_end > half`` in the wake bench was read by ngspice as
  a redirection: it wrote a file named half and printed 1.2 for done. The
  bench now sets the flag inside an if.

The last point of a run
  ``meas ... at=`` on a run's stop time is outside the run's interval in
  ngspice and failed the wake bench; it reads 20 ns before the stop.

Out1 pull-up fault not seen at equilibrium
  The first analog power-down bench started in power-down at its operating
  point. With the pull-up of out1 left out, out1 then sat 13 mV below avdd by
  leakage alone, stage 2 was off and the fault passed. Entering power-down
  from the normal mode, out1 keeps its charge, M6 holds the output at 2.7 V
  and 30.7 uA flows at ff. The bench now runs from the normal mode into
  power-down, as the macro does, and the pull-up stays: it sets out1 within
  microseconds in place of leakage's milliseconds.

SR latch at its symmetric point in an .op
  The same bench as a plain .op put the sampling latch's SR latch on its
  symmetric point, with both NOR gates conducting 170 uA at ff. It starts
  the latch's output low, as the whole-macro fixture does.

Power-down current at ff
  The power-down current row reads the whole macro with the routed logic as
  the kit's transistors, the clock running and the ibias pin fed from a kit
  PMOS mirror. At ff and 85 C it read 2.71 uA against 1 uA, of which the
  analog blocks and the mirror drew 5 nA and dvdd the rest. An operating
  point of the routed block alone gave its leakage cell by cell (each cell
  with its inputs low, ff, 85 C, 1.32 V): 21 nA a flop (sg13g2_dfrbpq_1),
  14 nA a hold delay cell (sg13g2_dlygate4sd3_1), 21 nA an sg13g2_buf_4 and
  6 nA an sg13g2_buf_1, 17 nA the clock gate, and 0.4 to 9 nA the gates. The
  33 flops alone leak 0.69 uA, and the 59 delay cells that hold repair puts
  in at the flow's 0.1 ns margin 0.82 uA; the clock's edges at the clock
  gate's input add about 0.4 uA, the difference between the run and the
  operating point. Three attempts, each run by the power-down bench at ff:

  1. The clock gate in front of the logic as first routed: 2.71 uA.
  2. A clock tree of sg13g2_buf_1 and no input buffers: 2.55 uA. This is
     the routed logic now. The bench as it now runs (the reset released
     in power-down, 2 ns clock edges, the trapezoidal rule, an average over
     2.5 to 3 us) reads 2.780 uA at ff, 0.232 uA at tt and 0.112 uA at ss.
  3. Hold repair to a 0.02 ns margin, 35 delay cells: 2.25 uA, but the
     routed hold slack at the fast corner fell to -0.0012 ns, so the margin
     stays at 0.1 ns.

  With every delay cell gone the flops, the clock gate and the gates would
  still leak about 1 uA, and the clock's edges add to that, so the row is
  out of reach for logic that keeps its state in the kit's flops at 1.32 V
  and 85 C. Meeting it needs the logic's supply cut in power-down, with the
  code and done kept in avdd-domain latches, which is a change of the
  macro's plan. The row stays unmet in signoff/pending with its three
  attempts; at tt and ss it is met.

CI time with the power-down and ADC-driver rows
  The first CI run with the new rows, at commit e74e39e, took 1,951 s on
  eight cores, past the 30 minutes that CI aims at. signoff runs the
  specification's rows first, so the project's power-down runs (450 to
  475 s a corner under load, the logic as transistors) and wake runs started
  last and set the end of the spec check at 1,417 s; the faults check then
  took 415 s, of which the missing R1 unit's two THD runs took 245 s. That
  fault now fails a closed-loop gain row on the kick bench (some 25 s a
  corner), and the power-down bench averages five periods after a reset
  released in power-down, in place of ten after a stopped search: its runs
  took 346 to 441 s under load. The CI run of commit bd7aaba took 1,878 s,
  still past the aim: the spec check took 1,434 s and the faults check
  329 s, set now by the rounding and bias-diode faults, which run through
  the fitted model (about 5 minutes each). The CI run of commit 38fbed7,
  which changed only documents, took 2,056 s, with the spec check at
  1,549 s, so the time varies by some 10 % from run to run here. The
  power-down and wake rows now have a configuration of their own,
  signoff/sibling_ota_powerdown.toml, on the same extracted blocks, which
  CI runs beside the macro's, so that their whole-macro runs start at once
  rather than after the specification's rows. The CI run of commit eee0ecb
  took 1,786 s: the power-down configuration's runs took 706 s, and the
  macro's spec check took 1,438 s and its faults check 265 s. That is
  within the 30 minutes by 14 s only, against the 10 % that runs vary by.

Compact op-amp core
-------------------

x joined to out1 in the first compact core
  The first draw of the compact core failed LVS with x and out1 as one net.
  The DAC's x pin came out level with stage 1's x and out1 pins, so the x
  wire on metal3 ran through the via stack that takes stage 1's out1 pin up
  to metal3. x now runs on metal4 and out1 on metal3 between stage 1 and the
  DAC.

Rules broken by the first compact core
  The kit's deck found three faults. The two middle rows of M7 face each
  other with their gate pads, and they were spaced 0.3 um apart by the pads'
  contacts rather than their poly (Gat.b, 30 places); they are now 0.8 um
  apart. The nbias line on metal4 jogged 0.5 um between the pads of the two
  stages and left a notch (M4.b); it is now straight at the height that both
  pads share, and the script stops if they overlap by less than 0.8 um. The
  core drew a via stack of its own over the stack at Cc's bottom plate in
  stage 2, and the two cut arrays came too close (V2.b); the out wire now
  starts on stage 2's stack.

out to nbias above its budget
  The extraction of the compact core gives 20.95 fF between out and nbias
  against the budget of 5 fF (``signoff extract signoff/ota_core.toml
  ota_core`` at commit b607b2c, read by ``make pex``). All of it is inside
  stage 2: stage 2 extracted alone from the same GDS gives the same figure,
  and no wire of nbias passes near out. The sink M7 has its gates on nbias
  and its drains on out, and the kit's generator puts each drain strip's
  metal1 0.06 um from its gate. A lone 30-finger row of the kit's hv NMOS at
  4 um by 1 um (``magic::gencell sg13g2::sg13_hv_nmos``, extracted by Magic
  with ``ext2spice cthresh 0``) gives 3.41 fF between its gates and its drain
  strips, so the 120 fingers of M7 carry 13.6 fF before any wiring, and the
  gate bars beside the ends of the drain strips add most of the rest.
  Narrowing the drain straps in the gaps between facing rows to 0.6 um took
  0.3 fF off. No placement or shield met the budget while M7 kept the
  generator's full drain contacts.

  The third attempt leaves each drain strip of M7 one contact, at the end
  that faces the gap where the strip is carried to its out strap, and erases
  the rest of the strip's metal1 in the row's cell. M7's size, unit and
  fingers and its drain diffusion are unchanged, and the strips no longer
  reach the gate bars. Each variant below passed ``make all layout rules``
  and ``signoff run signoff/ota_core.toml`` (DRC, LVS and the open-loop gain
  row), and its figures are read from the extracted layout by ``make pex``,
  except nbias to everything, which was summed by hand from the same
  extraction. The kept variant is commit 0112c40, and the others are that
  commit with the contact, the metal1 width or the source straps set back as
  listed.

  ========================  =======  ============================  ========  ===========  ===========
  drain contact             metal1   vss source straps             out to    out to       nbias to
                                                                   nbias,    everything,  everything,
                                                                   fF        fF           fF
  ========================  =======  ============================  ========  ===========  ===========
  full, 3.86 um (6466f88)   0.26 um  outer half of each row        20.95     141.55       157.53
  1.0 um at the gap end     0.26 um  outer half of each row        8.16      114.61       146.76
  0.6 um at the gap end     0.26 um  outer half of each row        6.75      112.00       145.58
  one cut at the gap end    0.26 um  outer half of each row        5.54      109.82       144.59
  one cut at the gap end    0.16 um  outer half of each row        5.37      109.63       144.43
  one cut at the gap end    0.16 um  up to 0.4 um from the drains  4.02      113.18       146.70
  ========================  =======  ============================  ========  ===========  ===========

  Shorter contacts and narrower metal1 stopped at 5.37 fF, because the out
  straps in the gaps still reach the gates over the drain halves of the
  rows, where no metal covered them. With stage 2 of the variant with 0.16
  um metal1 and the straps on the outer halves flattened from its GDS and
  extracted by Magic alone (``extract all``, ``ext2spice cthresh 0``),
  erasing the out straps and their vias took about 2 fF off. The vss straps
  now run over the rows up to 0.4 um from the drain edge and shield the
  gates, which meets the budget at 4.02 fF. The last variant is kept, and
  ``make pex`` now runs on to the blocks' rows.

  At tt the open-loop and loop benches on the extracted core give the same
  DC gain of 76.85 dB at commits 6466f88 and 0112c40, a unity-gain frequency
  of 23.83 and 24.05 MHz, a crossover of 11.10 and 11.19 MHz and a phase
  margin of 69.81 and 69.84 degrees (``signoff sim signoff/sibling_ota.toml
  openloop --corner tt -j 1``, and the same for ``loop``). ``make rules``
  and the core's area (26,716 um2) are unchanged. Each drain strip's current
  now leaves through one contact and the silicided diffusion. That
  resistance was not extracted (the extraction is capacitance only), and it
  is in series with a sink in saturation.

Drain hook of the kit's generator on the source strips
  The first draw of the shortened drain contacts used the generator's own
  hook for drawing drains. The generator names the strip at the west end of
  a row a drain, so its drains are the strips that stage 2 wires to vss.
  The hook shortened the sources, their vias on the rows' outer halves
  landed on no metal, and LVS (``make pex`` on the working tree over commit
  6466f88) found 67 devices against the schematic's 4. The contacts are now
  trimmed in the row's cell after the generator has drawn it, on the strips
  that stage 2 wires to out.

Phase margin under the plan's budget at ff
  The drawn core gave 61.2 to 61.8 degrees at ff against the plan's budget
  of 65 (loop bench, extracted blocks). Rz was 2.8 um by 2 um, about
  1.4 squares, barely above 1/gm6, so its zero sat far above the crossover
  and added no phase. Lengthened, Rz moves the zero into the left
  half-plane ahead of the output pole: at 6 um the margin at ff read 65.25
  degrees, at 8 um 67.38, at 10 um 69.47, with the unity-gain frequency at
  ss 21.4, 22.5 and 24.3 MHz (loop and openloop benches at ff and ss on the
  first floorplan, commit 3f80b92 with Rz changed). Rz is now 8 um, where
  the margin keeps 2 degrees over the budget: 67.40 degrees at ff and 72.19
  at ss, with 24.3 MHz at ss, on the compact core (commit 6466f88). Cc was
  left at 3 pF, since a larger Cc would trade the unity-gain frequency for
  what Rz gives without it. The kick at ff settled in 41 and 73 ns, THD at
  tt read -76.2 dBc and the input noise at ff 24.8 nV/rtHz with the 8 um Rz.

Power-down bench stopped in the supplies' ramp
  With Rz lengthened, the power-down bench stopped at ss with 'timestep too
  small' 32 ns into the supplies' 0.1 us ramp (on vin, then on the
  reference mirror's gate once the mirrors were at one unit), so the row
  got no value at ss, where it had read 0.112 uA. A ramp of 0.2 us moved the
  stop to 94 ns (on ibias). 0.1 fF on every node (cshunt) let ss through
  but stopped ff at a clock edge 0.25 us after the release (on ibias), and
  1 pF more on the bias line stopped ff at the same edge. The supplies now
  ramp over 0.3 us, pd rises at 0.35 us and the reset is released at
  0.4 us; the averages still start at 2.5 us. With that timing and no
  cshunt (``signoff sim signoff/sibling_ota_powerdown.toml powerdown --at
  ramp=0.3e-6 --at rise=0.35e-6 --at release=0.4e-6`` on the tree before
  commit a3a4bda, which made it the deck's own) the bench read 0.233 uA at
  tt, 0.114 uA at ss and 2.780 uA at ff, as before.

Latch bench stopped at ff and -20 C
  The crossings at commit 312d851 ran every bench but one: the latch bench
  at ff and -20 C stopped with 'timestep too small' at 6.15 us, in its fine
  ramp, on ibias, which the bench fed from an ideal source with nothing but
  the bias mirror's pin switch on the node. The bench now puts 1 pF of bias
  line on ibias, as the power-down bench does. It then passed at ff and
  -20 C (offset 0.087 mV, kick 1.898 mV), and read the same figures as
  before at tt, ss and ff (``signoff sim tb/crossings.toml latch`` and
  ``signoff sim signoff/sibling_ota.toml latch``).

Bias mirrors at one unit
------------------------

Unit legs above their ratio
  With the diode MN0 as three 4 um by 1 um fingers and each leg one such
  finger, the legs were expected to carry 10/3 uA. They carry 3.96 uA at tt
  (3.84 at ss, 4.05 at ff; operating_point bench, schematic), because their
  drains sit near 2.4 V against the diode's 0.72 V, and the 1 um hv NMOS
  gains some 11 % a volt there. With MP1 left at 24 units the DAC unit, and
  the trim step with it, would rise 22 % over its former 0.135 uA. MP1 and
  its cascode MP2 now have 29 units (0.137 uA a unit at tt). The pcas diode
  MP3 then took 22 % more current, and in the trim bench (schematic, MP3 at
  4 um) about 0.04 V of headroom moved from the DAC cascodes (0.296 V at ff)
  to the unit sources (0.329 V at ss). MP3 is now 4.4 um wide, where both
  keep 0.31 V.

Last rail cut past the latch preamplifier's ring
  With the tail drawn as three unit fingers the preamplifier's ring became
  narrower, and the last 1 um via1 of the vss rail overhung the ring's end
  (V1.c and the Metal1 endcap rule). The cuts now stop 0.6 um short of the
  ring's end.
