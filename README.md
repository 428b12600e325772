# sibling-ota

sibling-ota is a self-calibrating two-stage op-amp hard macro on IHP SG13G2.
It drives a 10-bit SAR ADC from a sensor readout column as a non-inverting
gain-of-two stage, and swings 1.6 Vpp (0.8 to 2.4 V) around a 1.6 V
common-mode reference. At power-up it trims its own input offset: the inputs
are tied to vcm, a sampling latch reads the sign of the output, and a
successive-approximation search in 1.2 V logic sets a 6-bit current DAC at the
first-stage mirror nodes.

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
  ibias (10 uA) -- bias_mirror -- nbias, pbias, pcas
```

## Results

Figures come from the schematics (xschem leaf cells with estimated wire
loads), simulated by `signoff run signoff/sibling_ota.toml`, with the kit's
models at each corner. No layout exists yet, so no figure is from an
extracted netlist.

The figures below come from one CI run of commit b1e663e on 2026-12-25
(`.ci/run`, 899 s wall on eight cores). Worst is the corner or mismatch
sample nearest the limit.

| row | limit | worst | at | range over runs |
| --- | --- | --- | --- | --- |
| loop sign (+1 when + raises out) | 1 | 1 | tt | 1 at tt, ss, ff |
| open-loop DC gain | >= 70 dB | 76.5 dB | ff | 76.5 to 77.1 dB |
| unity-gain frequency | >= 10 MHz | 20.2 MHz | ff | 20.2 to 20.9 MHz |
| phase margin, gain of two | >= 55 deg | 60.5 deg | ff | 60.5 to 64.5 deg |
| THD, 1.6 Vpp at 100 kHz | <= -60 dBc | -72.3 dBc | ss | -74.1 to -72.3 dBc |
| THD stretch | <= -70 dBc | -73.3 dBc | tt | tt only |
| offset after calibration, 10 seeds | <= 0.6 mV | 0.33 mV | tt seed 5 | -0.29 to 0.33 mV |
| offset before trim, sigma | none | 0.95 mV | tt, 10 seeds | |
| trim range, shorter side | >= 15 mV | 16.9 mV | ss | 16.9 to 19.3 mV |
| cycles from reset release to code fixed | <= 64 | 63 | tt | 63 |
| input noise at 100 kHz | <= 30 nV/rtHz | 24.9 nV/rtHz | ff | 21.7 to 24.9 nV/rtHz |
| power | <= 3 mW | 1.73 mW | tt | tt only |
| lowest input common mode, 3.0 V, -20 C | <= 1.2 V | 0.92 V | ss | 0.82 to 0.92 V |
| highest input common mode, 3.0 V, -20 C | >= 2.0 V | 2.87 V | ss | 2.87 to 2.89 V |
| whole macro at tt, calibration then sine | <= -60 dBc | -73.3 dBc | tt | tt only |
| whole macro at every corner | <= -60 dBc | -72.3 dBc | ss | -74.1 to -72.3 dBc |
| rounding move over one step (project row) | 0.35 to 0.65 | 0.490 | ss | 0.490 to 0.492 |
| make-before-break at the switch gates (project row) | >= 50 ns | 101.6 ns | ff seed 5 | 101.6 to 103.0 ns |
| sampling latch offset with kickback (project row) | within 0.5 mV | 0.052 mV | ss | 0.028 to 0.052 mV |
| kick on vcm after a strobe edge (project row) | <= 5 mV | 1.8 mV | ff | 0.76 to 1.79 mV |
| output amplitude, THD bench (project row) | 1.56 to 1.64 Vpp | 1.595 Vpp | ff | 1.595 to 1.596 Vpp |
| output amplitude, whole macro after calibration (project row) | 1.56 to 1.64 Vpp | 1.595 Vpp | ff | 1.595 to 1.596 Vpp |

The rows of the model, the logic bench and the logic flow are not measured,
because those parts are not built yet. The verdict of that run is SIGNOFF
OPEN, with every open row in `signoff/pending`.

The corners are tt (3.3 V, 1.2 V, 27 C), ss (3.0 V, 1.08 V, -20 C, wcs
passives) and ff (3.6 V, 1.32 V, 85 C, bcs passives).

## Use

| command | what it does |
| --- | --- |
| `make sim CORNER=tt` | builds the netlists, the logic and the drawn core, then runs the whole macro: start-up calibration, then a 1.6 Vpp, 100 kHz sine; shows each decision and the sine's progress, and ends with the kept code, the offset before and after trim, THD, amplitude and power |
| `make sim CORNER=ss VDD=3.0 TEMP=-20` | the same at another corner and conditions |
| `make cal-mc SEEDS=20` | offset before and after trim for 20 fixed mismatch seeds at `CORNER`, recorded in `doc/records` |
| `make layout` | draws ota_core with Magic into `build/layout` |
| `make pex` | extracts ota_core and prints its open-loop gain, unity-gain frequency and phase margin at tt beside the schematic's |
| `make rules` | prints LU.b and the space beside wide metal, measured on the drawn core |
| `make crossings` | the block benches at the crossings of `tb/crossings.toml`, recorded in `doc/records` |
| `make records` | operating point and noise shares on the schematic at three corners, recorded in `doc/records` |
| `make logic` | the calibration logic's self-checking bench and reset test in Icarus |
| `make flow` | the calibration logic through Yosys and the OpenROAD flow at the slow and fast corners |
| `make datasheet` | `doc/datasheet.md` and its plots, from the last `make signoff` and the records |
| `make test` | unit tests, then `signoff run` on every configuration in `signoff/` |
| `make netlist` | xschem netlists of the leaf cells into `build/xschem` |

On a fresh machine `make sim CORNER=tt` runs the main job and `make test`
passes the tests, each building what it needs from source. `.ci/run` installs
the Debian packages that these use, calls `make test` and then builds the
datasheet.

The project needs the machine's tools: ngspice 45 with d_cosim, xschem,
Verilator, Magic, netgen, KLayout's Python module (`$PYTHON_EXE`), Icarus
Verilog, Yosys, OpenROAD with its flow under `$FLOW_HOME`, OpenVAF, tclsh,
gnuplot, and the sign-off command `signoff`, with the ihp-sg13g2 kit under
`$PDK_ROOT`. `signoff` judges every row against the specification's limits and
ends with its verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`.

## Contents

| folder | contents |
| --- | --- |
| `xschem/` | leaf cells; `trim_dac.sch` is typed out by `trim_dac.tcl` |
| `spice/` | hand-written `ota_core`, `sibling_ota` and the co-simulation cell `cal_sar_io` |
| `layout/` | the Magic script that draws ota_core (`ota_core.tcl`) and its parts: the stages, the trim DAC and the netlist reader |
| `rtl/` | `cal_sar` and its d_cosim wrapper |
| `tb/` | ngspice benches; `tb/logic` holds the Icarus benches; `tb/crossings.toml` and `tb/records.toml` are the configurations of runs kept out of CI |
| `flow/` | the OpenROAD flow's configuration, constraints and driving script |
| `tools/` | measurement code run by the benches (coherent DFT and THD, cycle count, offset, layout rules) |
| `scripts/` | the make targets' drivers |
| `tests/` | tests of the measurement code; `tests/cases/` holds their inputs and the planted faults |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review coverage, design failures, records of long runs (`doc/records` holds those that the datasheet reads) |
