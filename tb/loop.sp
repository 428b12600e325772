loop: phase margin of the gain-of-two loop, broken at the inn gate
.include $ROOT/spice/ota_core.spice
.include $ROOT/tb/ota_fixture.spice
.param inject=0

vavdd avdd 0 {vdd}
iibias avdd ibias 10u
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
vin src 0 1.6
rsrc src column 10k
xamp avdd 0 column vcm ibias out fbs inn ota_fixture code=32 round=1
cload out 0 2p

* voltage and current injection at the break, one run each
vprobe fbs inn dc 0 ac {1 - inject}
iprobe 0 inn dc 0 ac {inject}

.control
ac dec 40 1k 1G
alterparam inject=1
reset
ac dec 40 1k 1G

* return ratio from both runs
let v1 = ac1.v(inn)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(inn)
let i2 = ac2.i(vprobe)
let loop_gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) - v1 - i2))
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
meas ac crossover_hz when loop_db=0
meas ac loop_phase find loop_deg when loop_db=0
meas ac loop_100khz_db find loop_db at=100e3
let pm_deg = 180 + loop_phase
let crossover_mhz = crossover_hz / 1e6
echo "pm_deg = $&pm_deg"
echo "crossover_mhz = $&crossover_mhz"
echo "loop_100khz_db = $&loop_100khz_db"
.endc
.end
