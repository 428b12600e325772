# sibling-ota

sibling-ota is a self-calibrating two-stage op-amp hard macro on IHP SG13G2.
It drives a 10-bit SAR ADC from a sensor readout column as a non-inverting
gain-of-two stage, and swings 1.6 Vpp (0.8 to 2.4 V) around a 1.6 V
common-mode reference (vcm). vcm carries the feedback network's current and
must be driven from a low impedance. At power-up, on the release of rst_n once
avdd, dvdd and ibias are up, it trims its own input offset: the inputs
are tied to vcm, a sampling latch reads the sign of the output, and a
successive-approximation search in 1.2 V logic sets a 6-bit current DAC at the
first-stage mirror nodes. A pd pin powers the macro down: the logic stops any
search, opens the bias pin and turns every analog current off, then stops its
own clock at the kit's clock gate; on a wake after calibration the code is
kept and the output returns within half an LSB in about a microsecond.

The op-amp is a Miller-compensated two-stage amplifier on thick-oxide devices.
The first stage is a five-transistor OTA with an sg13_hv NMOS pair and a PMOS
mirror, the second a PMOS common-source stage with a cap_cmim Miller capacitor
and an rppd nulling resistor. The gain of two is set by an rppd divider.

```
  vin --S_in--+-- inp --+                 Cc, Rz
              |         | stage 1  out1 +--||--+
  vcm --S_cp--+         |  5T OTA ------+ stage 2 +----+---- out (ADC, 2 pF)
  vcm --S_cn--+-- inn --+  trim DAC     |  PMOS CS     |
              |            into x, out1 +--------------+
  fb  --S_fb--+                                        |
  fb  ---------------- R1 (20 k) -- vcm    R2 (20 k) --+
  sampling latch (out against vcm) -- level_down -- cal_sar (d_cosim, 1.2 V)
  cal_sar -- level_up -- DAC code, rounding cell, switches, strobe
  pd -- cal_sar -- pd_analog -- level_up -- bias_mirror, stage 2 (power-down)
  ibias (10 uA) -- bias_mirror -- nbias, pbias, pcas
```

## Results

Every row of the specification is run by `signoff run signoff/sibling_ota.toml`
at tt, ss and ff, with every analog block (the op-amp core with both stages,
Cc, Rz and the trim DAC, the bias mirror, the feedback network, the input
switches, the sampling latch and both level shifters) simulated from its drawn
layout, extracted with capacitance only, and the kit's buffers from the kit's
own layout. Each run's `cells.spice` holds the extracted blocks. Each drawn
block also has a configuration of its own, `signoff/BLOCK.toml`, with its DRC,
LVS, extraction and one row on that block alone. The power-down and wake
rows, the project's own, have a configuration of their own on the same
extracted blocks, `signoff/sibling_ota_powerdown.toml`, so that CI starts
their whole-macro runs beside the specification's rather than after them.

The figures below come from the CI run of commit eee0ecb on 2026-12-26
(`.ci/run` on a clean clone with a copy of the shared documents beside it,
1,786 s wall on eight cores, within the 30 minutes that CI aims at), whose
verdicts were SIGNOFF PASS for the seven drawn blocks' configurations and
the macro's, and SIGNOFF OPEN for the power-down configuration, whose one
failed row, the power-down current at ff, stands in `signoff/pending`.
Worst is the corner or mismatch sample nearest the limit. The netlist
column says what was simulated: every analog block extracted, the drawn
blocks' GDS, the Verilog-A model fitted at the same corner from the
extracted blocks, the RTL, the routed logic, or, for the power-down current,
every analog block extracted with the routed logic as the kit's transistors.
`doc/datasheet.md` lists every row with its typical figure. The faults check
planted the six faults of the macro's configuration, the one of the
power-down configuration and the one of the feedback network's, and each
failed its row.

