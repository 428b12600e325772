# sibling-ota

<!-- written by make datasheet (doc/datasheet.tcl) from doc/datasheet.in.md; edit the template -->

sibling-ota is a self-calibrating two-stage op-amp hard macro on IHP SG13G2,
connected as a non-inverting gain-of-two driver between a sensor readout
column and a 10-bit SAR ADC. It swings 1.6 Vpp (0.8 to 2.4 V) around a 1.6 V
common-mode reference into 2 pF. At power-up it trims its own input offset:
the inputs are tied to vcm, a sampling latch reads the sign of the output, and
a successive-approximation search in 1.2 V logic sets a 6-bit current DAC at
the first stage's mirror nodes within 64 cycles of a 10 MHz clock.

The figures below come from the signoff run of commit bb8e556 on 2026-12-26 and from the records
named beside each table. Every analog block (the op-amp core with both stages,
Cc, Rz and the trim DAC, the bias mirror, the feedback network, the input
switches, the sampling latch and both level shifters) is simulated from its
drawn and extracted layout (capacitance only). The calibration logic runs as
RTL through d_cosim.

## Ports

| port | direction | domain | function |
| --- | --- | --- | --- |
| avdd | supply | 3.0 to 3.6 V | analog supply |
| vss | supply | 0 V | ground and substrate |
| dvdd | supply | 1.08 to 1.32 V | logic supply |
| vin | input | avdd | column input, through the column's 10 kOhm source |
| vcm | input | avdd | 1.6 V common-mode reference |
| ibias | input | avdd | 10 uA bias current, sunk by the macro from avdd |
| out | output | avdd | gain-of-two output, 2 pF load |
| clk | input | dvdd | 10 MHz calibration clock |
| rst_n | input | dvdd | reset, active low; its release starts the calibration |
| done | output | dvdd | high once the trim code is fixed |
| code0 to code5 | output | dvdd | kept trim code, mid-scale 32 |

## Operating conditions

| condition | minimum | typical | maximum |
| --- | --- | --- | --- |
| avdd | 3.0 V | 3.3 V | 3.6 V |
| dvdd | 1.08 V | 1.2 V | 1.32 V |
| temperature | -20 C | 27 C | 85 C |
| input common mode | 0.9164 V | 1.6 V | 2.87 V |
| output swing | 0.8 V | | 2.4 V |
| load | | 2 pF and the feedback network | |

The input range is measured at 3.0 V and -20 C at ss, where it is narrowest.
The corners are tt (3.3 V, 1.2 V, 27 C), ss (3.0 V, 1.08 V, -20 C, wcs
passives) and ff (3.6 V, 1.32 V, 85 C, bcs passives).

## Results

Worst is the run nearest the limit, over corners and mismatch seeds.

