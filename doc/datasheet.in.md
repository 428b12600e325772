# sibling-ota

<!-- written by make datasheet (doc/datasheet.tcl) from doc/datasheet.in.md; edit the template -->

sibling-ota is a self-calibrating two-stage op-amp hard macro on IHP SG13G2,
connected as a non-inverting gain-of-two driver between a sensor readout
column and a 10-bit SAR ADC. It swings 1.6 Vpp (0.8 to 2.4 V) around a 1.6 V
common-mode reference into 2 pF. At power-up it trims its own input offset:
the inputs are tied to vcm, a sampling latch reads the sign of the output, and
a successive-approximation search in 1.2 V logic sets a 6-bit current DAC at
the first stage's mirror nodes within 64 cycles of a 10 MHz clock.

The figures below come from the signoff run of @COMMIT@ and from the records
named beside each table. Every analog block (the op-amp core with both stages,
Cc, Rz and the trim DAC, the bias mirror, the feedback network, the input
switches, the sampling latch and both level shifters) is simulated from its
drawn and extracted layout (capacitance only). The calibration logic runs as
RTL through d_cosim, except in the power-down current row, where it is the
routed block as the kit's transistors.

## Ports

| port | direction | domain | function |
| --- | --- | --- | --- |
| avdd | supply | 3.0 to 3.6 V | analog supply |
| vss | supply | 0 V | ground and substrate |
| dvdd | supply | 1.08 to 1.32 V | logic supply |
| vin | input | avdd | column input, through the column's 10 kOhm source |
| vcm | input | avdd | 1.6 V common-mode reference. It carries the feedback network's current, (out - vcm)/40 kOhm, so it must be driven from a low impedance (the benches use 100 Ohm). A source resistance R lowers the gain by a fraction of about R/40 kOhm. |
| ibias | input | avdd | 10 uA bias current, sunk by the macro from avdd |
| out | output | avdd | gain-of-two output, 2 pF load |
| clk | input | dvdd | 10 MHz calibration clock |
| rst_n | input | dvdd | reset, active low; its release starts the calibration and must come only once avdd, dvdd and ibias are up |
| pd | input | dvdd | power-down, active high; may move at any time |
| done | output | dvdd | high once the trim code is fixed |
| code0 to code5 | output | dvdd | kept trim code, mid-scale 32 |

## Operating conditions

| condition | minimum | typical | maximum |
| --- | --- | --- | --- |
| avdd | 3.0 V | 3.3 V | 3.6 V |
| dvdd | 1.08 V | 1.2 V | 1.32 V |
| temperature | -20 C | 27 C | 85 C |
| input common mode | @LOW@ V | 1.6 V | @HIGH@ V |
| output swing | 0.8 V | | 2.4 V |
| load | | 2 pF and the feedback network | |

The input range is measured at 3.0 V and -20 C at ss, where it is narrowest.
The corners are tt (3.3 V, 1.2 V, 27 C), ss (3.0 V, 1.08 V, -20 C, wcs
passives) and ff (3.6 V, 1.32 V, 85 C, bcs passives).

## Operation

**Start-up.** The release of rst_n starts the calibration: the inputs are
tied to vcm, and a search of six decisions, ten clock cycles each, fixes the
trim code within 64 cycles of the 10 MHz clock. done then rises, the code
stays on code0 to code5, and the column is switched in. rst_n must be
released only once avdd, dvdd and ibias are up (the calibration benches
release it 1 us after them). A release before avdd and ibias are up ends the
search on a wrong code, which is kept until the next reset.

