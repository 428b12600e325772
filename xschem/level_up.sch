v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter on dvdd} -240 -340 0 0 0.4 0.4 {}
T {cross-coupled pair} 160 -340 0 0 0.4 0.4 {}
T {output buffers} 760 -340 0 0 0.4 0.4 {}
T {only dvdd across these,
so short channels are allowed} -260 60 0 0 0.2 0.2 {}
T {W/L 27 against the pmos 0.5: 1.08 V of
gate drive must overpower 3.6 V on the pmos} 140 60 0 0 0.2 0.2 {}
T {long and narrow to lose the fight} 140 -150 0 0 0.2 0.2 {}
T {keep the load off the pair} 740 60 0 0 0.2 0.2 {}
C {iopin.sym} -600 -280 0 0 {name=p1 lab=avdd}
C {iopin.sym} -600 -240 0 0 {name=p2 lab=dvdd}
C {iopin.sym} -600 -200 0 0 {name=p3 lab=vss}
C {iopin.sym} -600 -160 0 0 {name=p4 lab=a}
C {iopin.sym} -600 -120 0 0 {name=p5 lab=y}
C {iopin.sym} -600 -80 0 0 {name=p6 lab=yb}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -200 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -200 0 0 {name=l1 lab=a}
C {lab_pin.sym} -180 -230 0 1 {name=l2 lab=dvdd}
C {lab_pin.sym} -180 -170 0 1 {name=l3 lab=a_n}
C {lab_pin.sym} -180 -200 0 1 {name=l4 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -220 0 0 0 {name=l5 lab=a}
C {lab_pin.sym} -180 -30 0 1 {name=l6 lab=a_n}
C {lab_pin.sym} -180 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -180 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M3 l=0.6u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=a}
C {lab_pin.sym} 220 -30 0 1 {name=l10 lab=node_n}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M4 l=0.6u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l13 lab=a_n}
C {lab_pin.sym} 420 -30 0 1 {name=l14 lab=node_p}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l17 lab=node_p}
C {lab_pin.sym} 220 -230 0 1 {name=l18 lab=avdd}
C {lab_pin.sym} 220 -170 0 1 {name=l19 lab=node_n}
C {lab_pin.sym} 220 -200 0 1 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l21 lab=node_n}
C {lab_pin.sym} 420 -230 0 1 {name=l22 lab=avdd}
C {lab_pin.sym} 420 -170 0 1 {name=l23 lab=node_p}
C {lab_pin.sym} 420 -200 0 1 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l25 lab=node_n}
C {lab_pin.sym} 820 -230 0 1 {name=l26 lab=avdd}
C {lab_pin.sym} 820 -170 0 1 {name=l27 lab=y}
C {lab_pin.sym} 820 -200 0 1 {name=l28 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M8 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l29 lab=node_n}
C {lab_pin.sym} 820 -30 0 1 {name=l30 lab=y}
C {lab_pin.sym} 820 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=M9 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l33 lab=node_p}
C {lab_pin.sym} 1020 -230 0 1 {name=l34 lab=avdd}
C {lab_pin.sym} 1020 -170 0 1 {name=l35 lab=yb}
C {lab_pin.sym} 1020 -200 0 1 {name=l36 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M10 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l37 lab=node_p}
C {lab_pin.sym} 1020 -30 0 1 {name=l38 lab=yb}
C {lab_pin.sym} 1020 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l40 lab=vss}
