calwide: start-up calibration of the whole macro with an offset placed in series with S_cp
* the netlist with the offset source is typed out from spice/sibling_ota.spice
* by make cal-wide; the offset stands for the op-amp's own only while the
* inputs are tied to vcm, so the offset left is the one placed plus the one
* measured after calibration; make cal-wide sets vos to -14 and +14 mV
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/cal_sar_io.spice
.include $ROOT/build/cal-wide/sibling_ota_vos.spice
.param vos=0
.param release=1u stop=9u
.csparam stop={stop}
.csparam logic={dvdd}
.csparam placed={vos}

* the column, held at the common mode
vin src 0 1.6

* power-down held off
vpd pdsrc 0 0
.include $ROOT/tb/macro_fixture.spice

.options method=gear reltol=1e-4
.tran 1n {stop} 0 10n

.control
run

* kept code
let half = logic / 2
let kept = 0
let late = stop - 20e-9
foreach bit 0 1 2 3 4 5
  meas tran level_$bit find v(code$bit) at=$&late
  if level_$bit > half
    let kept = kept + 2^$bit
  end
end
echo "code = $&kept"

* offset after calibration, from 1 us after done for 0.5 us, and with the
* placed offset added, the offset that an op-amp offset of that size leaves
meas tran finish when v(done)=half rise=1
let from = finish + 1e-6
let to = finish + 1.5e-6
let after = 1e3 * ((v(out) - v(vcm)) / 2 - (v(vin) - v(vcm)))
meas tran offset_after_mv avg after from=$&from to=$&to
let residual_mv = offset_after_mv + 1e3 * placed
echo "residual_mv = $&residual_mv"
.endc
.end
