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

* unity loop closed at DC through 1 TH, shifted so that out rests at 1.6 V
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

* each analysis starts its operating point afresh, and the high-gain loop
* fails to converge now and then without a hint
.nodeset v(out)=1.6

.control
* low edge: the tail leaves saturation
save @n.xreplica.nsg13_hv_nmos[vds] @n.xreplica.nsg13_hv_nmos[vdss] out
dc vin 0.8 2.0 0.005
let tail_margin = @n.xreplica.nsg13_hv_nmos[vds] - @n.xreplica.nsg13_hv_nmos[vdss]
meas dc low_saturation_v when tail_margin=0 rise=1
set wr_singlescale
wrdata margin.txt tail_margin

* gain at each common mode in 10 mV steps, outward from 1.6 V so that each
* operating point starts from its neighbour's; shell variables carry the
* figures across the plots that each analysis makes
save all
let edge = low_saturation_v
set low_saturation = "$&edge"
set floor = 0
foreach direction 1 -1
  set level = 1.6
  set last = 1.6
  set running = 1
  while $running
    alter vin dc = $level
    ac lin 1 10 10
    let gain_db = db(v(out) / (v(xamp.inp) - v(inn)))
    if $floor = 0
      let floor_db = gain_db - 6
      set floor = "$&floor_db"
      set gain_middle = "$&gain_db"
    end
    echo "$level $&gain_db" >> gain.txt
    if gain_db < $floor
      set running = 0
    else
      set last = $level
      let next = $level + $direction * 0.01
      set level = "$&next"
      if next < 0.85 | next > 3.0
        set running = 0
      end
    end
    destroy
  end
  if $direction > 0
    set high = $last
  else
    set low_gain = $last
  end
end

* the gain rises as the tail leaves saturation, so the low edge is the
* tail's edge and the 6 dB floor serves the high edge alone
let icm_low_v = $low_saturation
let icm_high_v = $high
echo "icm_low_v = $&icm_low_v"
echo "icm_high_v = $&icm_high_v"
echo "low_saturation_v = $low_saturation"
echo "low_gain_v = $low_gain"
echo "gain_1v6_db = $gain_middle"
.endc
.end