| row | limit | worst | at | netlist |
| --- | --- | --- | --- | --- |
| loop sign (+1 when + raises out) | >= 1 | 1  | tt, ss, ff alike | extracted blocks |
| open-loop DC gain | >= 70 dB | 76.41 dB | ff | extracted blocks |
| unity-gain frequency | >= 10 MHz | 22.62 MHz | ff | extracted blocks |
| phase margin, gain of two | >= 55 deg | 67.57 deg | ff | extracted blocks |
| THD, 1.6 Vpp at 100 kHz | <= -60 dBc | -75.26 dBc | ss | extracted blocks |
| THD stretch | <= -70 dBc | -75.98 dBc | tt | extracted blocks |
| offset after calibration, 10 seeds a corner | >= -0.6 and <= 0.6 mV | -0.3245 mV | ff sample 6 | extracted blocks |
| offset before trim, sigma | none | 1.16 mV | tt, sigma of 10 samples | extracted blocks |
| trim range, shorter side | >= 15 mV | 16.61 mV | ss | extracted blocks |
| cycles from reset release to code fixed | <= 64 | 63  | tt, ss, ff alike | extracted blocks |
| input noise at 100 kHz | <= 30 nV/rtHz | 24.81 nV/rtHz | ff | extracted blocks |
| power | <= 3 mW | 1.741 mW | tt | extracted blocks |
| lowest input common mode, 3.0 V, -20 C | <= 1.2 V | 0.9126 V | ss temp=-20 vdd=3.0 | extracted blocks |
| highest input common mode, 3.0 V, -20 C | >= 2.0 V | 2.87 V | ss temp=-20 vdd=3.0 | extracted blocks |
| whole macro at tt, calibration then sine | <= -60 dBc | -75.97 dBc | tt | extracted blocks |
| whole macro at every corner | <= -60 dBc | -75.26 dBc | ss | extracted blocks |
| model THD against the transistors | <= 4 dB | 0.2607 dB | ss | model |
| model SFDR, 4096 points (stretch) | >= 72 dB | 75.8 dB | tt | model |
| logic bench failures | <= 0 | 0  | Icarus, no corner | RTL in Icarus |
| outputs unknown after reset | <= 0 | 0  | Icarus, no corner | RTL in Icarus |
| setup slack, slow and fast, 5 % derate | >= 0 ns | 77.84 ns | slow and fast | routed logic |
| hold slack, slow and fast, 5 % derate | >= 0 ns | 0.0974 ns | slow and fast | routed logic |
| routing violations | <= 0 | 0  | one layout | routed logic |
| power-down current, logic as transistors, clock running (project) | <= 1 uA | 2.78 uA | ff | extracted blocks, logic as routed transistors |
| power-down current of the analog alone (project) | <= 1 uA | 0.00437 uA | ff | extracted blocks |
| wake, pd falling to within 0.78 mV (project) | <= 5 us | 1.156 us | ss | extracted blocks |
| code moved by a wake (project) | <= 0 | 0  | tt, ss, ff alike | extracted blocks |
| done kept through a wake (project) | >= 1 | 1  | tt, ss, ff alike | extracted blocks |
| rounding move over one step (project) | >= 0.35 and <= 0.65 | 0.4907  | ss | extracted blocks |
| make-before-break at the switch gates (project) | >= 50 ns | 101.5 ns | ff sample 6 | extracted blocks |
| sampling latch offset with kickback (project) | >= -0.5 and <= 0.5 mV | 0.128 mV | ff | extracted blocks |
| kick on vcm after a strobe edge (project) | <= 5 mV | 1.839 mV | ff | extracted blocks |
| output amplitude, THD bench (project) | >= 1.56 and <= 1.64 Vpp | 1.595 Vpp | ff | extracted blocks |
| output amplitude, whole macro (project) | >= 1.56 and <= 1.64 Vpp | 1.595 Vpp | ff | extracted blocks |
| DAC cascode VSD (project) | >= 0.25 V | 0.315 V | ff | extracted blocks |
| DAC source VSD (project) | >= 0.25 V | 0.3142 V | ss | extracted blocks |
| LU.b, N+ to nearest substrate tie (project) | <= 20 um | 11.9 um | one layout a block | drawn blocks |
| spaces beside wide metal under rule (project) | <= 0 | 0  | one layout a block | drawn blocks |
| smallest margin beside wide metal (project) | >= 0 um | 0.06 um | one layout a block | drawn blocks |
| code error at k + 0.3 steps, k = 31 (project) | >= 0 and <= 0 | 0  | tt, ss, ff alike | model |
| code error at k + 0.7 steps, k = 31 (project) | >= 0 and <= 0 | 0  | tt, ss, ff alike | model |
| settling after the sampling kick, out at 2.4 V (project) | <= 250 ns | 45.67 ns | ss | extracted blocks |
| settling after the sampling kick, out at 0.8 V (project) | <= 250 ns | 72.01 ns | ff | extracted blocks |
| closed-loop DC gain (project) | >= 1.99 and <= 2.01 | 1.999  | ff | extracted blocks |
| slew rate, rising (project) | >= 10 V/us | 19.51 V/us | ss | extracted blocks |
| slew rate, falling (project) | >= 10 V/us | 13.82 V/us | ss | extracted blocks |
| PSRR of avdd at 100 kHz, input-referred (project) | >= 40 dB | 47.36 dB | ss | extracted blocks |
| CMRR at 100 kHz, open loop (project) | >= 60 dB | 92.51 dB | ff | extracted blocks |
| trimmed offset at -20 C, trimmed at 27 C, 10 seeds (project) | >= -0.6 and <= 0.6 mV | 0.269 mV | tt sample 2 | extracted blocks |
| trimmed offset at 85 C, trimmed at 27 C, 10 seeds (project) | >= -0.6 and <= 0.6 mV | -0.367 mV | tt sample 2 | extracted blocks |
| 27 C offset read again after both (project) | >= -0.01 and <= 0.01 mV | 3.994e-07 mV | tt sample 6 | extracted blocks |
| nbias shift from -20 to 85 C (project) | >= 30 mV | 65.35 mV | tt sample 9 | extracted blocks |
| fitted unity-gain frequency (project) | >= 16 MHz | 23.12 MHz | ff | model |
| macro output drift between record periods (project) | <= 0.08 mV | 0.01347 mV | ss | extracted blocks |