| row | limit | worst | at | typical (tt) | least | greatest | netlist |
| --- | --- | --- | --- | --- | --- | --- | --- |
| open-loop sign, +1 where the + input raises the output | >= 1  | 1 | tt | 1 | 1 | 1 | extracted blocks |
| open-loop DC gain into 2 pF and the feedback network | >= 70 dB | 76.57 | ff | 77.05 | 76.57 | 77.09 | extracted blocks |
| open-loop unity-gain frequency into 2 pF and the feedback network | >= 10 MHz | 20.56 | ss | 21.03 | 20.56 | 21.05 | extracted blocks |
| phase margin of the gain-of-two loop | >= 55 deg | 61.78 | ff | 62.99 | 61.78 | 64.22 | extracted blocks |
| THD at 1.6 Vpp output and 100 kHz | <= -60 dBc | -75.56 | ss | -76.18 | -76.64 | -75.56 | extracted blocks |
| THD at 1.6 Vpp output and 100 kHz, stretch | <= -70 dBc | -76.18 | tt | -76.18 | -76.18 | -76.18 | extracted blocks |
| input offset after calibration, magnitude, every seed | >= -0.6 and <= 0.6 mV | 0.3091 | ff sample 1 | -0.2952 to 0.1546 | -0.2952 | 0.3091 | extracted blocks |
| spread of the input offset before trim (stretch) | none  | 1.125 | tt, sigma of 10 samples | 1.125 | 1.125 | 1.128 | extracted blocks |
| smaller of the two trim excursions from mid-scale | >= 15 mV | 16.91 | ss | 17.84 | 16.91 | 19.27 | extracted blocks |
| clock cycles from reset release until the code is fixed | <= 64  | 63 | tt | 63 | 63 | 63 | extracted blocks |
| input noise at 100 kHz, referred to the column source | <= 30 nV/rtHz | 24.82 | ff | 23.07 | 21.66 | 24.82 | extracted blocks |
| power from every supply and the bias input | <= 3 mW | 1.729 | tt | 1.729 | 1.729 | 1.729 | extracted blocks |
| lowest input common mode, at 3.0 V and -20 C | <= 1.2 V | 0.9164 | ss temp=-20 vdd=3.0 | 0.8674 | 0.8163 | 0.9164 | extracted blocks |
| highest input common mode, at 3.0 V and -20 C | >= 2.0 V | 2.87 | ss temp=-20 vdd=3.0 | 2.885 | 2.87 | 2.895 | extracted blocks |
| whole macro, calibration then 1.6 Vpp at 100 kHz | <= -60 dBc | -76.18 | tt | -76.18 | -76.18 | -76.18 | extracted blocks |
| whole macro, calibration then 1.6 Vpp at 100 kHz, every corner | <= -60 dBc | -75.55 | ss | -76.18 | -76.64 | -75.55 | extracted blocks |
| model THD against the transistors, same corner | <= 4 dB | 0.101 | ss | 0.07101 | 0.005185 | 0.101 | model, fitted from the extracted blocks |
| SFDR of the model over a 4096-point coherent record (stretch) | >= 72 dB | 76.14 | tt | 76.14 | 76.14 | 76.14 | model, fitted from the extracted blocks |
| failed checks of the self-checking logic bench | <= 0  | 0 | no corner (Icarus) | 0 | 0 | 0 | RTL in Icarus |
| outputs unknown after reset | <= 0  | 0 | no corner (Icarus) | 0 | 0 | 0 | RTL in Icarus |
| worst setup slack of the routed logic, slow and fast corners | >= 0 ns | 78.32 | slow and fast | 78.32 | 78.32 | 78.32 | routed logic |
| worst hold slack of the routed logic, slow and fast corners | >= 0 ns | 0.1086 | slow and fast | 0.1086 | 0.1086 | 0.1086 | routed logic |
| violations left after detailed routing | <= 0  | 0 | no corner (one layout) | 0 | 0 | 0 | routed logic |
| rounding move over one code step; both shift the offset the same way | >= 0.35 and <= 0.65  | 0.4907 | ss | 0.4913 | 0.4907 | 0.4921 | extracted blocks |
| time that S_cn is closed before S_fb opens, at the switch gates, every decide edge | >= 50 ns | 101.5 | ff sample 10 | 101.8 | 101.5 | 102.8 | extracted blocks |
| sampling latch offset with kickback at the operating point, out near vcm | >= -0.5 and <= 0.5 mV | 0.128 | ff | 0.109 | 0.071 | 0.128 | extracted blocks |
| largest vcm excursion in the 20 ns after a strobe edge | <= 5 mV | 1.837 | ff | 1.103 | 0.587 | 1.837 | extracted blocks |
| output amplitude of the THD bench; the THD rows stand for 1.6 Vpp out, a gain of two within 2.5 % | >= 1.56 and <= 1.64 Vpp | 1.595 | ff | 1.596 | 1.595 | 1.596 | extracted blocks |
| output amplitude of the whole macro after calibration; the THD rows stand for 1.6 Vpp out, a gain of two within 2.5 % | >= 1.56 and <= 1.64 Vpp | 1.595 | ff | 1.596 | 1.595 | 1.596 | extracted blocks |
| smallest VSD of the trim DAC's cascodes and the bias reference's cascode at codes 0, 32, 33 and 63; their saturation voltage is at most 0.16 V | >= 0.25 V | 0.339 | ff | 0.4791 | 0.339 | 0.5982 | extracted blocks |
| smallest VSD of the trim DAC's unit sources and the bias reference's source at codes 0, 32, 33 and 63; their saturation voltage is at most 0.19 V | >= 0.25 V | 0.3013 | ss | 0.3285 | 0.3013 | 0.3618 | extracted blocks |
| farthest point of any N+ area outside a well from its nearest substrate tie (LU.b), every drawn block | <= 20 um | 8.275 | no corner (one layout) | 8.275 | 8.275 | 8.275 | drawn blocks (GDS) |
| spaces beside wide metal below the rule for their layer, width and run, every drawn block | <= 0  | 0 | no corner (one layout) | 0 | 0 | 0 | drawn blocks (GDS) |
| smallest space beside wide metal less the space that its rule requires, every drawn block | >= 0 um | 0.06 | no corner (one layout) | 0.06 | 0.06 | 0.06 | drawn blocks (GDS) |
| codes between the kept code and the nearest, offset 0.3 steps above code 31 at the mid-scale carry, through the model | >= 0 and <= 0  | 0 | tt | 0 | 0 | 0 | model, fitted from the extracted blocks |
| codes between the kept code and the nearest, offset 0.7 steps above code 31 at the mid-scale carry, through the model | >= 0 and <= 0  | 0 | tt | 0 | 0 | 0 | model, fitted from the extracted blocks |
| unity-gain frequency of the fitted model's open loop into 2 pF and the feedback network | >= 16 MHz | 20.69 | ss | 21.21 | 20.69 | 21.31 | model, fitted from the extracted blocks |
| largest change of the output from the first period of the THD record to the second, a tenth of a -60 dBc harmonic | <= 0.08 mV | 0.01347 | ss | 0.01345 | 0.01344 | 0.01347 | extracted blocks |


