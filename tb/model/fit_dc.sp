model fit: second stage transfer, out1 forced from out1_start to out1_stop
.include header.spice
.include cells.spice
.include tb/model/fit_fixture.spice

vavdd avdd 0 {vdd}
iibias avdd ibias 10u
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
vin src 0 1.6
rsrc src inp 10k
xfit avdd 0 inp inn fb vcm ibias out fit_fixture
lbreak fb inn 1T
cbreak inn vcm 1
cload out 0 2p
vforce xfit.xcore.out1 0 dc 2

.control
dc vforce $out1_start $out1_stop 0.25m
wrdata fit_dc.txt v(out) i(v.xfit.vsense)
.endc
.end
