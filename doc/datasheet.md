# sibling-ota

<!-- written by make datasheet (doc/datasheet.tcl) from doc/datasheet.in.md; edit the template -->

sibling-ota is a self-calibrating two-stage op-amp hard macro on IHP SG13G2,
connected as a non-inverting gain-of-two driver between a sensor readout
column and a 10-bit SAR ADC. It swings 1.6 Vpp (0.8 to 2.4 V) around a 1.6 V
common-mode reference into 2 pF. At power-up it trims its own input offset:
the inputs are tied to vcm, a sampling latch reads the sign of the output, and
a successive-approximation search in 1.2 V logic sets a 6-bit current DAC at
the first stage's mirror nodes within 64 cycles of a 10 MHz clock.

The figures below come from the signoff run of commit eee0ecb on 2026-12-26 and from the records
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
| input common mode | 0.9126 V | 1.6 V | 2.87 V |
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
network (2.784 mV from vcm at tt, wake bench). Then the clock stops at the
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
output is back within 0.78 mV of its value before power-down 1.036 us after
pd falls at tt (wake bench). On the way, the output swings once towards
0.8 V for about 100 ns while stage 2's sink returns before stage 1. A search
that pd interrupted, and a reset released in power-down, restart from
mid-scale 64 cycles after the analog power-down falls, once the bias is back.

Power-down and wake at tt, the column held at 2.0 V (wake bench, extracted
blocks, logic in d_cosim):

![power-down and wake](datasheet_wake.png)

## Results

Worst is the run nearest the limit, over corners and mismatch seeds.