The noise row is referred to the column source, so it holds the 10 kOhm source
and the feedback divider as well as the op-amp. ngspice's .noise gives the
noise of the op-amp in its normal mode, with the switches static.

## Curves

Open-loop gain and phase at tt, ss and ff (openloop bench, extracted blocks):

![open-loop gain and phase](datasheet_bode.png)

Output spectrum at tt, 1.6 Vpp at 100 kHz, from the coherent record of the
thd bench (extracted blocks):

![output spectrum](datasheet_spectrum.png)

Start-up calibration at tt, output and trim code from reset release to the
fixed code (macro bench, extracted blocks):

![calibration](datasheet_calibration.png)

Input offset before and after trim over mismatch seeds at tt (make cal-mc at e9530ab on 2026-12-26, 20 seeds):

![offset before and after trim](datasheet_offset.png)

Open-loop gain against the input common mode at ss, 3.0 V and -20 C, with
the tail's saturation margin. The dashed lines are the low edge, where the
tail leaves saturation, and the high edge, where the gain falls 6 dB
(inputrange bench, extracted blocks):

![input range](datasheet_range.png)

## First stage sizing

The first stage is sized in this order: the unity-gain frequency into the load
gives gm1, the current budget gives gm/ID and W/L, and L is the larger of the
length for gain and the length that keeps the pair's flicker noise low at
100 kHz. The pair is 80 um by 1.2 um a side at 30 uA. Figures from
make records at e9530ab on 2026-12-26, schematic:

| step | unit | tt | ss | ff | note |
| --- | --- | --- | --- | --- | --- |
| gm1 | mS | 0.471 | 0.495 | 0.436 | from the unity-gain frequency into the load |
| pair current | uA | 29.95 | 29.39 | 30.49 | half the tail |
| gm/ID | S/A | 15.73 | 16.84 | 14.3 | from gm1 and the current |
| pair gds | uS | 3.143 | 3.516 | 2.814 | with L for gain |
| mirror gds | uS | 0.3554 | 0.3349 | 0.3966 |  |
| A1 = gm1/(gds2 + gds4) | dB | 42.58 | 42.18 | 42.66 | hand |
| A1 hand over simulated |  | 1 | 1 | 1.001 | simulated at 10 Hz |


## Layout

