model fit: input noise of the core, open loop
.include header.spice
.include cells.spice
.include tb/model/fit_fixture.spice

vavdd avdd 0 {vdd}
iibias avdd ibias 10u
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
vin src 0 dc 1.6 ac 1
rsrc src inp 10k noisy=0
xfit avdd 0 inp inn fb vcm ibias out fit_fixture
lbreak fb inn 1T
cbreak inn vcm 1
cload out 0 2p

.control
noise v(out) vin dec 10 10 10Meg
setplot noise1
wrdata fit_noise.txt inoise_spectrum
.endc
.end
