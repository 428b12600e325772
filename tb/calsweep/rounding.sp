rounding: calibration through the op-amp model with the offset placed at k + 0.3 and k + 0.7 steps at the mid-scale carry
* the includes without a folder are written into the run folder by signoff,
* the model fit and tools/cal_sweep.tcl
.include header.spice
.include cells.spice
.include ota_model.spice
.include loop_parameters.spice
.include cal_sar_io.spice
.include tb/calsweep/loop.spice
.param vos=0 release=0.5u
.csparam trim_unit={trim_unit}
.csparam half={0.5 * dvdd}
.csparam stop=8.5u
.csparam carry=31
.save v(out) v(vcm) v(column) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(out_reference)

.options method=gear reltol=1e-4

.control
pre_osdi ota_model.osdi

* offset at every code, round set
let first = -31.25 * trim_unit
* the stop lies a quarter step past the last code, so that rounding of the
* step neither drops nor adds a point
let last = 32 * trim_unit
let increment = trim_unit
dc itrim_reference $&first $&last $&increment
let offset = 1e3 * (v(out_reference) - v(vcm)) / 2
if length(offset) ne 64
  echo "error: the code sweep did not give 64 points"
  quit 1
end
let k = 0
while k < 64
  let value = offset[k]
  echo "offset_mv_$&k = $&value"
  let k = k + 1
end
let below_carry = offset[carry]
let step_mv = offset[carry + 1] - below_carry
echo "step_mv = $&step_mv"

* shell variables, because each analysis starts a plot of its own
set below_carry = "$&below_carry"
set step_mv = "$&step_mv"

* each case places the balance point of the trim a fraction of a step above
* the carry code
foreach fraction 0.3 0.7
  let placed_mv = -($below_carry + $fraction * $step_mv)
  set placed_mv = "$&placed_mv"
  let placed = 1e-3 * placed_mv
  alterparam vos = $&placed
  reset
  tran 1n $&stop 0 10n

  meas tran finish when v(done)=half rise=1
  let from = finish + 1e-6
  let to = finish + 1.5e-6
  let residual = 1e3 * ((v(out) - v(vcm)) / 2 - (v(column) - v(vcm)))
  meas tran residual_mv avg residual from=$&from to=$&to

  let kept = 0
  let late = stop - 20e-9
  foreach bit 0 1 2 3 4 5
    meas tran level_$bit find v(code$bit) at=$&late
    if level_$bit > half
      let kept = kept + 2^$bit
    end
  end

  echo "case fraction = $fraction offset_mv = $placed_mv code = $&kept residual_mv = $&residual_mv"
end
.endc
.end
