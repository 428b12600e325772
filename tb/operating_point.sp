operating_point: the leaf cells' operating points beside their sizing, schematic only
.include $ROOT/spice/ota_core.spice
.include $ROOT/tb/ota_fixture.spice

vavdd avdd 0 {vdd}
iibias avdd ibias 10u
vcmsrc vcmsrc 0 1.6
rcm vcmsrc vcm 100
vin src 0 dc 1.6 ac 1
rsrc src column 10k
xamp avdd 0 column vcm ibias out fbs inn ota_fixture code=32 round=1
lbreak fbs inn 1T
cbreak inn vcm 1
cload out 0 2p

.control
save all
+ @n.xamp.xcore.xstage1.xm1.nsg13_hv_nmos[gm] @n.xamp.xcore.xstage1.xm1.nsg13_hv_nmos[gds]
+ @n.xamp.xcore.xstage1.xm1.nsg13_hv_nmos[ids] @n.xamp.xcore.xstage1.xm2.nsg13_hv_nmos[gds]
+ @n.xamp.xcore.xstage1.xm4.nsg13_hv_pmos[gds] @n.xamp.xcore.xstage1.xm4.nsg13_hv_pmos[ids]
+ @n.xamp.xcore.xstage1.xm5.nsg13_hv_nmos[ids] @n.xamp.xcore.xstage1.xm5.nsg13_hv_nmos[vds]
+ @n.xamp.xcore.xstage1.xm5.nsg13_hv_nmos[vdss]
+ @n.xamp.xcore.xstage2.xm6.nsg13_hv_pmos[ids] @n.xamp.xcore.xstage2.xm6.nsg13_hv_pmos[gm]
+ @n.xamp.xcore.xstage2.xm6.nsg13_hv_pmos[gds] @n.xamp.xcore.xstage2.xm7.nsg13_hv_nmos[gds]
+ @n.xamp.xcore.xstage2.xm7.nsg13_hv_nmos[ids]
+ @n.xamp.xbias.xmn1.nsg13_hv_nmos[ids] @n.xamp.xbias.xmn2.nsg13_hv_nmos[ids]
+ @n.xamp.xcore.xdac.xms0.nsg13_hv_pmos[ids] @n.xamp.xlatch.xm3.nsg13_hv_nmos[ids]
+ @n.xamp.xlatch.xm1.nsg13_hv_nmos[gm]
op

* stage 1: the pair device on out1 (M1) and the mirror's output device (M4)
let gm1 = @n.xamp.xcore.xstage1.xm1.nsg13_hv_nmos[gm]
let gds1 = @n.xamp.xcore.xstage1.xm1.nsg13_hv_nmos[gds]
let gds2 = @n.xamp.xcore.xstage1.xm2.nsg13_hv_nmos[gds]
let gds4 = @n.xamp.xcore.xstage1.xm4.nsg13_hv_pmos[gds]
let id1 = @n.xamp.xcore.xstage1.xm1.nsg13_hv_nmos[ids]
let gm1_ms = gm1 * 1e3
let id1_ua = id1 * 1e6
let gm_id1 = gm1 / id1
let gds1_us = gds1 * 1e6
let gds4_us = gds4 * 1e6
let a1_hand_db = db(gm1 / (gds1 + gds4))
let tail_ua = @n.xamp.xcore.xstage1.xm5.nsg13_hv_nmos[ids] * 1e6
let tail_vdsat_v = @n.xamp.xcore.xstage1.xm5.nsg13_hv_nmos[vdss]
let tail_margin_v = @n.xamp.xcore.xstage1.xm5.nsg13_hv_nmos[vds] - @n.xamp.xcore.xstage1.xm5.nsg13_hv_nmos[vdss]

* stage 2, bias and the cells around the core
let id6_ua = abs(@n.xamp.xcore.xstage2.xm6.nsg13_hv_pmos[ids]) * 1e6
let gm6_ms = @n.xamp.xcore.xstage2.xm6.nsg13_hv_pmos[gm] * 1e3
* the divider's 40 kohm loads the output
let a2_hand_db = db(@n.xamp.xcore.xstage2.xm6.nsg13_hv_pmos[gm] / (@n.xamp.xcore.xstage2.xm6.nsg13_hv_pmos[gds] + @n.xamp.xcore.xstage2.xm7.nsg13_hv_nmos[gds] + 1 / 40e3))
let pbias_branch_ua = @n.xamp.xbias.xmn1.nsg13_hv_nmos[ids] * 1e6
let pcas_branch_ua = @n.xamp.xbias.xmn2.nsg13_hv_nmos[ids] * 1e6
let dac_unit_ua = abs(@n.xamp.xcore.xdac.xms0.nsg13_hv_pmos[ids]) * 1e6
let latch_tail_ua = @n.xamp.xlatch.xm3.nsg13_hv_nmos[ids] * 1e6
let latch_gm_id = @n.xamp.xlatch.xm1.nsg13_hv_nmos[gm] / (@n.xamp.xlatch.xm3.nsg13_hv_nmos[ids] / 2)
echo "gm1_ms = $&gm1_ms"
echo "id1_ua = $&id1_ua"
echo "gm_id1 = $&gm_id1"
echo "gds1_us = $&gds1_us"
echo "gds4_us = $&gds4_us"
echo "a1_hand_db = $&a1_hand_db"
echo "tail_ua = $&tail_ua"
echo "tail_vdsat_v = $&tail_vdsat_v"
echo "tail_margin_v = $&tail_margin_v"
echo "id6_ua = $&id6_ua"
echo "gm6_ms = $&gm6_ms"
echo "a2_hand_db = $&a2_hand_db"
echo "pbias_branch_ua = $&pbias_branch_ua"
echo "pcas_branch_ua = $&pcas_branch_ua"
echo "dac_unit_ua = $&dac_unit_ua"
echo "latch_tail_ua = $&latch_tail_ua"
echo "latch_gm_id = $&latch_gm_id"

set a1_hand = "$&a1_hand_db"

* stage gains simulated at 10 Hz, the loop closed at DC through 1 TH
ac dec 10 1 100
let a1 = v(xamp.xcore.out1) / (v(xamp.inp) - v(inn))
let a2 = v(out) / v(xamp.xcore.out1)
let a1_curve = db(a1)
let a2_curve = db(a2)
meas ac a1_sim_db find a1_curve at=10
meas ac a2_sim_db find a2_curve at=10
let a1_ratio = 10^(($a1_hand - a1_sim_db) / 20)
echo "a1_ratio = $&a1_ratio"
.endc
.end
