macro: the whole macro, start-up calibration and then 1.6 Vpp at 100 kHz
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/cal_sar_io.spice
.include $ROOT/spice/sibling_ota.spice
.param release=1u start=10u f0=100k periods=4 points=4096 settle=4
.csparam f0={f0}
.csparam periods={periods}
.csparam points={points}
.csparam t0={start + settle / f0}
.csparam stop={start + (settle + periods) / f0}
.csparam logic={dvdd}

* supplies, references and the column, each through its source impedance
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iibias avdd ibias 10u
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
vin src 0 dc 1.6 sin(1.6 0.4 {f0} {start})
rsrc src vin 10k

* 10 MHz clock and reset with 1 ns edges
vclk clksrc 0 pulse(0 {dvdd} 50n 1n 1n 49n 100n)
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 {release} 0 {release + 1n} {dvdd})
rrst rstsrc rst_n 100

xmacro avdd 0 dvdd vin vcm ibias out clk rst_n done code0 code1 code2 code3 code4 code5 sibling_ota
cload out 0 2p
cdone done 0 10f
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
ccode5 code5 0 10f

.options method=gear reltol=1e-4
.tran 1n {start + (settle + periods) / f0} 0 20n

.control
run
wrdata cal.txt v(clk) v(rst_n) v(done) v(out) v(vcm) v(vin)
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

* largest voltage across a level shifter's gate
meas tran gate_max_v max v(xmacro.s_fb_on) from=0 to=$&stop
.endc
.end
