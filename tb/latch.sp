sampling latch at the operating point

* supplies and bias
vavdd avdd 0 {vdd}
vlatch latch_supply 0 {vdd}
vdvdd dvdd 0 {dvdd}
* nbias from the macro's own bias mirror, as the macro biases the latch
iibias avdd ibias 10u
cibias ibias 0 1p
xbias avdd 0 ibias nbias pbias pcas 0 avdd bias_mirror

* strobe path
vclock clock_source 0 pulse(0 {dvdd} 50n 2n 2n 48n 100n)
rclock clock_source clock_in 200
xclock_buffer clock_buffered clock_in dvdd 0 sg13g2_buf_1
xstrobe avdd dvdd 0 clock_buffered clk clk_b level_up
cstrobe clk_b 0 20f

* op-amp output as 5 kohm and its 2.4 pF load
* 1 mV below the threshold, 1 mV above, 1 mV below, then a ramp of one step a strobe
.param center=0 overdrive=1m span=10m step=0.5m
vout out_source 0 pwl(0 {1.6 + center - overdrive} 275n {1.6 + center - overdrive}
+ 285n {1.6 + center + overdrive} 475n {1.6 + center + overdrive} 485n {1.6 + center - overdrive}
+ 700n {1.6 + center - span} {700n + 2*span/step*100n} {1.6 + center + span})
rout out_source inp 5k
cout inp 0 2.4p

* vcm through its 10 kohm source
vcm vcm_source 0 1.6
rvcm vcm_source inm 10k

xlatch latch_supply 0 inp inm clk q nbias sampling_latch
xdown dvdd 0 q decision level_down

* the SR latch starts with q low: its symmetric point, q and qb both at 1.5 V
* with 231 uA through it, is a DC solution too, and the operating point took
* it at ff and -20 C on the extracted latch
.ic v(q)=0
xdecision_buffer decision_buffered decision dvdd 0 sg13g2_buf_1
cdecision decision_buffered 0 5f

* with the bias filter at 5 kohm, trapezoidal integration stalls at a clock edge
* (timestep too small) at ff and -20 C, and damped by xmu = 0.4 at ff; gear
* passed at tt, ss, ff and the five crossings that run this bench, on the
* schematic and on the extracted latch
.option method=gear reltol=1e-4

.control
save v(avdd) v(inp) v(inm) v(clk) v(q) v(out_source) v(vcm_source) i(vlatch)

* coarse ramp, 20 mV in 0.5 mV steps
* each pass places the threshold half a step below the first strobe read as high
tran 0.5n 4.8u
let half = v(avdd)[0]/2
meas tran first_strobe when v(clk)=$&half rise=1
meas tran coarse_flip when v(q)=$&half rise=1 td=700n
let coarse_strobe = first_strobe + floor((coarse_flip - first_strobe)/100n)*100n
meas tran coarse_source find v(out_source) at=$&coarse_strobe
let coarse_center = coarse_source - 1.6 - 0.25e-3

* fine ramp, 1.2 mV around the coarse result in 20 uV steps
alterparam center = $&coarse_center
alterparam span = 0.6e-3
alterparam step = 0.02e-3
reset
tran 0.5n 6.9u
let half = v(avdd)[0]/2
meas tran fine_first when v(clk)=$&half rise=1
meas tran fine_flip when v(q)=$&half rise=1 td=700n
let fine_strobe = fine_first + floor((fine_flip - fine_first)/100n)*100n
meas tran fine_source find v(out_source) at=$&fine_strobe
meas tran fine_vcm find v(vcm_source) at=$&fine_strobe

* a flip on the first ramp strobe means the coarse pass missed, so offset_mv stays undefined and the run fails
if fine_strobe > 800n
  let offset_mv = 1e3*(fine_source - fine_vcm - 0.01e-3)
  let threshold = fine_source - 1.6 - 0.01e-3
end
echo "offset_mv = $&offset_mv"

* strobes around the threshold
alterparam center = $&threshold
reset
tran 0.5n 700n
let half = v(avdd)[0]/2
let high = 0.9*v(avdd)[0]
let low = 0.1*v(avdd)[0]

* kickback at the second strobe, 1 mV below the threshold
meas tran strobe_rise when v(clk)=$&half rise=2
meas tran strobe_fall when v(clk)=$&half fall=2
let rise_before = strobe_rise - 5n
let rise_end = strobe_rise + 20n
let fall_before = strobe_fall - 5n
let fall_end = strobe_fall + 20n
meas tran out_rise_base find v(inp) at=$&rise_before
meas tran out_rise_max max v(inp) from=$&rise_before to=$&rise_end
meas tran out_rise_min min v(inp) from=$&rise_before to=$&rise_end
meas tran out_fall_base find v(inp) at=$&fall_before
meas tran out_fall_max max v(inp) from=$&fall_before to=$&fall_end
meas tran out_fall_min min v(inp) from=$&fall_before to=$&fall_end
meas tran vcm_rise_base find v(inm) at=$&rise_before
meas tran vcm_rise_max max v(inm) from=$&rise_before to=$&rise_end
meas tran vcm_rise_min min v(inm) from=$&rise_before to=$&rise_end
meas tran vcm_fall_base find v(inm) at=$&fall_before
meas tran vcm_fall_max max v(inm) from=$&fall_before to=$&fall_end
meas tran vcm_fall_min min v(inm) from=$&fall_before to=$&fall_end
let kick_out = max(max(out_rise_max - out_rise_base, out_rise_base - out_rise_min), max(out_fall_max - out_fall_base, out_fall_base - out_fall_min))
let kick_vcm = max(max(vcm_rise_max - vcm_rise_base, vcm_rise_base - vcm_rise_min), max(vcm_fall_max - vcm_fall_base, vcm_fall_base - vcm_fall_min))
let kick_out_mv = 1e3*kick_out
let kick_vcm_mv = 1e3*kick_vcm
echo "kick_out_mv = $&kick_out_mv"
echo "kick_vcm_mv = $&kick_vcm_mv"

* resolution at 1 mV overdrive, both ways
meas tran up_strobe when v(clk)=$&half rise=4
meas tran up_settled when v(q)=$&high rise=1 td=$&up_strobe
meas tran down_strobe when v(clk)=$&half rise=6
meas tran down_settled when v(q)=$&low fall=1 td=$&down_strobe
let resolve_ns = 1e9*max(up_settled - up_strobe, down_settled - down_strobe)
echo "resolve_ns = $&resolve_ns"

* idle current before the first strobe
meas tran idle_current avg i(vlatch) from=10n to=45n
let idle_ua = -1e6*idle_current
echo "idle_ua = $&idle_ua"
.endc
.end
