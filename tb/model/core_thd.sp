model thd: the core, 1.6 Vpp at 100 kHz out of the gain-of-two loop
.include header.spice
.include cells.spice
.include tb/ota_fixture.spice
.param f0=100k periods=4 points=4096 settle=20u tmax=5n
.csparam f0={f0}
.csparam periods={periods}
.csparam points={points}
.csparam settle={settle}

vavdd avdd 0 {vdd}
iibias avdd ibias 10u
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
vin src 0 dc 1.6 sin(1.6 0.4 {f0})
rsrc src column 10k
xamp avdd 0 column vcm ibias out inn inn ota_fixture code=32 round=1
cload out 0 2p

.options method=gear reltol=1e-4
.tran 5n {settle + periods / f0} 0 {tmax}

.control
set wr_singlescale
run
rusage time
echo "f0 = $&f0" > core_thd.cfg
echo "t0 = $&settle" >> core_thd.cfg
echo "periods = $&periods" >> core_thd.cfg
echo "points = $&points" >> core_thd.cfg
wrdata core_thd.txt v(out)
.endc
.end
