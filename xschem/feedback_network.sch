v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R2 and R1, four 5 kOhm rppd units each, common-centroid A B B A A B B A in layout so both track} -60 -360 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=out}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=fb}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R2A w=2e-6 l=38.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=out}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=r2a}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R2B w=2e-6 l=38.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 1 {name=l3 lab=r2a}
C {lab_pin.sym} 100 30 0 1 {name=l4 lab=r2b}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2C w=2e-6 l=38.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=r2b}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=r2c}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2D w=2e-6 l=38.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l7 lab=r2c}
C {lab_pin.sym} 300 30 0 1 {name=l8 lab=fb}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1A w=2e-6 l=38.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l9 lab=fb}
C {lab_pin.sym} 0 230 0 1 {name=l10 lab=r1a}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=R1B w=2e-6 l=38.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 0 1 {name=l11 lab=r1a}
C {lab_pin.sym} 100 230 0 1 {name=l12 lab=r1b}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R1C w=2e-6 l=38.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 1 {name=l13 lab=r1b}
C {lab_pin.sym} 200 230 0 1 {name=l14 lab=r1c}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R1D w=2e-6 l=38.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 1 {name=l15 lab=r1c}
C {lab_pin.sym} 300 230 0 1 {name=l16 lab=vcm}
