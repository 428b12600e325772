model thd: the fitted model, 1.6 Vpp at 100 kHz out of the gain-of-two loop
.include header.spice
.include cells.spice
.include ota_model.spice
.include tb/model/model_fixture.spice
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
xamp avdd 0 column vcm ibias out inn inn model_fixture
cload out 0 2p

.options method=gear reltol=1e-4
.tran 5n {settle + periods / f0} 0 {tmax}

.control
pre_osdi ota_model.osdi
set wr_singlescale
run
rusage time
echo "f0 = $&f0" > model_thd.cfg
echo "t0 = $&settle" >> model_thd.cfg
echo "periods = $&periods" >> model_thd.cfg
echo "points = $&points" >> model_thd.cfg
wrdata model_thd.txt v(out)
.endc
.end
