shifters: level_up and level_down delays and output levels, driven and loaded as in the macro

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vcm vcm 0 1.6

* level_up: a logic edge through the kit buffer, into the gates of one input switch
vlogic logic_source 0 pulse(0 {dvdd} 50n 1n 1n 199n 400n)
xlogic s_in logic_source dvdd 0 sg13g2_buf_1
xup avdd dvdd 0 s_in s_in_on s_in_off level_up
xswitch vcm vcm s_in_on s_in_off avdd 0 input_switch

* level_down: an avdd edge from the latch's output inverter, into the logic's input buffer
vlatch latch_source 0 pulse(0 {vdd} 50n 1n 1n 199n 400n)
rlatch latch_source above 1k
xdown dvdd 0 above below level_down
xbelow below_buf below dvdd 0 sg13g2_buf_1
cbelow below_buf 0 5f

.control
save v(avdd) v(dvdd) v(s_in) v(s_in_on) v(s_in_off) v(above) v(below)
tran 0.05n 460n
let supply = v(avdd)[0]
let logic = v(dvdd)[0]
let supply_half = supply/2
let logic_half = logic/2

* 50 % to 50 %, rising input at 50 ns and falling at 250 ns
* level_down switches near its own threshold, well below half of avdd, so its
* fall delay may read slightly negative against a 1 ns input edge
meas tran up_on_rise trig v(s_in) val=$&logic_half rise=1 targ v(s_in_on) val=$&supply_half rise=1
meas tran up_on_fall trig v(s_in) val=$&logic_half fall=1 targ v(s_in_on) val=$&supply_half fall=1
meas tran up_onb_rise trig v(s_in) val=$&logic_half fall=1 targ v(s_in_off) val=$&supply_half rise=1
meas tran up_onb_fall trig v(s_in) val=$&logic_half rise=1 targ v(s_in_off) val=$&supply_half fall=1
meas tran down_rise trig v(above) val=$&supply_half fall=1 targ v(below) val=$&logic_half rise=1
meas tran down_fall trig v(above) val=$&supply_half rise=1 targ v(below) val=$&logic_half fall=1
let up_on_rise_ns = 1e9*up_on_rise
let up_on_fall_ns = 1e9*up_on_fall
let up_onb_rise_ns = 1e9*up_onb_rise
let up_onb_fall_ns = 1e9*up_onb_fall
let down_rise_ns = 1e9*down_rise
let down_fall_ns = 1e9*down_fall
echo "up_on_rise_ns = $&up_on_rise_ns"
echo "up_on_fall_ns = $&up_on_fall_ns"
echo "up_onb_rise_ns = $&up_onb_rise_ns"
echo "up_onb_fall_ns = $&up_onb_fall_ns"
echo "down_rise_ns = $&down_rise_ns"
echo "down_fall_ns = $&down_fall_ns"

* levels 5 ns before the next edge, as a share of the output's rail
meas tran on_high find v(s_in_on) at=245n
meas tran on_low find v(s_in_on) at=445n
meas tran onb_high find v(s_in_off) at=445n
meas tran onb_low find v(s_in_off) at=245n
meas tran below_high find v(below) at=445n
meas tran below_low find v(below) at=245n
let up_high_share = min(on_high, onb_high)/supply
let up_low_share = max(on_low, onb_low)/supply
let down_high_share = below_high/logic
let down_low_share = below_low/logic
echo "up_high_share = $&up_high_share"
echo "up_low_share = $&up_low_share"
echo "down_high_share = $&down_high_share"
echo "down_low_share = $&down_low_share"

* worst of each shifter and of both, for the rows
let up_delay_ns = max(max(up_on_rise_ns, up_on_fall_ns), max(up_onb_rise_ns, up_onb_fall_ns))
let down_delay_ns = max(down_rise_ns, down_fall_ns)
let delay_ns = max(up_delay_ns, down_delay_ns)
let swing_share = min(up_high_share - up_low_share, down_high_share - down_low_share)
echo "up_delay_ns = $&up_delay_ns"
echo "down_delay_ns = $&down_delay_ns"
echo "delay_ns = $&delay_ns"
echo "swing_share = $&swing_share"
.endc
.end
