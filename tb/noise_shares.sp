noise_shares: the op-amp's and the pair's shares of the input noise at 100 kHz, schematic only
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

* the op-amp's own devices, summed in power
let opamp_sq = 0
foreach dev xstage1.xm1.nsg13_hv_nmos xstage1.xm2.nsg13_hv_nmos xstage1.xm3.nsg13_hv_pmos xstage1.xm4.nsg13_hv_pmos xstage1.xm5.nsg13_hv_nmos xstage2.xm6.nsg13_hv_pmos xstage2.xm7.nsg13_hv_nmos xstage2.xrz.nr1
  let opamp_sq = opamp_sq + "onoise_n.xamp.xcore.$dev"^2
end
set device = ".nsg13_hv_pmos"
foreach cell 0 1 2 3 4 5 h
  foreach kind ms mc mx mo
    let opamp_sq = opamp_sq + "onoise_n.xamp.xcore.xdac.x$kind$cell$device"^2
  end
end
let pair_sq = "onoise_n.xamp.xcore.xstage1.xm1.nsg13_hv_nmos"^2 + "onoise_n.xamp.xcore.xstage1.xm2.nsg13_hv_nmos"^2

* referred to the column source
let gain = onoise_spectrum / inoise_spectrum
let noise_nv = inoise_spectrum * 1e9
let opamp_nv = sqrt(opamp_sq) / gain * 1e9
let pair_nv = sqrt(pair_sq) / gain * 1e9
let source_nv = "onoise_rsrc" / gain * 1e9
echo "noise_nv = $&noise_nv"
echo "opamp_nv = $&opamp_nv"
echo "pair_nv = $&pair_nv"
echo "source_nv = $&source_nv"
echo "signal_gain = $&gain"
.endc
.end
