wake: calibration, power-down after done, and the wake with the column held
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/cal_sar_io.spice
.include $ROOT/spice/sibling_ota.spice
.param release=1u rise=8.5u fall=10.5u window=6u
.csparam before_from={rise - 0.5u}
.csparam rise={rise}
.csparam fall={fall}
.csparam stop={fall + window}
.csparam logic={dvdd}

* the column at 2.0 V, so that the output's 2.4 V stands apart from its
* power-down rest at vcm; calibration is done near 7.3 us
vin src 0 2.0

* power-down from 8.5 to 10.5 us, 1 ns edges
vpd pdsrc 0 pwl(0 0 {rise} 0 {rise + 1n} {dvdd} {fall} {dvdd} {fall + 1n} 0)
.include $ROOT/tb/macro_fixture.spice

.options method=gear reltol=1e-4
.tran 1n {fall + window} 0 10n

.control
run
wrdata wake.txt v(pd) v(xmacro.pd_on) v(done) v(out) v(vcm) v(xmacro.nbias)

* the output before power-down, over its last 0.5 us
meas tran out_before avg v(out) from=$&before_from to=$&rise

* the output at rest in power-down, over the last 0.5 us of it
let pd_from = fall - 0.5e-6
meas tran out_pd avg v(out) from=$&pd_from to=$&fall
meas tran vcm_pd avg v(vcm) from=$&pd_from to=$&fall
let out_pd_vcm_mv = 1e3 * (out_pd - vcm_pd)
echo "out_pd_vcm_mv = $&out_pd_vcm_mv"

* wake: the last time that the output leaves the band of half an LSB of
* 1.6 V in 10 bits around its value before power-down; an output still
* outside the band at the end of the run counts as the whole window
let band = 0.78e-3
let error = abs(v(out) - out_before)
let late = stop - 20e-9
meas tran error_end find error at=$&late
meas tran leaves when error=band cross=LAST from=$&fall
if error_end < band
  let wake_us = 1e6 * (leaves - fall)
else
  let wake_us = 1e6 * (stop - fall)
  echo "note: output still outside the band at the end of the run"
end
echo "wake_us = $&wake_us"
let error_end_mv = 1e3 * error_end
echo "error_end_mv = $&error_end_mv"

* the code before power-down and at the end, and done at the end
let half = logic / 2
let kept_before = 0
let kept_after = 0
foreach bit 0 1 2 3 4 5
  meas tran before_$bit find v(code$bit) at=$&rise
  meas tran after_$bit find v(code$bit) at=$&late
  if before_$bit > half
    let kept_before = kept_before + 2^$bit
  end
  if after_$bit > half
    let kept_after = kept_after + 2^$bit
  end
end
meas tran done_end find v(done) at=$&late
let done_kept = 0
if done_end > half
  let done_kept = 1
end
echo "code_before = $&kept_before"
echo "code_after = $&kept_after"
let code_moved = abs(kept_after - kept_before)
echo "code_moved = $&code_moved"
echo "done_kept = $&done_kept"
.endc
.end
