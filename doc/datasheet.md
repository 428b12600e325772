# sibling-ota

<!-- written by make datasheet (doc/datasheet.tcl) from doc/datasheet.in.md; edit the template -->

sibling-ota is a self-calibrating two-stage op-amp hard macro on IHP SG13G2,
connected as a non-inverting gain-of-two driver between a sensor readout
column and a 10-bit SAR ADC. It swings 1.6 Vpp (0.8 to 2.4 V) around a 1.6 V
common-mode reference into 2 pF. At power-up it trims its own input offset:
the inputs are tied to vcm, a sampling latch reads the sign of the output, and
a successive-approximation search in 1.2 V logic sets a 6-bit current DAC at
the first stage's mirror nodes within 64 cycles of a 10 MHz clock.

The figures below come from the signoff run of commit 37ad5d5 on 2026-12-25 and from the records
named beside each table. The op-amp core (both stages, Cc, Rz and the trim
DAC) is simulated from its drawn and extracted layout (capacitance only), and
the cells around it (bias mirror, feedback network, switches, sampling latch,
level shifters) from their schematics.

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
| input common mode | 0.916375 V | 1.6 V | 2.87 V |
| output swing | 0.8 V | | 2.4 V |
| load | | 2 pF and the feedback network | |

The input range is measured at 3.0 V and -20 C at ss, where it is narrowest.
The corners are tt (3.3 V, 1.2 V, 27 C), ss (3.0 V, 1.08 V, -20 C, wcs
passives) and ff (3.6 V, 1.32 V, 85 C, bcs passives).

## Results

Worst is the run nearest the limit, over corners and mismatch seeds.

