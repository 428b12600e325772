v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=nbias}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=pbias}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=pcas}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=pd}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=pdb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN0 l=1u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {three 4u/1u unit fingers at 10 uA; every NMOS on nbias
is a count of this finger} 60 180 0 0 0.25 0.25 {}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=diode}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=diode}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {bias filter, 5 kOhm and 2 pF: kept small, so that the kick from out through the
sink's gate-drain capacitance dies within the first settle cycle} 40 380 0 0 0.25 0.25 {}
C {lab_pin.sym} 0 370 0 1 {name=l5 lab=diode}
C {lab_pin.sym} 0 430 0 1 {name=l6 lab=nbias}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {four 18 um units for one 36 um plate, since the kit's generator draws at most 30 um a side} 240 460 0 0 0.25 0.25 {}
C {lab_pin.sym} 300 370 0 1 {name=l7 lab=nbias}
C {lab_pin.sym} 300 430 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l29 lab=nbias}
C {lab_pin.sym} 400 430 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 400 0 0 {name=C3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l31 lab=nbias}
C {lab_pin.sym} 500 430 0 1 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l33 lab=nbias}
C {lab_pin.sym} 600 430 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one unit finger: 3.9 uA into the pbias branch at tt,
above 10/3 uA because its drain sits near 2.4 V} 460 180 0 0 0.25 0.25 {}
C {lab_pin.sym} 420 170 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 420 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP1 l=8u w=58u ng=29 m=1 model=sg13_hv_pmos spiceprefix=X}
T {29 DAC units on the 3.8 to 4.1 uA leg (ss to ff), so a unit carries 0.13 to 0.14 uA
and the step stays near 0.54 mV at ss} 460 -220 0 0 0.25 0.25 {}
C {lab_pin.sym} 420 -230 0 1 {name=l13 lab=avdd}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 420 -170 0 1 {name=l15 lab=pmid}
C {lab_pin.sym} 420 -200 0 1 {name=l16 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP2 l=1u w=58u ng=29 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode copy of the DAC's cascode} 460 -20 0 0 0.25 0.25 {}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=pmid}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=pcas}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=pbias}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=MP3 l=4u w=4.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4.4 um for the unit leg's 3.7 to 3.9 uA: pcas 1.09 to 1.22 V below avdd (ff to ss),
so the unit sources and the cascodes both keep 0.31 V or more,
against saturation voltages of 0.15 to 0.19 V} 860 -120 0 0 0.25 0.25 {}
C {lab_pin.sym} 820 -130 0 1 {name=l21 lab=avdd}
C {lab_pin.sym} 780 -100 0 0 {name=l22 lab=pcas}
C {lab_pin.sym} 820 -70 0 1 {name=l23 lab=pcas}
C {lab_pin.sym} 820 -100 0 1 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MN2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one unit finger, the pcas branch} 860 180 0 0 0.25 0.25 {}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=pcas}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MN3 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pin switch: about 1 kOhm at ss, so the pin drops about 10 mV;
off, it stands the pin pulled up to avdd by the chip's mirror} 1260 180 0 0 0.25 0.25 {}
C {lab_pin.sym} 1220 170 0 1 {name=l35 lab=ibias}
C {lab_pin.sym} 1180 200 0 0 {name=l36 lab=pdb}
C {lab_pin.sym} 1220 230 0 1 {name=l37 lab=diode}
C {lab_pin.sym} 1220 200 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MN4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nbias to vss in power-down; one unit finger, so that it
sits in the mirror row in place of a dummy} 1260 380 0 0 0.25 0.25 {}
C {lab_pin.sym} 1220 370 0 1 {name=l39 lab=nbias}
C {lab_pin.sym} 1180 400 0 0 {name=l40 lab=pd}
C {lab_pin.sym} 1220 430 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MP4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pbias to avdd in power-down, so that every DAC source is off} 1260 -220 0 0 0.25 0.25 {}
C {lab_pin.sym} 1220 -230 0 1 {name=l43 lab=avdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l44 lab=pdb}
C {lab_pin.sym} 1220 -170 0 1 {name=l45 lab=pbias}
C {lab_pin.sym} 1220 -200 0 1 {name=l46 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pcas to avdd in power-down} 1260 -20 0 0 0.25 0.25 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l47 lab=avdd}
C {lab_pin.sym} 1180 0 0 0 {name=l48 lab=pdb}
C {lab_pin.sym} 1220 30 0 1 {name=l49 lab=pcas}
C {lab_pin.sym} 1220 0 0 1 {name=l50 lab=avdd}