Every analog block is drawn by one Magic script of its own from the devices
of its schematic, passes the kit's DRC deck, matches its schematic in netgen
and is extracted with its wiring capacitance. The core holds the trim DAC (a
common-centroid array of units in a ring of dummies), stage 1 (a
common-centroid pair with dummies at both ends and an interdigitated mirror)
and stage 2 (the output device, Cc as four cap_cmim units and Rz). The
feedback network's eight 5 kOhm units lie in one row with a dummy at each
end, R2 and R1 interleaved common-centroid (A B B A A B B A). Each input
switch has its NMOS and PMOS side by side, with a and b on alternate strips
so that each side gets the same diffusion.
The bias mirror's NMOS diode and legs share one row with dummies, each leg
at its schematic finger width on either side of the diode: drawn as equal
interdigitated units they moved nbias, because the kit's threshold follows
the finger width. Its cascoded PMOS pair is crossed over two rows, and the
filter capacitor sits beside nbias. The sampling latch has its preamplifier
pair common-centroid with dummies, its 200 kOhm loads as interleaved series
units, and its StrongARM and SR latch mirrored about the axis on which the
clock rises. Each block also meets a row of its own on its extraction alone,
in a signoff configuration of its own (worst over tt, ss and ff, and over 10
mismatch seeds for the divider):

| block | instances | area (um2) | own row | limit | worst | verdict |
| --- | --- | --- | --- | --- | --- | --- |
| ota_core | 1 | 34703 | open-loop DC gain of the extracted core, loaded as in the macro | >= 70 dB | 76.57 | PASS |
| bias_mirror | 1 | 5180 | smaller VSD of a replica trim DAC unit source and its cascode, biased from pbias and pcas, drain at the first stage's mirror node | >= 0.25 V | 0.3021 | PASS |
| feedback_network | 1 | 1764 | error of the tap's share of out minus vcm against one half, out at 2.4 V and vcm at 1.6 V | >= -0.2 and <= 0.2 % | -0.08116 | PASS |
| input_switch | 4 | 166 | largest on-resistance over a signal of 1.2 to 2.0 V, on at avdd and onb at vss | <= 1000 Ohm | 536.7 | PASS |
| sampling_latch | 1 | 5221 | offset with kickback at the operating point, out near vcm, on the extracted latch | >= -0.5 and <= 0.5 mV | 0.128 | PASS |
| level_up | 12 | 352 | slowest edge of either level_up output, 50 % to 50 %, from the kit buffer's output | <= 10 ns | 3.251 | PASS |
| level_down | 1 | 44 | slower edge of level_down, 50 % of avdd at its input to 50 % of dvdd at its output | <= 10 ns | 0.7879 | PASS |


The drawn analog area of the macro, each block counted once per instance,
is 51799 um2, without the calibration logic.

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
corners (make crossings at 2d5f826 on 2026-12-26, every block extracted), and every row was met. The
crossings are listed in the records of long runs; the inputrange bench runs at
3.0 V and -20 C at each, and the shifters bench alone runs at ss_wide:

| crossing | DC gain (dB) | UGF (MHz) | PM (deg) | noise (nV/rtHz) | THD (dBc) | trim range (mV) | ICM low (V) | ICM high (V) | latch offset (mV) | shifter delay (ns) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot | 76.53 | 16.91 | 65.94 | 26.42 | -74.88 | 18.97 | 0.9164 | 2.87 | 0.091 | 3.347 |
| ff_low | 75.97 | 20.94 | 61.65 | 24.95 | -76.85 | 18.42 | 0.8163 | 2.895 | 0.088 | 1.92 |
| ff_cold | 77.34 | 25.72 | 59.67 | 20.35 | -77.59 | 17.36 | 0.8163 | 2.895 | 0.087 | 1.39 |
| ss_bcs | 76.5 | 24.17 | 60.88 | 21.02 | -77.15 | 16.91 | 0.9164 | 2.87 | 0.071 | 3.251 |
| ff_wcs | 77.23 | 17.92 | 65.03 | 25.6 | -75.06 | 19.27 | 0.8163 | 2.895 | 0.128 | 1.727 |
| ss_wide |  |  |  |  |  |  |  |  |  | 3.164 |

