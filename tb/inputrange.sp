inputrange: input common-mode range at 3.0 V and -20 C
.include $ROOT/spice/ota_core.spice
.include $ROOT/tb/ota_fixture.spice

vavdd avdd 0 {vdd}
iibias avdd ibias 10u
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
vin src 0 dc 1.6 ac 1
rsrc src column 10k
xamp avdd 0 column vcm ibias out fbs inn ota_fixture code=32 round=1
cload out 0 2p

* unity loop closed at DC through 1 TH, shifted so that out rests at vref
* while both inputs sit at the common mode
vref ref 0 1.6
eshift shifted out src ref 1
lbreak shifted inn 1T
cbreak inn 0 1

* replica of the tail M5, its drain held at the core's tail net, so that its
* saturation margin can be read without probing a device inside the core;
* xstage1_tail is the extraction's name of stage 1's tail net
xreplica replica xamp.nbias 0 0 sg13_hv_nmos w=72u l=1u ng=6
breplica replica 0 v = v(xamp.xcore.xstage1_tail)

.nodeset v(out)=1.6

.control
* one sweep of the common mode in 5 mV steps, made three times with out held
* at 1.575, 1.6 and 1.625 V; the open-loop gain at each common mode is the
* change of out over the change of the input difference that holds it there.
* the common mode is the inner sweep, because each step then starts from its
* neighbour: with vref inner, steps back from 1.625 to 1.575 V left some
* points on a false operating point with out near 0 V
save out inn xamp.inp @n.xreplica.nsg13_hv_nmos[vds] @n.xreplica.nsg13_hv_nmos[vdss]
dc vin 0.8 3.0 0.005 vref 1.575 1.625 0.025
let points = length(out) / 3
let margin = @n.xreplica.nsg13_hv_nmos[vds] - @n.xreplica.nsg13_hv_nmos[vdss]
let difference = v(xamp.inp) - v(inn)

* every point must hold out at its vref
let missed = 0
let j = 0
while j < 3 * points
  if abs(out[j] - 1.575 - 0.025 * floor(j / points)) > 1e-3
    let missed = missed + 1
  end
  let j = j + 1
end

let level = vector(points)
let tail_margin = vector(points)
let gain_db = vector(points)
let k = 0
while k < points
  let level[k] = 0.8 + 0.005 * k
  let tail_margin[k] = margin[points + k]
  let gain_db[k] = db((out[2 * points + k] - out[k]) / (difference[2 * points + k] - difference[k]))
  let k = k + 1
end

* low edge: the tail leaves saturation, where its margin first turns positive;
* no crossing leaves the edge undefined and the run fails
let k = 1
while k < points
  if tail_margin[k - 1] < 0 & tail_margin[k] >= 0
    let low_saturation_v = level[k - 1] + 0.005 * (0 - tail_margin[k - 1]) / (tail_margin[k] - tail_margin[k - 1])
    break
  end
  let k = k + 1
end

* high edge: the last level, outward from 1.6 V, with the gain within 6 dB
* of its value at 1.6 V; the low side is printed for the record
let middle = 160
let floor_db = gain_db[middle] - 6
let k = middle
let running = 1
while running
  let running = 0
  if k < points - 1
    if gain_db[k + 1] >= floor_db
      let k = k + 1
      let running = 1
    end
  end
end
let high_gain_v = level[k]
let k = middle
let running = 1
while running
  let running = 0
  if k > 0
    if gain_db[k - 1] >= floor_db
      let k = k - 1
      let running = 1
    end
  end
end
let low_gain_v = level[k]
let gain_1v6_db = gain_db[middle]

settype voltage level
setscale level
set wr_singlescale
wrdata margin.txt tail_margin
wrdata gain.txt gain_db

* shell variables carry the figures past the plot that the .ac makes
set low_saturation = "$&low_saturation_v"
set high_gain = "$&high_gain_v"
set low_gain = "$&low_gain_v"
set gain_middle = "$&gain_1v6_db"
set missed_points = "$&missed"

* the gain at 1.6 V from one .ac, against the sweep's
alter vref dc = 1.6
alter vin dc = 1.6
ac lin 1 10 10
let gain_ac_db = db(v(out) / (v(xamp.inp) - v(inn)))
let sweep_error_db = abs(gain_ac_db - $gain_middle)

* the gain rises as the tail leaves saturation, so the low edge is the
* tail's edge and the 6 dB floor serves the high edge alone; a point off its
* vref or a sweep that disagrees with the .ac leaves the edges undefined
if $missed_points = 0 & sweep_error_db < 0.1
  let icm_low_v = $low_saturation
  let icm_high_v = $high_gain
end
echo "icm_low_v = $&icm_low_v"
echo "icm_high_v = $&icm_high_v"
echo "low_saturation_v = $low_saturation"
echo "low_gain_v = $low_gain"
echo "gain_1v6_db = $gain_middle"
echo "gain_1v6_ac_db = $&gain_ac_db"
echo "missed_points = $missed_points"
.endc
.end
