slew: rising and falling slew rate on a 1.6 V output step, gain of two
.include $ROOT/spice/ota_core.spice
.include $ROOT/tb/ota_fixture.spice
.param rise_at=200n fall_at=1.2u stop=2.2u
.csparam rise_at={rise_at}
.csparam fall_at={fall_at}
.csparam stop={stop}

vavdd avdd 0 {vdd}
iibias avdd ibias 10u
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
* 0.8 V column step with 2 ns edges, so that out steps 0.8 to 2.4 V and back
vin src 0 pulse(1.2 2.0 {rise_at} 2n 2n {fall_at - rise_at - 2n} 10u)
rsrc src column 10k
xamp avdd 0 column vcm ibias out inn inn ota_fixture code=32 round=1
cload out 0 2p

.options method=gear reltol=1e-4
.tran 0.5n {stop} 0 2n

.control
run

* settled levels just before each edge
let before_rise = rise_at - 10e-9
let before_fall = fall_at - 10e-9
let before_end = stop - 10e-9
meas tran low_v find v(out) at=$&before_rise
meas tran high_v find v(out) at=$&before_fall
meas tran end_v find v(out) at=$&before_end

* average slope from 20 % to 80 % of each step
let step = high_v - low_v
let lower = low_v + 0.2 * step
let upper = low_v + 0.8 * step
meas tran rise_lower when v(out)=$&lower rise=1
meas tran rise_upper when v(out)=$&upper rise=1
meas tran fall_upper when v(out)=$&upper fall=1
meas tran fall_lower when v(out)=$&lower fall=1
let slew_rise_vus = 0.6 * step / (rise_upper - rise_lower) / 1e6
let slew_fall_vus = 0.6 * step / (fall_lower - fall_upper) / 1e6
echo "slew_rise_vus = $&slew_rise_vus"
echo "slew_fall_vus = $&slew_fall_vus"
echo "slew_step_v = $&step"
echo "slew_low_v = $&low_v"
echo "slew_end_v = $&end_v"

set wr_singlescale
set wr_vecnames
wrdata slew.txt v(out) v(column)
.endc
.end