**Power-down.** pd passes a two-flop synchroniser in the logic. A search in
progress stops there: the code returns to mid-scale and the search is owed.
On the next edge the analog power-down rises from a flop and reaches the
analog blocks through a level shifter. In power-down a series switch opens
the ibias pin ahead of the bias diode and its filter, nbias is held at vss,
pbias and pcas at avdd, and a PMOS in stage 2 holds out1 at avdd, so that
the output device is off and the output rests at vcm through the feedback
network (@PD_OUT@ mV from vcm at tt, wake bench). Then the clock stops at the
kit's integrated clock gate (sg13g2_lgcp_1), so that the logic draws only
leakage and the clock gate's own input stage. A reset held low with pd high
is a biased state: the analog powers down again on the release. The current
in power-down is in the results (powerdown bench, with the routed logic as
the kit's transistors): the analog blocks draw a few nA, and at ff and 85 C
the logic's leakage alone passes the 1 uA row, which stays open in
signoff/pending with three attempts.

**Wake.** pd falling opens the clock gate without a clock (its latch is the
first synchroniser stage), and the analog power-down falls three cycles
later. After done, the code and done are kept and no calibration runs: the
output is back within 0.78 mV of its value before power-down @WAKE@ us after
pd falls at tt (wake bench). On the way, the output swings once towards
0.8 V for about 100 ns while stage 2's sink returns before stage 1. A search
that pd interrupted, and a reset released in power-down, restart from
mid-scale 64 cycles after the analog power-down falls, once the bias is back.

Power-down and wake at tt, the column held at 2.0 V (wake bench, extracted
blocks, logic in d_cosim):

![power-down and wake](datasheet_wake.png)

## Results

Worst is the run nearest the limit, over corners and mismatch seeds.

@RESULTS@

The noise row is referred to the column source, so it holds the 10 kOhm source
and the feedback divider as well as the op-amp. ngspice's .noise gives the
noise of the op-amp in its normal mode, with the switches static.

## ADC driver

The SAR converter's sampling capacitor, the specification's 2 pF, meets out
through 100 Ohm at the start of each acquisition while it still holds the
far end of the range: 0.8 V when the output sits at 2.4 V, and the reverse.
The output and the capacitor are within 0.78 mV (half an LSB of 1.6 V in 10
bits) of their final value @KICK_RISE@ ns (rising) and @KICK_FALL@ ns
(falling) after the kick at tt, against a 1 MS/s converter's 250 ns
acquisition (kick bench, extracted blocks):

![settling after the sampling kick](datasheet_kick.png)

Figures at each corner (kick, slew and rejection benches, extracted blocks;
the slew rate is the average slope from 20 to 80 % of a 1.6 V step into
2 pF; PSRR is the avdd rejection in the gain-of-two loop referred to the
input, CMRR the open-loop rejection from the voltages at both op-amp
inputs, both without mismatch):

@ADC@

Supply and common-mode rejection against frequency at tt (rejection bench,
extracted blocks):

![PSRR and CMRR](datasheet_rejection.png)

The trimmed offset over temperature, at tt over 10 mismatch seeds: each
sample is trimmed once at 27 C by a search by .op with the code on sources,
on the op-amp fixture, then read at -20 and 85 C on the same netlist, and at
27 C again at the end to show that the mismatch draws were kept (drift
bench, extracted blocks):

@DRIFT@

## Curves

Open-loop gain and phase at tt, ss and ff (openloop bench, extracted blocks):

![open-loop gain and phase](datasheet_bode.png)

The sign-off's extraction leaves the capacitance of each rppd resistor's
body on a node of its own, which loads neither end. With that capacitance
split onto each resistor's two ends, the loop and thd benches at tt give
(@RPPD_SOURCE@):

@RPPD@

Output spectrum at tt, 1.6 Vpp at 100 kHz, from the coherent record of the
thd bench (extracted blocks):

![output spectrum](datasheet_spectrum.png)

Start-up calibration at tt, output and trim code from reset release to the
fixed code (macro bench, extracted blocks):

![calibration](datasheet_calibration.png)

Input offset before and after trim over mismatch seeds at tt (@MC_SOURCE@):

![offset before and after trim](datasheet_offset.png)

Open-loop gain against the input common mode at ss, 3.0 V and -20 C, with
the tail's saturation margin. The dashed lines are the low edge, where the
tail leaves saturation, and the high edge, where the gain falls 6 dB
(inputrange bench, extracted blocks):

![input range](datasheet_range.png)

## Operating point

Every NMOS that sinks a bias current is a whole number of unit fingers, 4 um
by 1 um, the finger of the bias mirror's diode, which carries 10 uA in three
of them. By design the tail carries 60 uA, the stage-2 sink 400 uA and the
latch preamplifier's tail 10 uA. Their currents below are read from the
schematic's devices at the operating point of the op-amp in gain of two at
mid-scale code. The last column is the avdd current of the same operating
point on the extracted blocks (op-amp, bias mirror, feedback network, input
switches and latch), without the 10 uA that the bench feeds into ibias.
Figures from @DEVICE_SOURCE@:

@OPERATING@

The stage-2 device carries more than the sink's 400 uA because the sink's
drain sits at the 1.6 V output, against 0.7 V on the diode.

## First stage sizing

The first stage is sized in this order: the unity-gain frequency into the load
gives gm1, the current budget gives gm/ID and W/L, and L is the larger of the
length for gain and the length that keeps the pair's flicker noise low at
100 kHz. The pair is 80 um by 1.2 um a side at 30 uA. Figures from
@DEVICE_SOURCE@:

@SIZING@

## Layout

Every analog block is drawn by one Magic script of its own from the devices
of its schematic, passes the kit's DRC deck, matches its schematic in netgen
and is extracted with its wiring capacitance. The core holds, west to east in one
row on its vss rail, stage 1 (a common-centroid pair with dummies at both
ends, an interdigitated mirror and the tail in unit fingers), the trim DAC (a
common-centroid array of units in a ring of dummies) and stage 2 (the sink,
Cc as four cap_cmim units with Rz beside them, and the output device, in one
column). Its inputs are on the west edge, out on the east edge, and the bias
and DAC gate lines on the south edge. The
feedback network's eight 5 kOhm units lie in one row with a dummy at each
end, R2 and R1 interleaved common-centroid (A B B A A B B A). Each input
switch has its NMOS and PMOS side by side, with a and b on alternate strips
so that each side gets the same diffusion.
The bias mirror's NMOS diode, its two legs and the power-down device on
nbias are unit fingers interdigitated in one row between dummies, and its
cascoded PMOS pair is crossed over two rows with a dummy at each outer end
of the source device's rows. The filter capacitor sits beside nbias. The sampling latch has its preamplifier
pair common-centroid with dummies, its 200 kOhm loads as interleaved series
units, and its StrongARM and SR latch mirrored about the axis on which the
clock rises. Each block also meets a row of its own on its extraction alone,
in a signoff configuration of its own (worst over tt, ss and ff, and over 10
mismatch seeds for the divider):

@BLOCKS@

The sampling latch's own row has no mismatch. Over @LATCH_SEEDS@ mismatch seeds at
tt, on the latch's extraction with its kickback (@LATCH_SOURCE@), its
offset has a sample standard deviation of @LATCH_SIGMA@ mV and a worst of
@LATCH_WORST@ mV, against a budget of 2 mV sigma. Referred to the op-amp's
input, the offset is divided by the decide window's integration gain of
at least 50.

The drawn analog area of the macro, each block counted once per instance,
is @TOTAL_AREA@ um2, without the calibration logic.

The pictures below are drawn by `make layout-png` from the GDS that the
layout scripts of commit eee0ecb write: the core (242.1 by 110.35 um, stage 1
west, the trim DAC in the middle, stage 2 east), then the leaves.

![drawn core](ota_core.png)

![drawn leaves](leaves.png)

## Gate voltage at 3.6 V

The level shifters and the sampling latch swing their gates over the full
avdd. Their devices use the lengths that the kit rates for 3.3 V (at least
0.6 um NMOS and 0.5 um PMOS). At ff, 3.6 V, the largest gate voltage in the
macro bench is @GATE@ V, beyond the 3.3 V rating for the whole time that the
macro is powered at that supply. The input switches' gates swing over avdd
too, but their channels sit between 0.8 and 2.6 V, so their oxide sees at
most about 2.8 V and their drain to source at most about 1 V; they keep
lengths of 0.45 um (NMOS) and 0.4 um (PMOS) for their on-resistance.

## Crossings

The block benches also ran once at crossings of the ranges beyond the three
corners (@CROSSING_SOURCE@), and @CROSSING_VERDICT@. The
crossings are listed in the records of long runs; the inputrange bench runs at
3.0 V and -20 C at each, and the shifters bench alone runs at ss_wide:

@CROSSINGS@
