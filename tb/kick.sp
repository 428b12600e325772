kick: settling after the converter's sampling capacitor is connected, both directions
.include $ROOT/spice/ota_core.spice
.include $ROOT/tb/ota_fixture.spice
.param column_level=2.0 held=0.8 tkick=100n acquisition=250n stop=3.1u
.csparam tkick={tkick}
.csparam acquisition={acquisition}
.csparam stop={stop}

vavdd avdd 0 {vdd}
iibias avdd ibias 10u
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
vin src 0 {column_level}
rsrc src column 10k
xamp avdd 0 column vcm ibias out inn inn ota_fixture code=32 round=1

* the converter's sampling network, outside the macro: the switch closes at
* tkick, and until then the capacitor holds the previous sample
vphase phase 0 pulse(0 1 {tkick} 100p 100p 1 2)
ssample out sample phase 0 closed
rsample sample top 100
csample top 0 2p
vheld held 0 {held}
shold top held 0 phase opened
.model closed sw vt=0.5 ron=0.01 roff=1e12
.model opened sw vt=-0.5 ron=0.01 roff=1e12

.options method=gear reltol=1e-4
.tran 0.5n {stop} 0 2n

.control
let band = 0.78e-3
let first = floor((tkick - 20e-9) / 0.5e-9)
let last = floor((tkick + acquisition) / 0.5e-9)
set directions = ( rise fall )

foreach case 1 2
  set direction = $directions[$case]
  if $case = 2
    alterparam column_level = 1.2
    alterparam held = 2.4
    reset
  end
  run

  * final value over the last 200 ns, long after the acquisition
  let late = stop - 200e-9
  meas tran final_out avg v(out) from=$&late to=$&stop
  meas tran final_top avg v(top) from=$&late to=$&stop
  meas tran before_out find v(out) at=$&tkick

  * from the switch closing to the last exit from the band
  let error_out = abs(v(out) - final_out)
  let error_top = abs(v(top) - final_top)
  meas tran exit_out when error_out=$&band cross=last
  meas tran exit_top when error_top=$&band cross=last
  let out_ns = 1e9 * (exit_out - tkick)
  let top_ns = 1e9 * (exit_top - tkick)
  let settle_ns = max(out_ns, top_ns)
  let return_mv = 1e3 * (final_out - before_out)
  echo "kick_{$direction}_ns = $&settle_ns"
  echo "kick_{$direction}_out_ns = $&out_ns"
  echo "kick_{$direction}_top_ns = $&top_ns"
  echo "kick_{$direction}_final_v = $&final_out"
  echo "kick_{$direction}_return_mv = $&return_mv"
  meas tran final_vcm avg v(vcm) from=$&late to=$&stop
  meas tran final_column avg v(column) from=$&late to=$&stop
  let out_span = final_out - final_vcm
  let in_span = final_column - final_vcm
  set out_span_{$direction} = "$&out_span"
  set in_span_{$direction} = "$&in_span"

  * the acquisition on a uniform grid, from 20 ns before the switch closes
  * to its end
  linearize v(out) v(top)
  let out_$direction = v(out)[$&first, $&last]
  let top_$direction = v(top)[$&first, $&last]
  set plot_$direction = $curplot
end

setplot new
let delay_ns = 1e9 * ({$plot_fall}.time[$&first, $&last] - tkick)
let out_rise = {$plot_rise}.out_rise
let top_rise = {$plot_rise}.top_rise
let out_fall = {$plot_fall}.out_fall
let top_fall = {$plot_fall}.top_fall
setscale delay_ns
set wr_singlescale
set wr_vecnames
wrdata kick.txt out_rise top_rise out_fall top_fall

* closed-loop gain from the two settled outputs, the column at 2.0 and 1.2 V,
* so that the input offset cancels; both sides are taken against vcm at the
* pin, which moves 2 mV through its 100 Ohm source with the divider's current
let closed_loop_gain = ($out_span_rise - $out_span_fall) / ($in_span_rise - $in_span_fall)
echo "closed_loop_gain = $&closed_loop_gain"
.endc
.end