The noise row is referred to the column source, so it holds the 10 kOhm source
and the feedback divider as well as the op-amp. The op-amp's own share is 13.0
to 15.2 nV/rtHz over ss, tt and ff (`make records`, schematic, in
`doc/long_runs.rst`). Rows marked "project" are the project's own.

The power-down current is met at tt (0.233 uA) and ss (0.114 uA) and missed
at ff and 85 C (2.780 uA against 1 uA), where the routed logic's leakage at
1.32 V alone passes the row: its 33 flops leak 0.69 uA and the hold delay
cells 0.82 uA there, while the analog blocks and the bias mirror draw a few
nA. Three attempts (the clock tree, the port buffers, the hold margin) are
recorded in `doc/records` and in the design failures; the row stands in
`signoff/pending`, and meeting it needs the logic's supply cut in
power-down with the code kept in the avdd domain.

The phase margin is read on extractions that leave each rppd resistor's
body capacitance on a node of its own. With that capacitance split onto the
resistors' ends the margin at tt reads 1.29 degrees lower (`make
rppd-split`, in the datasheet), which stands in `signoff/pending` as a row
of the sign-off tool's extraction.

The long runs outside CI (`doc/long_runs.rst`), on the compact core with
its mirrors at one unit, add the calibration through the fitted model at
every offset in +/-15 mV at tt, ss and ff (commit a3a4bda), which kept the
nearest code or, within 0.04 step of a tie, the one beside it and left at
most 0.325 mV; the sampling latch's offset with kickback over 20 mismatch
seeds on its extraction (commit a3a4bda), sigma 1.48 mV against a budget of
2 mV; and the block benches at five crossings of the specification's ranges
(commit 084df01), where every row was met; the calibration on transistors
with -14 and +14 mV placed at the input at each corner (commit 7b9af93),
which left at most 0.30 mV; and 20 mismatch seeds of the whole macro at tt
(commit 7b9af93), worst -0.290 mV.

The drawn blocks, each DRC clean in the kit's deck and LVS matched by netgen,
and the row that each meets on its extraction alone (worst over tt, ss and ff,
and over 10 mismatch seeds for the divider):

| block | instances | area | own row | limit | worst |
| --- | --- | --- | --- | --- | --- |
| ota_core | 1 | 26,716 um2 | open-loop DC gain, loaded as in the macro | >= 70 dB | 76.41 dB |
| bias_mirror | 1 | 6,711 um2 | smaller VSD of a DAC unit source and cascode, driven from the bias mirror | >= 0.25 V | 0.3149 V |
| feedback_network | 1 | 1,764 um2 | divider ratio against one half, 10 seeds | >= -0.2 and <= 0.2 % | -0.08116 % |
| input_switch | 4 | 166 um2 | largest on-resistance over 1.2 to 2.0 V | <= 1 kOhm | 536.7 Ohm |
| sampling_latch | 1 | 5,183 um2 | offset with kickback at the operating point | >= -0.5 and <= 0.5 mV | 0.128 mV |
| level_up | 13 | 352 um2 | delay, avdd 3.0 and 3.6 V | <= 10 ns | 3.251 ns |
| level_down | 1 | 44 um2 | delay | <= 10 ns | 0.7879 ns |

Counted once per instance, the drawn analog blocks take 45,657 um2, without
the calibration logic. Every NMOS that mirrors the bias current is fingers
of one unit, 4 um by 1 um, and every ratio a finger count (the diode 3, each
leg 1, the tail 18, the stage-2 sink 120, the latch tail 3), so the kit's
width-dependent threshold no longer moves the mirrored currents. The core is
one row on its vss rail (stage 1, the trim DAC, then stage 2 as a column),
with its inputs on the west edge, out on the east edge and the bias and DAC
gate lines on the south edge, and out couples 4.02 fF to nbias and nothing to
pbias or pcas in its extraction (`make pex`).

The pictures below are drawn by `make layout-png` from the GDS that the
layout scripts of commit eee0ecb write: the core (242.1 by 110.35 um, stage 1
west, the trim DAC in the middle, stage 2 east), then the leaves.

![drawn ota_core](doc/ota_core.png)

![drawn leaves](doc/leaves.png)

The corners are tt (3.3 V, 1.2 V, 27 C), ss (3.0 V, 1.08 V, -20 C, wcs
passives) and ff (3.6 V, 1.32 V, 85 C, bcs passives).

## Use

| command | what it does |
| --- | --- |
| `make sim CORNER=tt` | builds the netlists, the logic and the drawn core, then runs the whole macro: start-up calibration, then a 1.6 Vpp, 100 kHz sine; shows each decision and the sine's progress, and ends with the kept code, the offset before and after trim, THD, amplitude and power |
| `make sim CORNER=ss VDD=3.0 TEMP=-20` | the same at another corner and conditions |
| `make sim CORNER=tt PD=1` | the whole macro's calibration, then power-down from 8.5 to 10.5 us with the column at 2.0 V, and the wake; shows each decision and the analog power-down's edges, and ends with the code before and after, the output in power-down and the wake time |
| `make cal-mc SEEDS=20` | offset before and after trim for 20 fixed mismatch seeds at `CORNER`, recorded in `doc/records` under the commit that ran it |
| `make layout` | draws every analog block with Magic into `build/layout`, one script a block |
| `make pex` | extracts every drawn block, prints the core's capacitance of inp, inn, out and out1 to everything and of out to each bias net against the 5 fF budget (and stops when it is missed), then each block's own row on its extraction beside its schematic, then the core's open-loop gain, unity-gain frequency and phase margin at tt in the macro |
| `make rules` | prints LU.b and the space beside wide metal, measured on every drawn block |
| `make layout-png` | the pictures of the drawn core and of the drawn leaves in `doc/` |
| `make crossings` | the block benches at the crossings of `tb/crossings.toml`, recorded in `doc/records` |
| `make records` | operating point and noise shares on the schematic at three corners, with the extraction's avdd current beside the operating point, recorded in `doc/records` |
| `make latch-mc` | the sampling latch's offset with kickback on its extraction at tt over 20 mismatch seeds, with the standard deviation and the worst, recorded in `doc/records` |
| `make rppd-split` | the loop and thd benches at tt with each rppd body's capacitance split onto its resistor's ends, beside the extraction as signed off, recorded in `doc/records` |
| `make model CORNER=tt` | fits the Verilog-A model at that corner from the core's runs and leaves the card and the compiled model in `build/model` |
| `make cal-sweep CORNER=tt` | the calibration through the model fitted from every block's extraction over every offset in +/-15 mV, 0.1 mV apart, with the kept code and the offset left for each, recorded in `doc/records` |
| `make cal-wide CORNER=tt` | the whole macro's calibration on transistors with -14 and +14 mV placed in series with S_cp, and the offset left by each |
| `make logic` | the calibration logic's self-checking bench and reset test in Icarus |
| `make flow` | the calibration logic through Yosys and the OpenROAD flow at the slow and fast corners |
| `make logic-netlist` | the flow, then the routed logic as the kit's transistors in `build/logic/cal_sar.spice`, which the power-down bench runs |
| `make datasheet` | `doc/datasheet.md` and its plots, from the last `make signoff` and the records |
| `make test` | unit tests, then `signoff run` on every configuration in `signoff/` |
| `make netlist` | xschem netlists of the leaf cells into `build/xschem` |

The targets that write a record (`make cal-mc`, `make cal-sweep`, `make
crossings`, `make latch-mc`, `make records`, `make rppd-split`) refuse a tree
with uncommitted changes outside `doc/records`, so that every record names a
commit that can be checked out again.

On a fresh machine `make sim CORNER=tt` runs the main job and `make test`
passes the tests, each building what it needs from source. `.ci/run` installs
the Debian packages that these use, calls `make test` and then builds the
datasheet.

The project needs the machine's tools: ngspice 45 with d_cosim, xschem,
Verilator, Magic, netgen, KLayout's Python module (`$PYTHON_EXE`), Icarus
Verilog, Yosys, OpenROAD with its flow under `$FLOW_HOME`, OpenVAF, tclsh,
gnuplot, and the sign-off command `signoff`, with the ihp-sg13g2 kit under
`$PDK_ROOT` (/opt/pdk when it is not set; a goal that needs the kit stops at
once with one line when the kit is not there). `signoff` judges every row against the specification's limits and
ends with its verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`.

