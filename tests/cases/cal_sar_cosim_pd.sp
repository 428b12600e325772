cal_sar co-simulation: power-down during a search, and after done

.include $ROOT/spice/cal_sar_io.spice

.param dvdd=1.2
.param offset_steps=5.3
.param period=100n
.param edge=1n
.param source_r=200
.param release=1u
.param first_sleep=3.03u
.param first_wake=5.07u
.param second_sleep=22.03u
.param second_wake=24.07u
.param stop=30u

* supply and stimulus
* pd rises during the third bit and again after done
vdvdd dvdd 0 {dvdd}
vclk clk_source 0 pulse(0 {dvdd} {0.5*period} {edge} {edge} {0.5*period-edge} {period})
rclk clk_source clk {source_r}
vrst rst_n_source 0 pwl(0 0 {release} 0 {release+edge} {dvdd})
rrst rst_n_source rst_n {source_r}
vpd pd_source 0 pwl(0 0 {first_sleep} 0 {first_sleep+edge} {dvdd} {first_wake} {dvdd} {first_wake+edge} 0
+ {second_sleep} 0 {second_sleep+edge} {dvdd} {second_wake} {dvdd} {second_wake+edge} 0)
rpd pd_source pd {source_r}

xsar dvdd 0 clk rst_n pd below code0 code1 code2 code3 code4 code5 round s_in s_cp s_fb s_cn strobe
+ done pd_analog cal_sar_io

* op-amp and latch stand-in, as in the plain smoke test
.param code_scale={1/dvdd}
bresidual residual 0 v = v(code0)*{code_scale} + 2*v(code1)*{code_scale} + 4*v(code2)*{code_scale}
+ + 8*v(code3)*{code_scale} + 16*v(code4)*{code_scale} + 32*v(code5)*{code_scale}
+ - 32 - 0.5*(1 - v(round)*{code_scale}) + {offset_steps}
bdecide decision 0 v = {0.5*dvdd}*(1 - tanh(20*v(residual)))
strack decision held strobe 0 latch_track
.model latch_track sw vt={0.5*dvdd} vh=0 ron=1k roff=1e12
chold held 0 50f
bbelow below_source 0 v = v(held)
rbelow below_source below {source_r}

.csparam half_dvdd={0.5*dvdd}
.csparam stop_time={stop}
.csparam offset={offset_steps}

.tran 1n {stop}

.control
set num_threads=1
save clk pd pd_analog done s_cp code0 code1 code2 code3 code4 code5
run

* final code and the nearest one
let late = stop_time - 20e-9
let final = 0
let weight = 1
let bit = 0
while bit lt 6
  meas tran level find v(code$&bit) at=$&late
  let final = final + weight*(level gt half_dvdd)
  let weight = 2*weight
  let bit = bit + 1
end
let expected = floor(32 - offset + 0.5)

* rising clock edges, each with its time
let high = v(clk) gt half_dvdd
let last = length(high) - 1
let before = last - 1
let rising = high[1,$&last]*(1 - high[0,$&before])
let later = time[1,$&last]

* power-down and wake, each counted in clock edges: pd to pd_analog, and
* pd_analog's fall to the restart of the search
meas tran t_sleep when v(pd)=half_dvdd rise=1
meas tran t_down when v(pd_analog)=half_dvdd rise=1
meas tran t_wake when v(pd)=half_dvdd fall=1
meas tran t_up when v(pd_analog)=half_dvdd fall=1
meas tran t_restart when v(s_cp)=half_dvdd rise=2
meas tran t_done when v(done)=half_dvdd rise=1
let sleep_edges = mean(rising*(later gt t_sleep)*(later le t_down))*length(rising)
let wake_edges = mean(rising*(later gt t_wake)*(later le t_up))*length(rising)
let restart_edges = mean(rising*(later gt t_up)*(later le t_restart))*length(rising)

* the second power-down, after done: the code stays and no search starts
meas tran t_sleep_after when v(pd)=half_dvdd rise=2
meas tran t_down_after when v(pd_analog)=half_dvdd rise=2
meas tran t_up_after when v(pd_analog)=half_dvdd fall=2
meas tran s_cp_area integ v(s_cp) from=t_done to=stop_time
meas tran done_area integ v(done) from=t_done to=stop_time
let s_cp_high_ns = 1e9*s_cp_area/(2*half_dvdd)
let done_low_ns = 1e9*(stop_time - t_done - done_area/(2*half_dvdd))

echo final_code = $&final
echo expected_code = $&expected
echo sleep_edges = $&sleep_edges
echo wake_edges = $&wake_edges
echo restart_edges = $&restart_edges
let down_after_ns = 1e9*(t_down_after - t_sleep_after)
let asleep_after_ns = 1e9*(t_up_after - t_down_after)
echo down_after_ns = $&down_after_ns
echo asleep_after_ns = $&asleep_after_ns
echo s_cp_high_ns_after_done = $&s_cp_high_ns
echo done_low_ns_after_done = $&done_low_ns
.endc

.end
