operating_supply: avdd current at the operating point of the operating_point bench, on the extracted blocks
.include $ROOT/spice/ota_core.spice
.include $ROOT/tb/ota_fixture.spice

vavdd avdd 0 {vdd}
iibias avdd ibias 10u
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
vin src 0 dc 1.6
rsrc src column 10k
* the loop closed directly, which the operating point bench closes at DC
* through 1 TH: the same operating point
xamp avdd 0 column vcm ibias out inn inn ota_fixture code=32 round=1
cload out 0 2p

* the SR latch starts low, since its symmetric point is a DC solution too,
* where both NOR gates conduct
.ic v(xamp.above)=0
.options method=gear reltol=1e-4
.tran 1n 2u 0 2n

* the bench's 10 uA into ibias is drawn from vavdd as well, and is left out
.control
save v(out) v(vcm) i(vavdd)
run
meas tran supply_a avg i(vavdd) from=1.5u to=2u
meas tran out_v find v(out) at=2u
meas tran vcm_v find v(vcm) at=2u
let avdd_ua = -1e6 * supply_a - 10
let out_vcm_mv = 1e3 * (out_v - vcm_v)
echo "avdd_ua = $&avdd_ua"
echo "out_vcm_mv = $&out_vcm_mv"
.endc
.end
