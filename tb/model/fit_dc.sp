model fit: second stage transfer, out1 forced from out1_start to out1_stop;
* then the sink's current, with out held at vcm and out1 at avdd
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

* holds out at vcm once rhold is shorted; open during the transfer
vhold hold 0 dc 1.6
rhold out hold 1e15

.control
dc vforce $out1_start $out1_stop 0.25m
wrdata fit_dc.txt v(out) i(v.xfit.vsense)

* out1 at avdd turns the output device off, so the core's output current is
* the sink's, less its conductance about the held level
op
let top = v(avdd)
alter vforce dc = $&top
alter rhold resistance = 1m
op
let held = v(out)
let current = i(v.xfit.vsense)
echo "out = $&held" > fit_sink.txt
echo "current = $&current" >> fit_sink.txt
.endc
.end
