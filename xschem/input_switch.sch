v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=b}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=on}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=onb}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=avdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {carries the low half of the 1.2 to 2.0 V range} 60 -20 0 0 0.25 0.25 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=on}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP l=0.4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {twice the NMOS width, which loses VGS and gains body effect near 2.0 V} 60 180 0 0 0.25 0.25 {}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=onb}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=b}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=avdd}