| row | limit | worst | at | typical (tt) | least | greatest | netlist |
| --- | --- | --- | --- | --- | --- | --- | --- |
| open-loop sign, +1 where the + input raises the output | >= 1  | 1 | tt | 1 | 1 | 1 | extracted core |
| open-loop DC gain into 2 pF and the feedback network | >= 70 dB | 76.57 | ff | 77.05 | 76.57 | 77.09 | extracted core |
| open-loop unity-gain frequency into 2 pF and the feedback network | >= 10 MHz | 20.54 | ss | 21.01 | 20.54 | 21.03 | extracted core |
| phase margin of the gain-of-two loop | >= 55 deg | 61.24 | ff | 62.36 | 61.24 | 63.51 | extracted core |
| THD at 1.6 Vpp output and 100 kHz | <= -60 dBc | -75.52 | ss | -76.18 | -76.68 | -75.52 | extracted core |
| THD at 1.6 Vpp output and 100 kHz, stretch | <= -70 dBc | -76.18 | tt | -76.18 | -76.18 | -76.18 | extracted core |
| input offset after calibration, magnitude, every seed | <= 0.6 mV | 0.2689 | ss sample 4 | -0.2926 to 0.1745 | -0.3178 | 0.2689 | extracted core |
| spread of the input offset before trim (stretch) | none  | 1.205 | tt, sigma of 10 samples | 1.205 | 1.2 | 1.213 | extracted core |
| smaller of the two trim excursions from mid-scale | >= 15 mV | 16.91 | ss | 17.84 | 16.91 | 19.27 | extracted core |
| clock cycles from reset release until the code is fixed | <= 64  | 63 | tt | 63 | 63 | 63 | extracted core |
| input noise at 100 kHz, referred to the column source | <= 30 nV/rtHz | 24.82 | ff | 23.07 | 21.66 | 24.82 | extracted core |
| power from every supply and the bias input | <= 3 mW | 1.729 | tt | 1.729 | 1.729 | 1.729 | extracted core |
| lowest input common mode, at 3.0 V and -20 C | <= 1.2 V | 0.9164 | ss temp=-20 vdd=3.0 | 0.8674 | 0.8163 | 0.9164 | extracted core |
| highest input common mode, at 3.0 V and -20 C | >= 2.0 V | 2.87 | ss temp=-20 vdd=3.0 | 2.88 | 2.87 | 2.89 | extracted core |
| whole macro, calibration then 1.6 Vpp at 100 kHz | <= -60 dBc | -76.18 | tt | -76.18 | -76.18 | -76.18 | extracted core |
| whole macro, calibration then 1.6 Vpp at 100 kHz, every corner | <= -60 dBc | -75.52 | ss | -76.18 | -76.68 | -75.52 | extracted core |
| model THD against the transistors, same corner | <= 4 dB | 0.1062 | ss | 0.07491 | 0.002627 | 0.1062 | model, fitted from the extracted core |
| SFDR of the model over a 4096-point coherent record (stretch) | >= 72 dB | 76.15 | tt | 76.15 | 76.15 | 76.15 | model, fitted from the extracted core |
| failed checks of the self-checking logic bench | <= 0  | 0 | tt | 0 | 0 | 0 | RTL in Icarus |
| outputs unknown after reset | <= 0  | 0 | tt | 0 | 0 | 0 | RTL in Icarus |
| worst setup slack of the routed logic, slow and fast corners | >= 0 ns | 78.32 | tt | 78.32 | 78.32 | 78.32 | routed logic |
| worst hold slack of the routed logic, slow and fast corners | >= 0 ns | 0.1086 | tt | 0.1086 | 0.1086 | 0.1086 | routed logic |
| violations left after detailed routing | <= 0  | 0 | tt | 0 | 0 | 0 | routed logic |
| rounding move over one code step; both shift the offset the same way | >= 0.35 and <= 0.65  | 0.4907 | ss | 0.4913 | 0.4907 | 0.4921 | extracted core |
| time that S_cn is closed before S_fb opens, at the switch gates, every decide edge | >= 50 ns | 101.6 | ff sample 2 | 101.9 to 102 | 101.6 | 103.1 | extracted core |
| sampling latch offset with kickback at the operating point, out near vcm | >= -0.5 and <= 0.5 mV | 0.052 | ss | 0.049 | 0.028 | 0.052 | extracted core |
| largest vcm excursion in the 20 ns after a strobe edge | <= 5 mV | 1.794 | ff | 1.196 | 0.759 | 1.794 | extracted core |
| output amplitude of the THD bench; the THD rows stand for 1.6 Vpp out, a gain of two within 2.5 % | >= 1.56 and <= 1.64 Vpp | 1.595 | ff | 1.596 | 1.595 | 1.596 | extracted core |
| output amplitude of the whole macro after calibration; the THD rows stand for 1.6 Vpp out, a gain of two within 2.5 % | >= 1.56 and <= 1.64 Vpp | 1.595 | ff | 1.596 | 1.595 | 1.596 | extracted core |
| smallest VSD of the trim DAC's cascodes and the bias reference's cascode at codes 0, 32, 33 and 63; their saturation voltage is at most 0.16 V | >= 0.25 V | 0.339 | ff | 0.4791 | 0.339 | 0.5982 | extracted core |
| smallest VSD of the trim DAC's unit sources and the bias reference's source at codes 0, 32, 33 and 63; their saturation voltage is at most 0.19 V | >= 0.25 V | 0.3013 | ss | 0.3285 | 0.3013 | 0.3618 | extracted core |
| farthest point of any N+ area outside a well from its nearest substrate tie (LU.b), drawn core | <= 20 um | 8.275 | tt | 8.275 | 8.275 | 8.275 | drawn core (GDS) |
| spaces beside wide metal below the rule for their layer, width and run, drawn core | <= 0  | 0 | tt | 0 | 0 | 0 | drawn core (GDS) |
| smallest space beside wide metal less the space that its rule requires, drawn core | >= 0 um | 0.06 | tt | 0.06 | 0.06 | 0.06 | drawn core (GDS) |
| codes between the kept code and the nearest, offset 0.3 steps above code 31 at the mid-scale carry, through the model | >= 0 and <= 0  | 0 | tt | 0 | 0 | 0 | model, fitted from the extracted core |
| codes between the kept code and the nearest, offset 0.7 steps above code 31 at the mid-scale carry, through the model | >= 0 and <= 0  | 0 | tt | 0 | 0 | 0 | model, fitted from the extracted core |
| unity-gain frequency of the fitted model's open loop into 2 pF and the feedback network | >= 16 MHz | 20.68 | ss | 21.19 | 20.68 | 21.23 | model, fitted from the extracted core |
| largest change of the output from the first period of the THD record to the second, a tenth of a -60 dBc harmonic | <= 0.08 mV | 0.0106 | ss | 0.003421 | 0.0008298 | 0.0106 | extracted core |


