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
| input common mode | @LOW@ V | 1.6 V | @HIGH@ V |
| output swing | 0.8 V | | 2.4 V |
| load | | 2 pF and the feedback network | |

The input range is measured at 3.0 V and -20 C at ss, where it is narrowest.
The corners are tt (3.3 V, 1.2 V, 27 C), ss (3.0 V, 1.08 V, -20 C, wcs
passives) and ff (3.6 V, 1.32 V, 85 C, bcs passives).

## Results

Worst is the run nearest the limit, over corners and mismatch seeds.

@RESULTS@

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

Input offset before and after trim over mismatch seeds at tt (@MC_SOURCE@):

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
@DEVICE_SOURCE@:

@SIZING@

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

@BLOCKS@

The drawn analog area of the macro, each block counted once per instance,
is @TOTAL_AREA@ um2, without the calibration logic.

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
