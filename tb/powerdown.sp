powerdown: supply currents of the whole macro in power-down, logic as the flow's transistors
.include $ROOT/spice/ota_core.spice
.include $ROOT/build/logic/cal_sar.spice
.include $ROOT/spice/cal_sar_cells.spice
.include $ROOT/spice/sibling_ota.spice
.param ramp=0.3u rise=0.35u release=0.4u from=2.5u to=3u
.csparam from={from}
.csparam to={to}

* supplies; the ibias mirror has a source of its own, so that its share is
* read apart. Every source rises from 0 V over the first 0.3 us: the operating
* point of some 2,300 logic transistors with their flops failed at tt, while
* one with every source at 0 V is found at once. Over a ramp of 0.1 or 0.2 us
* the time step collapsed at ss 32 or 94 ns in (on vin, gate or ibias), and
* 0.1 fF on every node (cshunt) moved the collapse to a clock edge at ff
vavdd avdd 0 pwl(0 0 {ramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {ramp} {dvdd})
vmirror mirror_supply 0 pwl(0 0 {ramp} {vdd})
vreference reference_supply 0 pwl(0 0 {ramp} {vdd})

* the chip's bias generator: 10 uA into a diode-connected pmos, mirrored into
* the pin; once the pin is open the mirror's drain rises to its supply
iref gate 0 pwl(0 0 {ramp} 10u)
xreference gate gate reference_supply reference_supply sg13_hv_pmos w=8u l=4u ng=1
xmirror ibias gate mirror_supply mirror_supply sg13_hv_pmos w=8u l=4u ng=1
* the bias line's wiring to the pin and its leakage, 0.33 nA at 3.3 V, which
* counts in the mirror's share; with the pin open in power-down the line is
* otherwise held by the devices' leakage alone
cline ibias 0 1p
rline ibias 0 10G

* column and reference
vcmsrc vcmsrc 0 pwl(0 0 {ramp} 1.6)
rcm vcmsrc vcm 100
vin src 0 pwl(0 0 {ramp} 1.6)
rsrc src vin 10k

* 10 MHz clock through the whole run, and the reset released in power-down:
* pd rises once the supplies are up, before the release, so the logic powers
* the analog down on the release and no search starts; a search that pd
* stops leaves the same registers (no search, the code at mid-scale, the
* analog powered down). With pd high from power-up, ngspice's time step
* collapsed at ss 30 ns into the supplies' ramp, on the ibias node.
* The clock has 2 ns edges, as in the latch bench: with 1 ns edges the time
* step collapsed at tt at a clock edge in power-down (at 0.55 us, on pd, in
* this deck, and elsewhere in earlier ones) with gear or trapezoidal
* integration, reltol 1e-4 or 1e-3, abstol 1e-11 or gmin 1e-11
vclk clksrc 0 pulse(0 {dvdd} 50n 2n 2n 48n 100n)
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 {release} 0 {release + 1n} {dvdd})
rrst rstsrc rst_n 100
vpd pdsrc 0 pwl(0 0 {rise} 0 {rise + 1n} {dvdd})
rpd pdsrc pd 100

xmacro avdd 0 dvdd vin vcm ibias out clk rst_n pd done code0 code1 code2 code3 code4 code5
+ sibling_ota

* loads, as in the whole-macro benches
.ic v(xmacro.above)=0
cload out 0 2p
cdone done 0 10f
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
ccode5 code5 0 10f

* trapezoidal integration: with gear, ngspice's time step collapsed at a
* clock edge in power-down at tt (at 2.35 to 3.15 us, on vcm, ibias or the
* mirror's gate by turns), with reltol 1e-4 or 1e-3; the figures are
* averages of the supplies' charge over whole periods
.options method=trap reltol=1e-4
.tran 1n {to} 0 10n

.control
run
wrdata powerdown.txt v(pd) v(xmacro.pd_on) v(out) v(vcm) v(ibias) i(vavdd) i(vdvdd) i(vmirror)

* each supply's current, averaged over five whole clock periods once the
* analog has collapsed, about 2 us after the analog power-down rises
meas tran avdd_a avg i(vavdd) from=$&from to=$&to
meas tran dvdd_a avg i(vdvdd) from=$&from to=$&to
meas tran ibias_a avg i(vmirror) from=$&from to=$&to
let avdd_ua = -1e6 * avdd_a
let dvdd_ua = -1e6 * dvdd_a
let ibias_ua = -1e6 * ibias_a
let total_ua = avdd_ua + dvdd_ua + ibias_ua
echo "avdd_ua = $&avdd_ua"
echo "dvdd_ua = $&dvdd_ua"
echo "ibias_ua = $&ibias_ua"
echo "total_ua = $&total_ua"

* the output rests at vcm through the feedback network
let distance = v(out) - v(vcm)
meas tran out_vcm_v avg distance from=$&from to=$&to
let out_vcm_mv = 1e3 * out_vcm_v
echo "out_vcm_mv = $&out_vcm_mv"
.endc
.end
