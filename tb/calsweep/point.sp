point: calibration through the op-amp model at one placed offset
* run with -D offset_mv=X (and -D fraction=F for a rounding case), one ngspice
* process a point; without offset_mv it prints the offset at each code
* instead. the calibration is the process's only analysis, with no reset
* before it, because d_cosim's Verilator shim keeps state across a reset (see
* Design failures). the includes without a folder are written into the run
* folder by signoff, the model fit and tools/cal_sweep.tcl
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
.save v(out) v(vcm) v(column) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(out_reference)

.options method=gear reltol=1e-4

.control
pre_osdi ota_model.osdi

if $?offset_mv
  let placed = 1e-3 * ($offset_mv)
  alter vvos dc = $&placed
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

  if $?fraction
    echo "case fraction = $fraction offset_mv = $offset_mv code = $&kept residual_mv = $&residual_mv"
  else
    echo "point offset_mv = $offset_mv code = $&kept residual_mv = $&residual_mv"
  end
  quit 0
end

* offset at every code, round set, on the reference copy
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
.endc
.end
