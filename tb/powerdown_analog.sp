powerdown_analog: the analog blocks' current in power-down, on the op-amp fixture
.include $ROOT/spice/ota_core.spice
.include $ROOT/tb/ota_fixture.spice

* supplies; the ibias mirror has a source of its own, as in the powerdown bench
vavdd avdd 0 {vdd}
vmirror mirror_supply 0 {vdd}
vreference reference_supply 0 {vdd}

* the chip's bias generator: 10 uA into a diode-connected pmos, mirrored into
* the pin, which the macro opens in power-down
iref gate 0 10u
xreference gate gate reference_supply reference_supply sg13_hv_pmos w=8u l=4u ng=1
xmirror ibias gate mirror_supply mirror_supply sg13_hv_pmos w=8u l=4u ng=1

* column at 2.0 V, so that the output leaves 2.4 V for vcm; the op-amp enters
* power-down at 0.2 us, as the macro's level shifter drives it
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
vin src 0 2.0
rsrc src column 10k
xamp avdd 0 column vcm ibias out inn inn ota_fixture code=32 round=1 pd_at=0.2u
cload out 0 2p

* the latch's SR latch starts with its output low, as in the whole-macro
* fixture: its symmetric point is a DC solution too, where both NOR gates
* conduct 170 uA at ff
.ic v(xamp.above)=0
.tran 1n 3.7u

* the current 3 us after power-down, when at ff the output's 2 pF has reached
* vcm and the avdd current is within 10 % of its floor (powerdown bench)
.control
run
meas tran avdd_a avg i(vavdd) from=3.2u to=3.7u
meas tran ibias_a avg i(vmirror) from=3.2u to=3.7u
let avdd_ua = -1e6 * avdd_a
let ibias_ua = -1e6 * ibias_a
let analog_ua = avdd_ua + ibias_ua
echo "avdd_ua = $&avdd_ua"
echo "ibias_ua = $&ibias_ua"
echo "analog_ua = $&analog_ua"

* stage 2 off: out1 at avdd, and the output at vcm through the feedback network
meas tran out1_a find v(xamp.xcore.out1) at=3.69u
meas tran out_a find v(out) at=3.69u
meas tran vcm_a find v(vcm) at=3.69u
meas tran avdd_v find v(avdd) at=3.69u
let out1_below_avdd_mv = 1e3 * (avdd_v - out1_a)
let out_vcm_mv = 1e3 * (out_a - vcm_a)
echo "out1_below_avdd_mv = $&out1_below_avdd_mv"
echo "out_vcm_mv = $&out_vcm_mv"
.endc
.end