## Contents

| folder | contents |
| --- | --- |
| `xschem/` | leaf cells; `trim_dac.sch` is typed out by `trim_dac.tcl` |
| `spice/` | hand-written `ota_core`, `sibling_ota`, the co-simulation cell `cal_sar_io`, and `cal_sar_cells.spice`, which puts the routed logic behind the same pins |
| `layout/` | one Magic script a drawn block (`ota_core.tcl` with its parts, the stages and the trim DAC, and one a leaf), the shared drawing procedures (`stages.tcl`) and the netlist reader |
| `rtl/` | `cal_sar`, its clock gate (the kit's sg13g2_lgcp_1 in synthesis) and its d_cosim wrapper |
| `tb/` | ngspice benches; `tb/logic` holds the Icarus benches; `tb/crossings.toml` and `tb/records.toml` are the configurations of runs kept out of CI |
| `flow/` | the OpenROAD flow's configuration, constraints and driving script |
| `tools/` | measurement code run by the benches (coherent DFT and THD, cycle count, offset, layout rules) |
| `scripts/` | the make targets' drivers |
| `tests/` | tests of the measurement code; `tests/cases/` holds their inputs and the planted faults |
| `signoff/` | the configurations (the macro's, and one a drawn block, whose corners come from `signoff/include/corners.toml`), the locked limits and the pending list |
| `doc/` | datasheet, design review coverage, design failures, records of long runs (`doc/records` holds those that the datasheet reads) |
