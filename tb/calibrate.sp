calibrate: start-up calibration of the whole macro, one mismatch sample a run
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/cal_sar_io.spice
.include $ROOT/spice/sibling_ota.spice
.param release=1u stop=9u
.csparam stop={stop}
.csparam logic={dvdd}

* the column, held at the common mode
vin src 0 1.6

* power-down held off
vpd pdsrc 0 0
.include $ROOT/tb/macro_fixture.spice

.options method=gear reltol=1e-4
.tran 1n {stop} 0 10n

.control
run
wrdata cal.txt v(clk) v(rst_n) v(done) v(out) v(vcm) v(vin)

* largest inn excursion in the 20 ns after each settle-to-decide edge
let inn_step = abs(v(xmacro.inn) - v(vcm))
let half = logic / 2
let worst = 0
foreach bit 1 2 3 4 5 6
  meas tran edge_$bit when v(xmacro.s_fb)=half fall=$bit
  let from = edge_$bit
  let to = edge_$bit + 20e-9
  meas tran step_$bit max inn_step from=$&from to=$&to
  if step_$bit > worst
    let worst = step_$bit
  end
end
let inn_step_mv = 1e3 * worst
echo "inn_step_mv = $&inn_step_mv"

* make-before-break at the switch gates, after the level shifters
let rail = v(avdd)[0] / 2
let overlap = 1
foreach bit 1 2 3 4 5 6
  meas tran close_$bit when v(xmacro.s_cn_on)=rail rise=$bit
  meas tran open_$bit when v(xmacro.s_fb_on)=rail fall=$bit
  if open_$bit - close_$bit < overlap
    let overlap = open_$bit - close_$bit
  end
end
let overlap_ns = 1e9 * overlap
echo "overlap_ns = $&overlap_ns"

* kept code
let kept = 0
let late = stop - 20e-9
foreach bit 0 1 2 3 4 5
  meas tran level_$bit find v(code$bit) at=$&late
  if level_$bit > half
    let kept = kept + 2^$bit
  end
end
echo "code = $&kept"
.endc
.end
