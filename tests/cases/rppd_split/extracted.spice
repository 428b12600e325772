* tiny, extracted by Magic
.subckt tiny out in vss
X0 out net_0_5_0_2 vss rppd l=10u w=1u
X1 net_0_5_0_2 in vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X2 vss vss vss rppd l=10u w=1u
Cw0 net_0_5_0_26 vss 1e-14
Cw1 in net_0_5_0_26 2f
Cw2 net_0_5_0_2 net_0_5_0_26 4e-16
Cw3 net_0_5_0_26 net_1_5_0_26 8e-16
Cw4 net_1_5_0_26 vss 6e-15
Cw5 in out 1e-16
Rfloat0 net_0_5_0_26 0 1e15
Rfloat1 net_1_5_0_26 0 1e15
.ends tiny
