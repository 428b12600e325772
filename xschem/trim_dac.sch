v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=pbias}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=pcas}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=d0}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=d1}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=d2}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=d3}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=d4}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=d5}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=db0}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=db1}
C {iopin.sym} -400 -360 0 0 {name=p13 lab=db2}
C {iopin.sym} -400 -340 0 0 {name=p14 lab=db3}
C {iopin.sym} -400 -320 0 0 {name=p15 lab=db4}
C {iopin.sym} -400 -300 0 0 {name=p16 lab=db5}
C {iopin.sym} -400 -280 0 0 {name=p17 lab=round}
C {iopin.sym} -400 -260 0 0 {name=p18 lab=roundb}
C {iopin.sym} -400 -240 0 0 {name=p19 lab=x}
C {iopin.sym} -400 -220 0 0 {name=p20 lab=out1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MS0 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MC0 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=s0}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=pcas}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=c0}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 400 0 0 {name=MX0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 370 0 1 {name=l9 lab=c0}
C {lab_pin.sym} -80 400 0 0 {name=l10 lab=db0}
C {lab_pin.sym} -40 430 0 1 {name=l11 lab=x}
C {lab_pin.sym} -40 400 0 1 {name=l12 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 400 0 0 {name=MO0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 370 0 1 {name=l13 lab=c0}
C {lab_pin.sym} 40 400 0 0 {name=l14 lab=d0}
C {lab_pin.sym} 80 430 0 1 {name=l15 lab=out1}
C {lab_pin.sym} 80 400 0 1 {name=l16 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MS1 l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 320 30 0 1 {name=l19 lab=s1}
C {lab_pin.sym} 320 0 0 1 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l21 lab=s1}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=pcas}
C {lab_pin.sym} 320 230 0 1 {name=l23 lab=c1}
C {lab_pin.sym} 320 200 0 1 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 400 0 0 {name=MX1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=l25 lab=c1}
C {lab_pin.sym} 220 400 0 0 {name=l26 lab=db1}
C {lab_pin.sym} 260 430 0 1 {name=l27 lab=x}
C {lab_pin.sym} 260 400 0 1 {name=l28 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 400 0 0 {name=MO1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l29 lab=c1}
C {lab_pin.sym} 340 400 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 380 430 0 1 {name=l31 lab=out1}
C {lab_pin.sym} 380 400 0 1 {name=l32 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MS2 l=8u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l33 lab=avdd}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 620 30 0 1 {name=l35 lab=s2}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MC2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l37 lab=s2}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=pcas}
C {lab_pin.sym} 620 230 0 1 {name=l39 lab=c2}
C {lab_pin.sym} 620 200 0 1 {name=l40 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 400 0 0 {name=MX2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 370 0 1 {name=l41 lab=c2}
C {lab_pin.sym} 520 400 0 0 {name=l42 lab=db2}
C {lab_pin.sym} 560 430 0 1 {name=l43 lab=x}
C {lab_pin.sym} 560 400 0 1 {name=l44 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 400 0 0 {name=MO2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 370 0 1 {name=l45 lab=c2}
C {lab_pin.sym} 640 400 0 0 {name=l46 lab=d2}
C {lab_pin.sym} 680 430 0 1 {name=l47 lab=out1}
C {lab_pin.sym} 680 400 0 1 {name=l48 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MS3 l=8u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l49 lab=avdd}
C {lab_pin.sym} 880 0 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 920 30 0 1 {name=l51 lab=s3}
C {lab_pin.sym} 920 0 0 1 {name=l52 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MC3 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l53 lab=s3}
C {lab_pin.sym} 880 200 0 0 {name=l54 lab=pcas}
C {lab_pin.sym} 920 230 0 1 {name=l55 lab=c3}
C {lab_pin.sym} 920 200 0 1 {name=l56 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 400 0 0 {name=MX3 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l57 lab=c3}
C {lab_pin.sym} 820 400 0 0 {name=l58 lab=db3}
C {lab_pin.sym} 860 430 0 1 {name=l59 lab=x}
C {lab_pin.sym} 860 400 0 1 {name=l60 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 400 0 0 {name=MO3 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l61 lab=c3}
C {lab_pin.sym} 940 400 0 0 {name=l62 lab=d3}
C {lab_pin.sym} 980 430 0 1 {name=l63 lab=out1}
C {lab_pin.sym} 980 400 0 1 {name=l64 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MS4 l=8u w=32u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l65 lab=avdd}
C {lab_pin.sym} 1180 0 0 0 {name=l66 lab=pbias}
C {lab_pin.sym} 1220 30 0 1 {name=l67 lab=s4}
C {lab_pin.sym} 1220 0 0 1 {name=l68 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MC4 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l69 lab=s4}
C {lab_pin.sym} 1180 200 0 0 {name=l70 lab=pcas}
C {lab_pin.sym} 1220 230 0 1 {name=l71 lab=c4}
C {lab_pin.sym} 1220 200 0 1 {name=l72 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 400 0 0 {name=MX4 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 370 0 1 {name=l73 lab=c4}
C {lab_pin.sym} 1120 400 0 0 {name=l74 lab=db4}
C {lab_pin.sym} 1160 430 0 1 {name=l75 lab=x}
C {lab_pin.sym} 1160 400 0 1 {name=l76 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 400 0 0 {name=MO4 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 1 {name=l77 lab=c4}
C {lab_pin.sym} 1240 400 0 0 {name=l78 lab=d4}
C {lab_pin.sym} 1280 430 0 1 {name=l79 lab=out1}
C {lab_pin.sym} 1280 400 0 1 {name=l80 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MS5 l=8u w=64u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l81 lab=avdd}
C {lab_pin.sym} 1480 0 0 0 {name=l82 lab=pbias}
C {lab_pin.sym} 1520 30 0 1 {name=l83 lab=s5}
C {lab_pin.sym} 1520 0 0 1 {name=l84 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=MC5 l=1u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l85 lab=s5}
C {lab_pin.sym} 1480 200 0 0 {name=l86 lab=pcas}
C {lab_pin.sym} 1520 230 0 1 {name=l87 lab=c5}
C {lab_pin.sym} 1520 200 0 1 {name=l88 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 400 0 0 {name=MX5 l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l89 lab=c5}
C {lab_pin.sym} 1420 400 0 0 {name=l90 lab=db5}
C {lab_pin.sym} 1460 430 0 1 {name=l91 lab=x}
C {lab_pin.sym} 1460 400 0 1 {name=l92 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 400 0 0 {name=MO5 l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l93 lab=c5}
C {lab_pin.sym} 1540 400 0 0 {name=l94 lab=d5}
C {lab_pin.sym} 1580 430 0 1 {name=l95 lab=out1}
C {lab_pin.sym} 1580 400 0 1 {name=l96 lab=avdd}
T {2 um by 8 um unit, 0.135 uA, for matching in strong inversion} 0 -60 0 0 0.25 0.25 {}
T {cascodes keep the unit current off the x and out1 voltages} 0 140 0 0 0.25 0.25 {}
T {steering pairs switched rail to rail from the level shifters} 0 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MSH l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l97 lab=avdd}
C {lab_pin.sym} 1780 0 0 0 {name=l98 lab=pbias}
C {lab_pin.sym} 1820 30 0 1 {name=l99 lab=sh}
C {lab_pin.sym} 1820 0 0 1 {name=l100 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MCH l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l101 lab=sh}
C {lab_pin.sym} 1780 200 0 0 {name=l102 lab=pcas}
C {lab_pin.sym} 1820 230 0 1 {name=l103 lab=ch}
C {lab_pin.sym} 1820 200 0 1 {name=l104 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 400 0 0 {name=MXH l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 370 0 1 {name=l105 lab=ch}
C {lab_pin.sym} 1720 400 0 0 {name=l106 lab=roundb}
C {lab_pin.sym} 1760 430 0 1 {name=l107 lab=x}
C {lab_pin.sym} 1760 400 0 1 {name=l108 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 400 0 0 {name=MOH l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 370 0 1 {name=l109 lab=ch}
C {lab_pin.sym} 1840 400 0 0 {name=l110 lab=round}
C {lab_pin.sym} 1880 430 0 1 {name=l111 lab=out1}
C {lab_pin.sym} 1880 400 0 1 {name=l112 lab=avdd}
T {half unit, into out1 during the search and into x after it} 1800 -60 0 0 0.25 0.25 {}
