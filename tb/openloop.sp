openloop: op-amp gain and unity-gain frequency, loop closed at DC through 1 TH
.include $ROOT/spice/ota_core.spice
.include $ROOT/tb/ota_fixture.spice

vavdd avdd 0 {vdd}
iibias avdd ibias 10u
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
vin src 0 dc 1.6 ac 1
rsrc src column 10k
xamp avdd 0 column vcm ibias out fbs inn ota_fixture code=32 round=1
lbreak fbs inn 1T
cbreak inn vcm 1
cload out 0 2p

.control
op
let out_dc = v(out)
ac dec 20 1 1G
let gain = v(out) / (v(xamp.inp) - v(inn))
let gain_db = db(gain)
let gain_deg = 180 / pi * cph(gain)
set wr_singlescale
wrdata bode.txt gain_db gain_deg
meas ac dc_gain_db find gain_db at=10
meas ac phase_10hz find gain_deg at=10
meas ac ugf_hz when gain_db=0
let ugf_mhz = ugf_hz / 1e6
let input_sign = -1
let out_dc = op1.out_dc
if abs(phase_10hz) < 90 & abs(out_dc - 1.6) < 0.1
  let input_sign = 1
end
echo "input_sign = $&input_sign"
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "out_dc_v = $&out_dc"
.endc
.end
