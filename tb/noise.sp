noise: input noise at 100 kHz referred to the column source
.include $ROOT/spice/ota_core.spice
.include $ROOT/tb/ota_fixture.spice

vavdd avdd 0 {vdd}
iibias avdd ibias 10u
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
vin src 0 dc 1.6 ac 1
rsrc src column 10k
xamp avdd 0 column vcm ibias out inn inn ota_fixture code=32 round=1
cload out 0 2p

.control
noise v(out) vin lin 1 100k 100k 1
setplot noise1

* referred to the column source
let gain = onoise_spectrum / inoise_spectrum
let noise_nv = inoise_spectrum * 1e9
let source_nv = "onoise_rsrc" / gain * 1e9
echo "noise_nv = $&noise_nv"
echo "source_nv = $&source_nv"
echo "signal_gain = $&gain"
.endc
.end
