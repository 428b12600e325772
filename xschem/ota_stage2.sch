v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=out1}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=nbias}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=pdb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M6 l=1u w=640u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
T {the mirror's current density, 40 of its fingers:
438 uA and gm6 3.7 mS at tt} 60 -20 0 0 0.25 0.25 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=out1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M7 l=1u w=480u ng=120 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink, 120 fingers of the 4 um by 1 um bias unit, 40 times the diode's
three; it runs above the diode's VDS, so it carries a little more than 400 uA} 60 180 0 0 0.25 0.25 {}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=out}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=Rz w=2e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {four squares, about 1 kOhm: well above 1/gm6, so the zero
sits in the left half-plane ahead of the output pole
and lifts the phase margin at ff from 62 to 67 degrees} 340 -140 0 0 0.25 0.25 {}
C {lab_pin.sym} 300 -130 0 1 {name=l9 lab=out1}
C {lab_pin.sym} 300 -70 0 1 {name=l10 lab=cz}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=Cc1 model=cap_cmim w=22.3e-6 l=22.3e-6 m=1 spiceprefix=X}
T {Cc, four 0.75 pF units, bottom plate on out} 340 80 0 0 0.25 0.25 {}
C {lab_pin.sym} 300 70 0 1 {name=l11 lab=cz}
C {lab_pin.sym} 300 130 0 1 {name=l12 lab=out}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=Cc2 model=cap_cmim w=22.3e-6 l=22.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 1 {name=l13 lab=cz}
C {lab_pin.sym} 400 130 0 1 {name=l14 lab=out}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=Cc3 model=cap_cmim w=22.3e-6 l=22.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 1 {name=l15 lab=cz}
C {lab_pin.sym} 500 130 0 1 {name=l16 lab=out}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=Cc4 model=cap_cmim w=22.3e-6 l=22.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l17 lab=cz}
C {lab_pin.sym} 600 130 0 1 {name=l18 lab=out}
C {lab_pin.sym} 700 130 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {out1 to avdd in power-down, so that M6 is off; one narrow
finger, to keep its drain off out1} 960 -120 0 0 0.25 0.25 {}
C {lab_pin.sym} 920 -130 0 1 {name=l21 lab=avdd}
C {lab_pin.sym} 880 -100 0 0 {name=l22 lab=pdb}
C {lab_pin.sym} 920 -70 0 1 {name=l23 lab=out1}
C {lab_pin.sym} 920 -100 0 1 {name=l24 lab=avdd}