| row | limit | worst | at | typical (tt) | least | greatest | netlist |
| --- | --- | --- | --- | --- | --- | --- | --- |
| open-loop sign, +1 where the + input raises the output | >= 1  | 1 | tt | 1 | 1 | 1 | extracted blocks |
| open-loop DC gain into 2 pF and the feedback network | >= 70 dB | 76.41 | ff | 76.84 | 76.41 | 76.84 | extracted blocks |
| open-loop unity-gain frequency into 2 pF and the feedback network | >= 10 MHz | 22.62 | ff | 23.08 | 22.62 | 23.18 | extracted blocks |
| phase margin of the gain-of-two loop | >= 55 deg | 67.57 | ff | 70.05 | 67.57 | 72.47 | extracted blocks |
| THD at 1.6 Vpp output and 100 kHz | <= -60 dBc | -75.26 | ss | -75.98 | -76.53 | -75.26 | extracted blocks |
| THD at 1.6 Vpp output and 100 kHz, stretch | <= -70 dBc | -75.98 | tt | -75.98 | -75.98 | -75.98 | extracted blocks |
| input offset after calibration, magnitude, every seed | >= -0.6 and <= 0.6 mV | -0.3245 | ff sample 6 | -0.2901 to 0.08526 | -0.3245 | 0.2382 | extracted blocks |
| spread of the input offset before trim (stretch) | none  | 1.16 | tt, sigma of 10 samples | 1.16 | 1.158 | 1.162 | extracted blocks |
| smaller of the two trim excursions from mid-scale | >= 15 mV | 16.61 | ss | 18.02 | 16.61 | 19.97 | extracted blocks |
| clock cycles from reset release until the code is fixed | <= 64  | 63 | tt | 63 | 63 | 63 | extracted blocks |
| input noise at 100 kHz, referred to the column source | <= 30 nV/rtHz | 24.81 | ff | 23.07 | 21.67 | 24.81 | extracted blocks |
| power from every supply and the bias input | <= 3 mW | 1.741 | tt | 1.741 | 1.741 | 1.741 | extracted blocks |
| lowest input common mode, at 3.0 V and -20 C | <= 1.2 V | 0.9126 | ss temp=-20 vdd=3.0 | 0.8637 | 0.8126 | 0.9126 | extracted blocks |
| highest input common mode, at 3.0 V and -20 C | >= 2.0 V | 2.87 | ss temp=-20 vdd=3.0 | 2.885 | 2.87 | 2.895 | extracted blocks |
| whole macro, calibration then 1.6 Vpp at 100 kHz | <= -60 dBc | -75.97 | tt | -75.97 | -75.97 | -75.97 | extracted blocks |
| whole macro, calibration then 1.6 Vpp at 100 kHz, every corner | <= -60 dBc | -75.26 | ss | -75.97 | -76.53 | -75.26 | extracted blocks |
| model THD against the transistors, same corner | <= 4 dB | 0.2607 | ss | 0.2169 | 0.1331 | 0.2607 | model, fitted from the extracted blocks |
| SFDR of the model over a 4096-point coherent record (stretch) | >= 72 dB | 75.8 | tt | 75.8 | 75.8 | 75.8 | model, fitted from the extracted blocks |
| failed checks of the self-checking logic bench | <= 0  | 0 | no corner (Icarus) | 0 | 0 | 0 | RTL in Icarus |
| outputs unknown after reset | <= 0  | 0 | no corner (Icarus) | 0 | 0 | 0 | RTL in Icarus |
| worst setup slack of the routed logic, slow and fast corners | >= 0 ns | 77.84 | slow and fast | 77.84 | 77.84 | 77.84 | routed logic |
| worst hold slack of the routed logic, slow and fast corners | >= 0 ns | 0.0974 | slow and fast | 0.0974 | 0.0974 | 0.0974 | routed logic |
| violations left after detailed routing | <= 0  | 0 | no corner (one layout) | 0 | 0 | 0 | routed logic |
| rounding move over one code step; both shift the offset the same way | >= 0.35 and <= 0.65  | 0.4907 | ss | 0.4913 | 0.4907 | 0.4921 | extracted blocks |
| time that S_cn is closed before S_fb opens, at the switch gates, every decide edge | >= 50 ns | 101.5 | ff sample 6 | 101.8 | 101.5 | 102.8 | extracted blocks |
| sampling latch offset with kickback at the operating point, out near vcm | >= -0.5 and <= 0.5 mV | 0.128 | ff | 0.109 | 0.071 | 0.128 | extracted blocks |
| largest vcm excursion in the 20 ns after a strobe edge | <= 5 mV | 1.839 | ff | 1.105 | 0.589 | 1.839 | extracted blocks |
| output amplitude of the THD bench; the THD rows stand for 1.6 Vpp out, a gain of two within 2.5 % | >= 1.56 and <= 1.64 Vpp | 1.595 | ff | 1.596 | 1.595 | 1.596 | extracted blocks |
| output amplitude of the whole macro after calibration; the THD rows stand for 1.6 Vpp out, a gain of two within 2.5 % | >= 1.56 and <= 1.64 Vpp | 1.595 | ff | 1.596 | 1.595 | 1.596 | extracted blocks |
| smallest VSD of the trim DAC's cascodes and the bias reference's cascode at codes 0, 32, 33 and 63; their saturation voltage is at most 0.16 V | >= 0.25 V | 0.315 | ff | 0.4612 | 0.315 | 0.5856 | extracted blocks |
| smallest VSD of the trim DAC's unit sources and the bias reference's source at codes 0, 32, 33 and 63; their saturation voltage is at most 0.19 V | >= 0.25 V | 0.3142 | ss | 0.3463 | 0.3142 | 0.3853 | extracted blocks |
| farthest point of any N+ area outside a well from its nearest substrate tie (LU.b), every drawn block | <= 20 um | 11.9 | no corner (one layout) | 11.9 | 11.9 | 11.9 | drawn blocks (GDS) |
| spaces beside wide metal below the rule for their layer, width and run, every drawn block | <= 0  | 0 | no corner (one layout) | 0 | 0 | 0 | drawn blocks (GDS) |
| smallest space beside wide metal less the space that its rule requires, every drawn block | >= 0 um | 0.06 | no corner (one layout) | 0.06 | 0.06 | 0.06 | drawn blocks (GDS) |
| codes between the kept code and the nearest, offset 0.3 steps above code 31 at the mid-scale carry, through the model | >= 0 and <= 0  | 0 | tt | 0 | 0 | 0 | model, fitted from the extracted blocks |
| codes between the kept code and the nearest, offset 0.7 steps above code 31 at the mid-scale carry, through the model | >= 0 and <= 0  | 0 | tt | 0 | 0 | 0 | model, fitted from the extracted blocks |
| output and 2 pF top plate within 0.78 mV of final, after the capacitor held at 0.8 V meets out at 2.4 V through 100 Ohm; the later of the two | <= 250 ns | 45.67 | ss | 42.03 | 39.93 | 45.67 | extracted blocks |
| output and 2 pF top plate within 0.78 mV of final, after the capacitor held at 2.4 V meets out at 0.8 V through 100 Ohm; the later of the two | <= 250 ns | 72.01 | ff | 55.29 | 55.29 | 72.01 | extracted blocks |
| closed-loop DC gain from the settled outputs with the column at 2.0 and 1.2 V, both taken against vcm at the pin, as the converter's full scale sees it | >= 1.99 and <= 2.01  | 1.999 | ff | 1.999 | 1.999 | 1.999 | extracted blocks |
| rising slew rate, 0.8 to 2.4 V at the output into 2 pF, average slope from 20 % to 80 % of the step | >= 10 V/us | 19.51 | ss | 21.55 | 19.51 | 23.79 | extracted blocks |
| falling slew rate, 2.4 to 0.8 V at the output into 2 pF, average slope from 80 % to 20 % of the step | >= 10 V/us | 13.82 | ss | 15.29 | 13.82 | 17.07 | extracted blocks |
| avdd rejection at 100 kHz in the gain-of-two loop, referred to the input | >= 40 dB | 47.36 | ss | 47.66 | 47.36 | 47.8 | extracted blocks |
| common-mode rejection at 100 kHz, open loop, from the voltages at both op-amp inputs | >= 60 dB | 92.51 | ff | 93.78 | 92.51 | 94.81 | extracted blocks |
| input offset at -20 C with the code trimmed at 27 C, same mismatch sample | >= -0.6 and <= 0.6 mV | 0.269 | tt sample 2 | -0.2676 to 0.269 | -0.2676 | 0.269 | extracted blocks |
| input offset at 85 C with the code trimmed at 27 C, same mismatch sample | >= -0.6 and <= 0.6 mV | -0.367 | tt sample 2 | -0.367 to 0.1202 | -0.367 | 0.1202 | extracted blocks |
| offset at 27 C read again after both temperatures and a reset, less the first reading; the search and the temperatures saw one set of draws | >= -0.01 and <= 0.01 mV | 3.994e-07 | tt sample 6 | -1.389e-7 to 3.994e-7 | -1.389e-07 | 3.994e-07 | extracted blocks |
| fall of the bias diode's gate voltage from -20 to 85 C at 10 uA, which shows that both readings ran at their temperature | >= 30 mV | 65.35 | tt sample 9 | 65.35 to 65.44 | 65.35 | 65.44 | extracted blocks |
| unity-gain frequency of the fitted model's open loop into 2 pF and the feedback network | >= 16 MHz | 23.12 | ff | 23.53 | 23.12 | 23.62 | model, fitted from the extracted blocks |
| largest change of the output from the first period of the THD record to the second, a tenth of a -60 dBc harmonic | <= 0.08 mV | 0.01347 | ss | 0.01345 | 0.01344 | 0.01347 | extracted blocks |
| current from avdd, dvdd and the ibias mirror in power-down, logic as transistors, clk running at 10 MHz | <= 1 uA | 2.78 | ff | 0.2327 | 0.1143 | 2.78 | extracted blocks, logic as routed transistors |
| current from avdd and the ibias mirror 3 us after the op-amp fixture (op-amp, bias, divider, switches and latch) enters power-down from the normal mode; the analog share of the power-down current | <= 1 uA | 0.00437 | ff | 0.002216 | 0.001988 | 0.00437 | extracted blocks |
| pd falling after done to the output within 0.78 mV of its value before power-down, column held at 2.0 V, one calibration a corner | <= 5 us | 1.156 | ss | 1.036 | 0.895 | 1.156 | extracted blocks |
| difference between the code at the end of the wake and the code that calibration kept before power-down | <= 0  | 0 | tt | 0 | 0 | 0 | extracted blocks |
| done high at the end of the wake, 1 when it is; no new calibration after a wake | >= 1  | 1 | tt | 1 | 1 | 1 | extracted blocks |


