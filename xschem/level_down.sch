v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the gate sees avdd, so the rated lengths;
the pmos is wider because only dvdd drives it} 60 60 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=dvdd}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=a}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=y}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=dvdd}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=y}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=y}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
