* tiny, extracted by Magic
.subckt tiny out in vss
X0 out net_0_5_0_2 vss rppd l=10u w=1u
X1 net_0_5_0_2 in vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X2 vss vss vss rppd l=10u w=1u
Cw0_1 out vss 5e-15
Cw0_2 net_0_5_0_2 vss 5e-15
Cw1_1 in out 1e-15
Cw1_2 in net_0_5_0_2 1e-15
Cw2_1 net_0_5_0_2 out 2e-16
Cw3_1 out vss 2e-16
Cw3_2 out vss 2e-16
Cw3_3 net_0_5_0_2 vss 2e-16
Cw3_4 net_0_5_0_2 vss 2e-16
Cw5 in out 1e-16
.ends tiny
