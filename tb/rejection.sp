rejection: avdd rejection in the gain-of-two loop and common-mode rejection open loop
.include $ROOT/spice/ota_core.spice
.include $ROOT/tb/ota_fixture.spice
.param supply_ac=0 column_ac=1 common_ac=0

* gain of two, for the supply rejection
vavdd avdd 0 dc {vdd} ac {supply_ac}
iibias avdd ibias 10u
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
vin src 0 dc 1.6 ac {column_ac}
rsrc src column 10k
xamp avdd 0 column vcm ibias out inn inn ota_fixture code=32 round=1
cload out 0 2p

* open loop, closed at DC through 1 TH, for the common-mode rejection; its
* own supply stays quiet
vavdd_open avdd_open 0 {vdd}
iibias_open avdd_open ibias_open 10u
vcm_open vcmsrc_open 0 1.6
rcm_open vcmsrc_open vcm_open 100
vin_open src_open 0 dc 1.6 ac 1
rsrc_open src_open column_open 10k
xopen avdd_open 0 column_open vcm_open ibias_open out_open fbs_open inn_open ota_fixture code=32 round=1
lbreak fbs_open inn_open 1T
vcommon common 0 dc 1.6 ac {common_ac}
cbreak inn_open common 1
cload_open out_open 0 2p

.control
* run 1: the column alone; run 2: avdd, and both open-loop inputs together
ac dec 20 10 10Meg
alterparam supply_ac=1
alterparam column_ac=0
alterparam common_ac=1
reset
ac dec 20 10 10Meg

* supply rejection referred to the input: signal gain over supply gain
let signal_gain = ac1.v(out) / ac1.v(src)
let supply_gain = ac2.v(out)
let psrr_db = db(signal_gain) - db(supply_gain)

* the op-amp's own common-mode gain from the pin voltages of both runs, so
* that the column source's pole at inp does not count as common mode
let diff1 = ac1.v(xopen.inp) - ac1.v(inn_open)
let diff2 = ac2.v(xopen.inp) - ac2.v(inn_open)
let mean1 = (ac1.v(xopen.inp) + ac1.v(inn_open)) / 2
let mean2 = (ac2.v(xopen.inp) + ac2.v(inn_open)) / 2
let out1 = ac1.v(out_open)
let out2 = ac2.v(out_open)
let determinant = diff1 * mean2 - diff2 * mean1
let differential_gain = (out1 * mean2 - out2 * mean1) / determinant
let common_gain = (diff1 * out2 - diff2 * out1) / determinant
let cmrr_db = db(differential_gain) - db(common_gain)

meas ac psrr_100k_db find psrr_db at=100e3
meas ac psrr_dc_db find psrr_db at=10
meas ac cmrr_100k_db find cmrr_db at=100e3
meas ac cmrr_dc_db find cmrr_db at=10

set wr_singlescale
set wr_vecnames
wrdata rejection.txt psrr_db cmrr_db
.endc
.end