The noise row is referred to the column source, so it holds the 10 kOhm source
and the feedback divider as well as the op-amp. ngspice's .noise gives the
noise of the op-amp in its normal mode, with the switches static.

## ADC driver

The SAR converter's sampling capacitor, the specification's 2 pF, meets out
through 100 Ohm at the start of each acquisition while it still holds the
far end of the range: 0.8 V when the output sits at 2.4 V, and the reverse.
The output and the capacitor are within 0.78 mV (half an LSB of 1.6 V in 10
bits) of their final value 42.03 ns (rising) and 55.29 ns
(falling) after the kick at tt, against a 1 MS/s converter's 250 ns
acquisition (kick bench, extracted blocks):

![settling after the sampling kick](datasheet_kick.png)

Figures at each corner (kick, slew and rejection benches, extracted blocks;
the slew rate is the average slope from 20 to 80 % of a 1.6 V step into
2 pF; PSRR is the avdd rejection in the gain-of-two loop referred to the
input, CMRR the open-loop rejection from the voltages at both op-amp
inputs, both without mismatch):

| corner | settling after the kick, rising (ns) | falling (ns) | slew rate, rising (V/us) | falling (V/us) | PSRR at 100 kHz (dB) | at 10 Hz (dB) | CMRR at 100 kHz (dB) | at 10 Hz (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 42.03 | 55.29 | 21.55 | 15.29 | 47.66 | 85.42 | 93.78 | 95.96 |
| ss | 45.67 | 63.87 | 19.51 | 13.82 | 47.36 | 83.19 | 94.81 | 97.54 |
| ff | 39.93 | 72.01 | 23.79 | 17.07 | 47.8 | 87.27 | 92.51 | 94.27 |


Supply and common-mode rejection against frequency at tt (rejection bench,
extracted blocks):

![PSRR and CMRR](datasheet_rejection.png)

The trimmed offset over temperature, at tt over 10 mismatch seeds: each
sample is trimmed once at 27 C by a search by .op with the code on sources,
on the op-amp fixture, then read at -20 and 85 C on the same netlist, and at
27 C again at the end to show that the mismatch draws were kept (drift
bench, extracted blocks):

| seed | code | -20 C (mV) | 27 C (mV) | 85 C (mV) |
| --- | --- | --- | --- | --- |
| 1 | 31 | 0.06727 | 0.04685 | 0.01876 |
| 2 | 25 | 0.269 | 0.01159 | -0.367 |
| 3 | 32 | 0.06409 | 0.08526 | 0.1202 |
| 4 | 30 | 0.02144 | -0.03851 | -0.1268 |
| 5 | 29 | -0.01268 | -0.1159 | -0.2718 |
| 6 | 31 | -0.2676 | -0.2901 | -0.3276 |
| 7 | 32 | -0.2093 | -0.1736 | -0.127 |
| 8 | 30 | 0.03124 | -0.04224 | -0.148 |
| 9 | 32 | -0.06102 | -0.03919 | -0.001401 |
| 10 | 31 | -0.2027 | -0.2089 | -0.2219 |


## Curves

Open-loop gain and phase at tt, ss and ff (openloop bench, extracted blocks):

![open-loop gain and phase](datasheet_bode.png)

The sign-off's extraction leaves the capacitance of each rppd resistor's
body on a node of its own, which loads neither end. With that capacitance
split onto each resistor's two ends, the loop and thd benches at tt give
(make rppd-split at a3a4bda on 2026-12-26, tt with every block extracted):

| figure at tt | as signed off | body capacitance split onto the ends | change |
| --- | --- | --- | --- |
| phase margin (deg) | 70.05 | 68.76 | -1.29 |
| THD (dBc) | -75.98 | -75.97 | 0.0004 |


Output spectrum at tt, 1.6 Vpp at 100 kHz, from the coherent record of the
thd bench (extracted blocks):

![output spectrum](datasheet_spectrum.png)

Start-up calibration at tt, output and trim code from reset release to the
fixed code (macro bench, extracted blocks):

![calibration](datasheet_calibration.png)

Input offset before and after trim over mismatch seeds at tt (make cal-mc at 7b9af93 on 2026-12-26, 20 seeds):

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
Figures from make records at 312d851 on 2026-12-26, schematic:

| corner | tail, M5 (uA) | stage 2, M6 (uA) | latch tail, M3 (uA) | avdd, extracted (uA) |
| --- | --- | --- | --- | --- |
| tt | 60.12 | 440.1 | 10.06 | 518.1 |
| ss | 58.95 | 439.6 | 9.868 | 516 |
| ff | 61.25 | 440.1 | 10.25 | 519.6 |


The stage-2 device carries more than the sink's 400 uA because the sink's
drain sits at the 1.6 V output, against 0.7 V on the diode.

## First stage sizing

The first stage is sized in this order: the unity-gain frequency into the load
gives gm1, the current budget gives gm/ID and W/L, and L is the larger of the
length for gain and the length that keeps the pair's flicker noise low at
100 kHz. The pair is 80 um by 1.2 um a side at 30 uA. Figures from
make records at 312d851 on 2026-12-26, schematic:

| step | unit | tt | ss | ff | note |
| --- | --- | --- | --- | --- | --- |
| gm1 | mS | 0.4712 | 0.4949 | 0.4364 | from the unity-gain frequency into the load |
| pair current | uA | 29.96 | 29.38 | 30.53 | half the tail |
| gm/ID | S/A | 15.72 | 16.84 | 14.29 | from gm1 and the current |
| pair gds | uS | 3.144 | 3.516 | 2.817 | with L for gain |
| mirror gds | uS | 0.3549 | 0.3354 | 0.3945 |  |
| A1 = gm1/(gds2 + gds4) | dB | 42.58 | 42.18 | 42.66 | hand |
| A1 hand over simulated |  | 1 | 1 | 1.001 | simulated at 10 Hz |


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

| block | instances | area (um2) | own row | limit | worst | verdict |
| --- | --- | --- | --- | --- | --- | --- |
| ota_core | 1 | 26716 | open-loop DC gain of the extracted core, loaded as in the macro | >= 70 dB | 76.41 | PASS |
| bias_mirror | 1 | 6711 | smaller VSD of the trim DAC's unit 0 source and its cascode, biased from the drawn mirror's pbias and pcas, steered into x of stage 1 with code 1 | >= 0.25 V | 0.3149 | PASS |
| feedback_network | 1 | 1764 | error of the tap's share of out minus vcm against one half, out at 2.4 V and vcm at 1.6 V | >= -0.2 and <= 0.2 % | -0.08116 | PASS |
| input_switch | 4 | 166 | largest on-resistance over a signal of 1.2 to 2.0 V, on at avdd and onb at vss | <= 1000 Ohm | 536.7 | PASS |
| sampling_latch | 1 | 5183 | offset with kickback at the operating point, out near vcm, on the extracted latch | >= -0.5 and <= 0.5 mV | 0.128 | PASS |
| level_up | 13 | 352 | slowest edge of either level_up output, 50 % to 50 %, from the kit buffer's output | <= 10 ns | 3.251 | PASS |
| level_down | 1 | 44 | slower edge of level_down, 50 % of avdd at its input to 50 % of dvdd at its output | <= 10 ns | 0.7879 | PASS |


The sampling latch's own row has no mismatch. Over 20 mismatch seeds at
tt, on the latch's extraction with its kickback (make latch-mc at a3a4bda on 2026-12-26, 20 seeds at tt), its
offset has a sample standard deviation of 1.481 mV and a worst of
3.148 mV, against a budget of 2 mV sigma. Referred to the op-amp's
input, the offset is divided by the decide window's integration gain of
at least 50.

The drawn analog area of the macro, each block counted once per instance,
is 45657 um2, without the calibration logic.

The pictures below are drawn by `make layout-png` from the GDS that the
layout scripts of commit eee0ecb write: the core (242.1 by 110.35 um, stage 1
west, the trim DAC in the middle, stage 2 east), then the leaves.

![drawn core](ota_core.png)

![drawn leaves](leaves.png)

## Gate voltage at 3.6 V

The level shifters and the sampling latch swing their gates over the full
avdd. Their devices use the lengths that the kit rates for 3.3 V (at least
0.6 um NMOS and 0.5 um PMOS). At ff, 3.6 V, the largest gate voltage in the
macro bench is 3.61 V, beyond the 3.3 V rating for the whole time that the
macro is powered at that supply. The input switches' gates swing over avdd
too, but their channels sit between 0.8 and 2.6 V, so their oxide sees at
most about 2.8 V and their drain to source at most about 1 V; they keep
lengths of 0.45 um (NMOS) and 0.4 um (PMOS) for their on-resistance.

## Crossings

The block benches also ran once at crossings of the ranges beyond the three
corners (make crossings at 084df01 on 2026-12-26, every block extracted), and every row was met. The
crossings are listed in the records of long runs; the inputrange bench runs at
3.0 V and -20 C at each, and the shifters bench alone runs at ss_wide:

| crossing | DC gain (dB) | UGF (MHz) | PM (deg) | noise (nV/rtHz) | THD (dBc) | trim range (mV) | ICM low (V) | ICM high (V) | latch offset (mV) | shifter delay (ns) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot | 76.36 | 18.42 | 73.08 | 26.42 | -74.76 | 19.74 | 0.9126 | 2.87 | 0.091 | 3.347 |
| ff_low | 75.81 | 22.48 | 67.39 | 24.94 | -76.76 | 19.09 | 0.8126 | 2.895 | 0.088 | 1.92 |
| ff_cold | 77.07 | 28.3 | 66.39 | 20.35 | -77.31 | 17 | 0.8126 | 2.895 | 0.087 | 1.39 |
| ss_bcs | 76.24 | 26.34 | 67.33 | 21.02 | -76.84 | 16.61 | 0.9126 | 2.87 | 0.071 | 3.251 |
| ff_wcs | 77.06 | 19.72 | 72.5 | 25.6 | -74.96 | 19.97 | 0.8126 | 2.895 | 0.128 | 1.727 |
| ss_wide |  |  |  |  |  |  |  |  |  | 3.164 |

