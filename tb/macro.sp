macro: the whole macro, start-up calibration and then 1.6 Vpp at 100 kHz
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/cal_sar_io.spice
.include $ROOT/spice/sibling_ota.spice
.param release=1u start=10u f0=100k periods=2 points=4096 settle=1
.csparam f0={f0}
.csparam periods={periods}
.csparam points={points}
.csparam t0={start + settle / f0}
.csparam stop={start + (settle + periods) / f0}
.csparam logic={dvdd}

* the column: 1.6 V, then a 0.8 Vpp sine from 10 us, after calibration
vin src 0 dc 1.6 sin(1.6 0.4 {f0} {start})

* power-down held off
vpd pdsrc 0 0
.include $ROOT/tb/macro_fixture.spice

.options method=gear reltol=1e-4
.tran 1n {start + (settle + periods) / f0} 0 20n

.control
run
wrdata cal.txt v(clk) v(rst_n) v(done) v(out) v(vcm) v(vin)
wrdata code.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
echo "f0 = $&f0" > thd.cfg
echo "t0 = $&t0" >> thd.cfg
echo "periods = $&periods" >> thd.cfg
echo "points = $&points" >> thd.cfg
wrdata thd.txt v(out)

* power over the record; the bias current is drawn from avdd, so it counts
let supply = -v(avdd) * i(vavdd) - v(dvdd) * i(vdvdd)
meas tran power_w avg supply from=$&t0 to=$&stop
let power_mw = 1e3 * power_w
echo "power_mw = $&power_mw"

* largest voltage on a switch gate, driven by a level shifter (gate-voltage exposure)
meas tran gate_max_v max v(xmacro.s_fb_on) from=0 to=$&stop
.endc
.end
