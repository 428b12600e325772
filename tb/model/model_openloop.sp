model openloop: the fitted model's open-loop response, loop closed at DC through 1 TH
.include header.spice
.include cells.spice
.include ota_model.spice
.include tb/model/model_fixture.spice

vavdd avdd 0 {vdd}
iibias avdd ibias 10u
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
vin src 0 dc 1.6 ac 1
rsrc src column 10k
xamp avdd 0 column vcm ibias out fbs inn model_fixture
lbreak fbs inn 1T
cbreak inn vcm 1
cload out 0 2p

.control
pre_osdi ota_model.osdi
op
echo "out = $&v(out)" > model_op.txt
ac dec 10 10 1G
let gain = v(out) / (v(xamp.inp) - v(inn))
wrdata model_openloop.txt gain
.endc
.end
