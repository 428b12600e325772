v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamplifier} -40 -340 0 0 0.4 0.4 {}
T {strongarm latch} 660 -340 0 0 0.4 0.4 {}
T {sr latch} 1560 -400 0 0 0.4 0.4 {}
T {100 fF on each output soaks up the
latch's charge at the strobe; 28 ns is
still short against the strobe period} 480 -150 0 0 0.2 0.2 {}
T {gm/ID 18 at 5 uA at tt (0.25 uA a square);
WL 80 um2 keeps the pair sigma near 1.1 mV} -60 50 0 0 0.2 0.2 {}
T {three 4u/1u unit fingers of the bias mirror, 10 uA} 60 250 0 0 0.2 0.2 {}
T {kept small: a larger pair kicks the
preamplifier harder than it gains in matching} 840 250 0 0 0.2 0.2 {}
T {full avdd swing: L 0.6 um n, 0.5 um p} 840 60 0 0 0.2 0.2 {}
T {equal inverters give both latch outputs
the same load whatever q holds} 1560 60 0 0 0.2 0.2 {}
T {nor latch: set high makes q high} 2160 60 0 0 0.2 0.2 {}
T {200 k: 1 V drop, gain gm R about 18,
so the latch's own offset is divided well
below the pair's} -60 -150 0 0 0.2 0.2 {}
T {each load is eight 48.38 um units in series, 197.7 kOhm
at tt as the one 389 um body was; the layout interleaves
the two strings, as a bent resistor extracts wider} -40 -720 0 0 0.2 0.2 {}
T {1.5 pF local reservoir on vcm against the 10 k source,
four 15.97 um units of the former 32 um square,
since the kit's generator draws at most 30 um} 380 50 0 0 0.2 0.2 {}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -200 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -160 0 0 {name=p4 lab=inm}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=clk}
C {iopin.sym} -400 -80 0 0 {name=p6 lab=q}
C {iopin.sym} -400 -40 0 0 {name=p7 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=amp_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=inm}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=amp_p}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=M3 l=1u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 120 170 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 120 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=M4 l=0.6u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l19 lab=clk}
C {lab_pin.sym} 1020 370 0 1 {name=l20 lab=sa_tail}
C {lab_pin.sym} 1020 430 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=M5 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l23 lab=amp_p}
C {lab_pin.sym} 920 170 0 1 {name=l24 lab=side_a}
C {lab_pin.sym} 920 230 0 1 {name=l25 lab=sa_tail}
C {lab_pin.sym} 920 200 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=M6 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l27 lab=amp_n}
C {lab_pin.sym} 1120 170 0 1 {name=l28 lab=side_b}
C {lab_pin.sym} 1120 230 0 1 {name=l29 lab=sa_tail}
C {lab_pin.sym} 1120 200 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M7 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l31 lab=latch_b}
C {lab_pin.sym} 920 -30 0 1 {name=l32 lab=latch_a}
C {lab_pin.sym} 920 30 0 1 {name=l33 lab=side_a}
C {lab_pin.sym} 920 0 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=M8 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l35 lab=latch_a}
C {lab_pin.sym} 1120 -30 0 1 {name=l36 lab=latch_b}
C {lab_pin.sym} 1120 30 0 1 {name=l37 lab=side_b}
C {lab_pin.sym} 1120 0 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=M9 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l39 lab=latch_b}
C {lab_pin.sym} 920 -230 0 1 {name=l40 lab=avdd}
C {lab_pin.sym} 920 -170 0 1 {name=l41 lab=latch_a}
C {lab_pin.sym} 920 -200 0 1 {name=l42 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -200 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -200 0 0 {name=l43 lab=latch_a}
C {lab_pin.sym} 1120 -230 0 1 {name=l44 lab=avdd}
C {lab_pin.sym} 1120 -170 0 1 {name=l45 lab=latch_b}
C {lab_pin.sym} 1120 -200 0 1 {name=l46 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -200 0 0 {name=l47 lab=clk}
C {lab_pin.sym} 720 -230 0 1 {name=l48 lab=avdd}
C {lab_pin.sym} 720 -170 0 1 {name=l49 lab=latch_a}
C {lab_pin.sym} 720 -200 0 1 {name=l50 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -200 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -200 0 0 {name=l51 lab=clk}
C {lab_pin.sym} 1320 -230 0 1 {name=l52 lab=avdd}
C {lab_pin.sym} 1320 -170 0 1 {name=l53 lab=latch_b}
C {lab_pin.sym} 1320 -200 0 1 {name=l54 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 200 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l55 lab=clk}
C {lab_pin.sym} 720 170 0 1 {name=l56 lab=avdd}
C {lab_pin.sym} 720 230 0 1 {name=l57 lab=side_a}
C {lab_pin.sym} 720 200 0 1 {name=l58 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l59 lab=clk}
C {lab_pin.sym} 1320 170 0 1 {name=l60 lab=avdd}
C {lab_pin.sym} 1320 230 0 1 {name=l61 lab=side_b}
C {lab_pin.sym} 1320 200 0 1 {name=l62 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -200 0 0 {name=l63 lab=latch_a}
C {lab_pin.sym} 1620 -230 0 1 {name=l64 lab=avdd}
C {lab_pin.sym} 1620 -170 0 1 {name=l65 lab=set}
C {lab_pin.sym} 1620 -200 0 1 {name=l66 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M16 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l67 lab=latch_a}
C {lab_pin.sym} 1620 -30 0 1 {name=l68 lab=set}
C {lab_pin.sym} 1620 30 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l71 lab=latch_b}
C {lab_pin.sym} 1820 -230 0 1 {name=l72 lab=avdd}
C {lab_pin.sym} 1820 -170 0 1 {name=l73 lab=reset}
C {lab_pin.sym} 1820 -200 0 1 {name=l74 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M18 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l75 lab=latch_b}
C {lab_pin.sym} 1820 -30 0 1 {name=l76 lab=reset}
C {lab_pin.sym} 1820 30 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=M19 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -300 0 0 {name=l79 lab=reset}
C {lab_pin.sym} 2020 -330 0 1 {name=l80 lab=avdd}
C {lab_pin.sym} 2020 -270 0 1 {name=l81 lab=q_stack}
C {lab_pin.sym} 2020 -300 0 1 {name=l82 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -150 0 0 {name=M20 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -150 0 0 {name=l83 lab=qb}
C {lab_pin.sym} 2020 -180 0 1 {name=l84 lab=q_stack}
C {lab_pin.sym} 2020 -120 0 1 {name=l85 lab=q}
C {lab_pin.sym} 2020 -150 0 1 {name=l86 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M21 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l87 lab=reset}
C {lab_pin.sym} 2020 -30 0 1 {name=l88 lab=q}
C {lab_pin.sym} 2020 30 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=M22 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 0 0 0 {name=l91 lab=qb}
C {lab_pin.sym} 2220 -30 0 1 {name=l92 lab=q}
C {lab_pin.sym} 2220 30 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -300 0 0 {name=M23 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -300 0 0 {name=l113 lab=set}
C {lab_pin.sym} 2420 -330 0 1 {name=l114 lab=avdd}
C {lab_pin.sym} 2420 -270 0 1 {name=l115 lab=qb_stack}
C {lab_pin.sym} 2420 -300 0 1 {name=l116 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -150 0 0 {name=M24 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -150 0 0 {name=l117 lab=q}
C {lab_pin.sym} 2420 -180 0 1 {name=l118 lab=qb_stack}
C {lab_pin.sym} 2420 -120 0 1 {name=l119 lab=qb}
C {lab_pin.sym} 2420 -150 0 1 {name=l120 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=M25 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l121 lab=set}
C {lab_pin.sym} 2420 -30 0 1 {name=l122 lab=qb}
C {lab_pin.sym} 2420 30 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=M26 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 0 0 0 {name=l125 lab=q}
C {lab_pin.sym} 2620 -30 0 1 {name=l126 lab=qb}
C {lab_pin.sym} 2620 30 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=C11 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 1 {name=l129 lab=amp_n}
C {lab_pin.sym} 500 -170 0 1 {name=l130 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=C12 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=l131 lab=amp_p}
C {lab_pin.sym} 600 -170 0 1 {name=l132 lab=vss}
C {sg13g2_pr/rppd.sym} -40 -560 0 0 {name=RN1 w=0.5u l=48.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 -590 0 1 {name=l201 lab=avdd}
C {lab_pin.sym} -40 -530 0 1 {name=l202 lab=load_n1}
C {sg13g2_pr/rppd.sym} 60 -560 0 0 {name=RN2 w=0.5u l=48.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 -590 0 1 {name=l203 lab=load_n1}
C {lab_pin.sym} 60 -530 0 1 {name=l204 lab=load_n2}
C {sg13g2_pr/rppd.sym} 160 -560 0 0 {name=RN3 w=0.5u l=48.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -590 0 1 {name=l205 lab=load_n2}
C {lab_pin.sym} 160 -530 0 1 {name=l206 lab=load_n3}
C {sg13g2_pr/rppd.sym} 260 -560 0 0 {name=RN4 w=0.5u l=48.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -590 0 1 {name=l207 lab=load_n3}
C {lab_pin.sym} 260 -530 0 1 {name=l208 lab=load_n4}
C {sg13g2_pr/rppd.sym} 360 -560 0 0 {name=RN5 w=0.5u l=48.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -590 0 1 {name=l209 lab=load_n4}
C {lab_pin.sym} 360 -530 0 1 {name=l210 lab=load_n5}
C {sg13g2_pr/rppd.sym} 460 -560 0 0 {name=RN6 w=0.5u l=48.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 -590 0 1 {name=l211 lab=load_n5}
C {lab_pin.sym} 460 -530 0 1 {name=l212 lab=load_n6}
C {sg13g2_pr/rppd.sym} 560 -560 0 0 {name=RN7 w=0.5u l=48.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -590 0 1 {name=l213 lab=load_n6}
C {lab_pin.sym} 560 -530 0 1 {name=l214 lab=load_n7}
C {sg13g2_pr/rppd.sym} 660 -560 0 0 {name=RN8 w=0.5u l=48.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -590 0 1 {name=l215 lab=load_n7}
C {lab_pin.sym} 660 -530 0 1 {name=l216 lab=amp_n}
C {sg13g2_pr/rppd.sym} -40 -400 0 0 {name=RP1 w=0.5u l=48.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 -430 0 1 {name=l217 lab=avdd}
C {lab_pin.sym} -40 -370 0 1 {name=l218 lab=load_p1}
C {sg13g2_pr/rppd.sym} 60 -400 0 0 {name=RP2 w=0.5u l=48.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 -430 0 1 {name=l219 lab=load_p1}
C {lab_pin.sym} 60 -370 0 1 {name=l220 lab=load_p2}
C {sg13g2_pr/rppd.sym} 160 -400 0 0 {name=RP3 w=0.5u l=48.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -430 0 1 {name=l221 lab=load_p2}
C {lab_pin.sym} 160 -370 0 1 {name=l222 lab=load_p3}
C {sg13g2_pr/rppd.sym} 260 -400 0 0 {name=RP4 w=0.5u l=48.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -430 0 1 {name=l223 lab=load_p3}
C {lab_pin.sym} 260 -370 0 1 {name=l224 lab=load_p4}
C {sg13g2_pr/rppd.sym} 360 -400 0 0 {name=RP5 w=0.5u l=48.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -430 0 1 {name=l225 lab=load_p4}
C {lab_pin.sym} 360 -370 0 1 {name=l226 lab=load_p5}
C {sg13g2_pr/rppd.sym} 460 -400 0 0 {name=RP6 w=0.5u l=48.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 -430 0 1 {name=l227 lab=load_p5}
C {lab_pin.sym} 460 -370 0 1 {name=l228 lab=load_p6}
C {sg13g2_pr/rppd.sym} 560 -400 0 0 {name=RP7 w=0.5u l=48.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -430 0 1 {name=l229 lab=load_p6}
C {lab_pin.sym} 560 -370 0 1 {name=l230 lab=load_p7}
C {sg13g2_pr/rppd.sym} 660 -400 0 0 {name=RP8 w=0.5u l=48.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -430 0 1 {name=l231 lab=load_p7}
C {lab_pin.sym} 660 -370 0 1 {name=l232 lab=amp_p}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=15.97u l=15.97u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l233 lab=inm}
C {lab_pin.sym} 400 30 0 1 {name=l234 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C2 model=cap_cmim w=15.97u l=15.97u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l235 lab=inm}
C {lab_pin.sym} 480 30 0 1 {name=l236 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=C3 model=cap_cmim w=15.97u l=15.97u m=1 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l237 lab=inm}
C {lab_pin.sym} 560 30 0 1 {name=l238 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C4 model=cap_cmim w=15.97u l=15.97u m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l239 lab=inm}
C {lab_pin.sym} 640 30 0 1 {name=l240 lab=vss}