The noise row is referred to the column source, so it holds the 10 kOhm source
and the feedback divider as well as the op-amp. ngspice's .noise gives the
noise of the op-amp in its normal mode, with the switches static.

## Curves

Open-loop gain and phase at tt, ss and ff (openloop bench, extracted core):

![open-loop gain and phase](datasheet_bode.png)

Output spectrum at tt, 1.6 Vpp at 100 kHz, from the coherent record of the
thd bench (extracted core):

![output spectrum](datasheet_spectrum.png)

Start-up calibration at tt, output and trim code from reset release to the
fixed code (macro bench, extracted core):

![calibration](datasheet_calibration.png)

Input offset before and after trim over mismatch seeds at tt (make cal-mc at 58f7bd3-dirty on 2026-12-25, 20 seeds):

![offset before and after trim](datasheet_offset.png)

Open-loop gain against the input common mode at ss, 3.0 V and -20 C, with
the tail's saturation margin. The dashed lines are the low edge, where the
tail leaves saturation, and the high edge, where the gain falls 6 dB
(inputrange bench, extracted core):

![input range](datasheet_range.png)

## First stage sizing

The first stage is sized in this order: the unity-gain frequency into the load
gives gm1, the current budget gives gm/ID and W/L, and L is the larger of the
length for gain and the length that keeps the pair's flicker noise low at
100 kHz. The pair is 80 um by 1.2 um a side at 30 uA. Figures from
make records at 58f7bd3-dirty on 2026-12-25, schematic:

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

The core is drawn by one Magic script from the devices of its three leaf
schematics: the trim DAC (a common-centroid array of units in a ring of
dummies), stage 1 (a common-centroid pair with dummies at both ends and an
interdigitated mirror) and stage 2 (the output device, Cc as four cap_cmim
units and Rz). Its area is 34703 um2. It passes the kit's DRC deck and
matches its schematic in netgen.

![drawn core](ota_core.png)

## Gate voltage at 3.6 V

The level shifters, the switches and the sampling latch swing their gates over
the full avdd. Their devices use the lengths that the kit rates for 3.3 V (at
least 0.6 um NMOS and 0.5 um PMOS). At ff, 3.6 V, the largest gate voltage in
the macro bench is 3.62 V, beyond the 3.3 V rating for the whole time that
the macro is powered at that supply.

## Crossings

The block benches also ran once at crossings of the ranges beyond the three
corners (make crossings at 58f7bd3-dirty on 2026-12-25, extracted core), and every row was met. The
crossings are listed in the records of long runs; the inputrange bench runs at
3.0 V and -20 C at each, and the shifters bench alone runs at ss_wide:

| crossing | DC gain (dB) | UGF (MHz) | PM (deg) | noise (nV/rtHz) | THD (dBc) | trim range (mV) | ICM low (V) | ICM high (V) | latch offset (mV) | shifter delay (ns) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot | 76.53 | 16.9 | 65.31 | 26.42 | -74.85 | 18.97 | 0.9164 | 2.87 | 0.051 | 3.7 |
| ff_low | 75.97 | 20.92 | 61.1 | 24.95 | -76.87 | 18.42 | 0.8163 | 2.89 | 0.028 | 2.097 |
| ff_cold | 77.34 | 25.69 | 59.08 | 20.35 | -77.66 | 17.36 | 0.8163 | 2.89 | 0.028 | 1.496 |
| ss_bcs | 76.5 | 24.14 | 60.35 | 21.02 | -77.21 | 16.91 | 0.9164 | 2.87 | 0.031 | 3.458 |
| ff_wcs | 77.23 | 17.9 | 64.34 | 25.6 | -75.03 | 19.27 | 0.8163 | 2.89 | 0.068 | 1.94 |
| ss_wide |  |  |  |  |  |  |  |  |  | 3.46 |

