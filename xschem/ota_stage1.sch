v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=nbias}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=x}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=out1}
T {mirror: same L and current density as M6,
so out1 rests where M6 draws 438 uA at tt;
gds 0.36 uS} 60 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M3 l=1u w=48u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=x}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=x}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M4 l=1u w=48u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=x}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=out1}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M2 l=1.2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=x}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {pair: 30 uA at gm/ID 15.7, gm1 0.47 mS and gds 3.1 uS
at tt, 25 MHz on 3 pF; A1 = gm1/(gds1 + gds4) is 42.6 dB;
L 1.2 um and WL 96 um2 a side for flicker} 360 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M1 l=1.2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=out1}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 320 230 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=vss}
T {tail: one device, 18 fingers of the 4 um by 1 um bias unit, six times
the diode's three, 60 uA; VDS,sat 0.14 to 0.17 V keeps the input working below 1.2 V} 210 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 400 0 0 {name=M5 l=1u w=72u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 370 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 130 400 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 170 430 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 170 400 0 1 {name=l20 lab=vss}
