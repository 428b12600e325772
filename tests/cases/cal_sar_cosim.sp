cal_sar co-simulation smoke test

.include $ROOT/spice/cal_sar_io.spice

.param dvdd=1.2
.param offset_steps=0
.param period=100n
.param edge=1n
.param source_r=200
.param release=1u
.param stop=8u

* supply and stimulus
vdvdd dvdd 0 {dvdd}
vclk clk_source 0 pulse(0 {dvdd} {0.5*period} {edge} {edge} {0.5*period-edge} {period})
rclk clk_source clk {source_r}
vrst rst_n_source 0 pwl(0 0 {release} 0 {release+edge} {dvdd})
rrst rst_n_source rst_n {source_r}
vpd pd_source 0 0
rpd pd_source pd {source_r}

xsar dvdd 0 clk rst_n pd below code0 code1 code2 code3 code4 code5 round s_in s_cp s_fb s_cn strobe
+ done pd_analog cal_sar_io

* op-amp and latch stand-in
* the residual is counted in trim steps: each code step raises the output by one,
* the rounding cell on out1 lowers it by half, and the latch reads below while
* the residual is negative; it tracks while strobe is high and holds after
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
.csparam release_time={release}
.csparam stop_time={stop}
.csparam clock_period={period}

.control
set num_threads=1
save clk rst_n done strobe s_fb s_cn code0 code1 code2 code3 code4 code5
let run = 0
foreach offset 2.3 -7.6 0.3
  let run = run + 1
  alterparam offset_steps=$offset
  reset
  tran 1n $&stop_time

  * final code
  let final = 0
  let weight = 1
  let bit = 0
  while bit lt 6
    meas tran level find v(code$&bit) at=$&stop_time
    let final = final + weight*(level gt half_dvdd)
    let weight = 2*weight
    let bit = bit + 1
  end
  let expected = floor(32 - $offset + 0.5)
  if expected lt 0
    let expected = 0
  end
  if expected gt 63
    let expected = 63
  end

  * clock edges from release to done
  meas tran t_done when v(done)=$&half_dvdd rise=1
  let high = v(clk) gt half_dvdd
  let last = length(high) - 1
  let before = last - 1
  let rising = high[1,$&last]*(1 - high[0,$&before])
  let later = time[1,$&last]
  let edges = mean(rising*(later gt release_time)*(later le t_done))*length(rising)

  * make before break into decide
  let worst = clock_period
  let violations = 0
  let cycle = 1
  while cycle le 6
    meas tran t_cn_on when v(s_cn)=$&half_dvdd rise=$&cycle
    meas tran t_fb_off when v(s_fb)=$&half_dvdd fall=$&cycle
    let margin = t_fb_off - t_cn_on
    if margin lt worst
      let worst = margin
    end
    if margin le 0
      let violations = violations + 1
    end
    let cycle = cycle + 1
  end

  echo offset_steps_$&run = $offset
  echo final_code_$&run = $&final
  echo expected_code_$&run = $&expected
  echo edges_to_done_$&run = $&edges
  let worst_ns = worst*1e9
  echo make_before_break_ns_$&run = $&worst_ns
  echo order_violations_$&run = $&violations
end
.endc

.end
