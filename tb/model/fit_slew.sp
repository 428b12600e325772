model fit: slew of the gain-of-two loop, output 0.8 to 2.4 V and back
.include header.spice
.include cells.spice
.include tb/ota_fixture.spice

vavdd avdd 0 {vdd}
iibias avdd ibias 10u
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
vin src 0 pulse(1.2 2.0 0.2u 1n 1n 1u 2.5u)
rsrc src column 10k
xamp avdd 0 column vcm ibias out inn inn ota_fixture code=32 round=1
cload out 0 2p

.options method=gear reltol=1e-4
.tran 1n 2.4u 0 1n

.control
run
meas tran rise_s trig v(out) val=1.2 rise=1 targ v(out) val=2.0 rise=1
meas tran fall_s trig v(out) val=2.0 fall=1 targ v(out) val=1.2 fall=1
echo "rise_s = $&rise_s" > fit_slew.txt
echo "fall_s = $&fall_s" >> fit_slew.txt
.endc
.end
