v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm/I near 14 at idle} 90 -10 0 0 0.2 0.2 {}
T {sets unity gain near 1 MHz} 260 -10 0 0 0.2 0.2 {}
T {zero near second pole} 460 -10 0 0 0.2 0.2 {}
T {code 16 gives 2.50 V} 60 190 0 0 0.2 0.2 {}
T {one LSB, 15.5 mV} 260 190 0 0 0.2 0.2 {}
T {passes 1.2 V} 90 390 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p-400 lab=VDDH}
C {iopin.sym} -600 -380 0 0 {name=p-380 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p-360 lab=GATE}
C {iopin.sym} -600 -340 0 0 {name=p-340 lab=VWL}
C {iopin.sym} -600 -320 0 0 {name=p-320 lab=STR}
C {opin.sym} -600 -300 0 0 {name=p-300 lab=FB}
C {ipin.sym} -600 -280 0 0 {name=p-280 lab=T0}
C {ipin.sym} -600 -260 0 0 {name=p-260 lab=T0B}
C {ipin.sym} -600 -240 0 0 {name=p-240 lab=T1}
C {ipin.sym} -600 -220 0 0 {name=p-220 lab=T1B}
C {ipin.sym} -600 -200 0 0 {name=p-200 lab=T2}
C {ipin.sym} -600 -180 0 0 {name=p-180 lab=T2B}
C {ipin.sym} -600 -160 0 0 {name=p-160 lab=T3}
C {ipin.sym} -600 -140 0 0 {name=p-140 lab=T3B}
C {ipin.sym} -600 -120 0 0 {name=p-120 lab=T4}
C {ipin.sym} -600 -100 0 0 {name=p-100 lab=T4B}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=0.45u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VWL}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CC model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 200 30 0 0 {name=l6 sig_type=std_logic lab=ZC}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RZ w=1u l=20u model=rppd body=VSS spiceprefix=X b=4 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 sig_type=std_logic lab=ZC}
C {lab_pin.sym} 400 30 0 0 {name=l8 sig_type=std_logic lab=GATE}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RTOP w=1u l=17.3u model=rppd body=VSS spiceprefix=X b=4 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l9 sig_type=std_logic lab=STR}
C {lab_pin.sym} 0 230 0 0 {name=l10 sig_type=std_logic lab=TAP0}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RU0 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l11 sig_type=std_logic lab=TAP0}
C {lab_pin.sym} 200 230 0 0 {name=l12 sig_type=std_logic lab=TAP1}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RU1 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l13 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 400 230 0 0 {name=l14 sig_type=std_logic lab=TAP2}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RU2 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l15 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 600 230 0 0 {name=l16 sig_type=std_logic lab=TAP3}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=RU3 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l17 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 800 230 0 0 {name=l18 sig_type=std_logic lab=TAP4}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RU4 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l19 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 1000 230 0 0 {name=l20 sig_type=std_logic lab=TAP5}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RU5 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l21 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 1200 230 0 0 {name=l22 sig_type=std_logic lab=TAP6}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RU6 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 0 {name=l23 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 1400 230 0 0 {name=l24 sig_type=std_logic lab=TAP7}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RU7 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l25 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 1600 230 0 0 {name=l26 sig_type=std_logic lab=TAP8}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=RU8 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 0 {name=l27 sig_type=std_logic lab=TAP8}
C {lab_pin.sym} 1800 230 0 0 {name=l28 sig_type=std_logic lab=TAP9}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=RU9 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 170 0 0 {name=l29 sig_type=std_logic lab=TAP9}
C {lab_pin.sym} 2000 230 0 0 {name=l30 sig_type=std_logic lab=TAP10}
C {sg13g2_pr/rppd.sym} 2200 200 0 0 {name=RU10 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 170 0 0 {name=l31 sig_type=std_logic lab=TAP10}
C {lab_pin.sym} 2200 230 0 0 {name=l32 sig_type=std_logic lab=TAP11}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=RU11 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 170 0 0 {name=l33 sig_type=std_logic lab=TAP11}
C {lab_pin.sym} 2400 230 0 0 {name=l34 sig_type=std_logic lab=TAP12}
C {sg13g2_pr/rppd.sym} 2600 200 0 0 {name=RU12 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 170 0 0 {name=l35 sig_type=std_logic lab=TAP12}
C {lab_pin.sym} 2600 230 0 0 {name=l36 sig_type=std_logic lab=TAP13}
C {sg13g2_pr/rppd.sym} 2800 200 0 0 {name=RU13 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 170 0 0 {name=l37 sig_type=std_logic lab=TAP13}
C {lab_pin.sym} 2800 230 0 0 {name=l38 sig_type=std_logic lab=TAP14}
C {sg13g2_pr/rppd.sym} 3000 200 0 0 {name=RU14 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 170 0 0 {name=l39 sig_type=std_logic lab=TAP14}
C {lab_pin.sym} 3000 230 0 0 {name=l40 sig_type=std_logic lab=TAP15}
C {sg13g2_pr/rppd.sym} 3200 200 0 0 {name=RU15 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 170 0 0 {name=l41 sig_type=std_logic lab=TAP15}
C {lab_pin.sym} 3200 230 0 0 {name=l42 sig_type=std_logic lab=TAP16}
C {sg13g2_pr/rppd.sym} 3400 200 0 0 {name=RU16 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 170 0 0 {name=l43 sig_type=std_logic lab=TAP16}
C {lab_pin.sym} 3400 230 0 0 {name=l44 sig_type=std_logic lab=TAP17}
C {sg13g2_pr/rppd.sym} 3600 200 0 0 {name=RU17 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 170 0 0 {name=l45 sig_type=std_logic lab=TAP17}
C {lab_pin.sym} 3600 230 0 0 {name=l46 sig_type=std_logic lab=TAP18}
C {sg13g2_pr/rppd.sym} 3800 200 0 0 {name=RU18 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 170 0 0 {name=l47 sig_type=std_logic lab=TAP18}
C {lab_pin.sym} 3800 230 0 0 {name=l48 sig_type=std_logic lab=TAP19}
C {sg13g2_pr/rppd.sym} 4000 200 0 0 {name=RU19 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 170 0 0 {name=l49 sig_type=std_logic lab=TAP19}
C {lab_pin.sym} 4000 230 0 0 {name=l50 sig_type=std_logic lab=TAP20}
C {sg13g2_pr/rppd.sym} 4200 200 0 0 {name=RU20 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 170 0 0 {name=l51 sig_type=std_logic lab=TAP20}
C {lab_pin.sym} 4200 230 0 0 {name=l52 sig_type=std_logic lab=TAP21}
C {sg13g2_pr/rppd.sym} 4400 200 0 0 {name=RU21 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4400 170 0 0 {name=l53 sig_type=std_logic lab=TAP21}
C {lab_pin.sym} 4400 230 0 0 {name=l54 sig_type=std_logic lab=TAP22}
C {sg13g2_pr/rppd.sym} 4600 200 0 0 {name=RU22 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4600 170 0 0 {name=l55 sig_type=std_logic lab=TAP22}
C {lab_pin.sym} 4600 230 0 0 {name=l56 sig_type=std_logic lab=TAP23}
C {sg13g2_pr/rppd.sym} 4800 200 0 0 {name=RU23 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 170 0 0 {name=l57 sig_type=std_logic lab=TAP23}
C {lab_pin.sym} 4800 230 0 0 {name=l58 sig_type=std_logic lab=TAP24}
C {sg13g2_pr/rppd.sym} 5000 200 0 0 {name=RU24 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5000 170 0 0 {name=l59 sig_type=std_logic lab=TAP24}
C {lab_pin.sym} 5000 230 0 0 {name=l60 sig_type=std_logic lab=TAP25}
C {sg13g2_pr/rppd.sym} 5200 200 0 0 {name=RU25 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5200 170 0 0 {name=l61 sig_type=std_logic lab=TAP25}
C {lab_pin.sym} 5200 230 0 0 {name=l62 sig_type=std_logic lab=TAP26}
C {sg13g2_pr/rppd.sym} 5400 200 0 0 {name=RU26 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5400 170 0 0 {name=l63 sig_type=std_logic lab=TAP26}
C {lab_pin.sym} 5400 230 0 0 {name=l64 sig_type=std_logic lab=TAP27}
C {sg13g2_pr/rppd.sym} 5600 200 0 0 {name=RU27 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 170 0 0 {name=l65 sig_type=std_logic lab=TAP27}
C {lab_pin.sym} 5600 230 0 0 {name=l66 sig_type=std_logic lab=TAP28}
C {sg13g2_pr/rppd.sym} 5800 200 0 0 {name=RU28 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5800 170 0 0 {name=l67 sig_type=std_logic lab=TAP28}
C {lab_pin.sym} 5800 230 0 0 {name=l68 sig_type=std_logic lab=TAP29}
C {sg13g2_pr/rppd.sym} 6000 200 0 0 {name=RU29 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 170 0 0 {name=l69 sig_type=std_logic lab=TAP29}
C {lab_pin.sym} 6000 230 0 0 {name=l70 sig_type=std_logic lab=TAP30}
C {sg13g2_pr/rppd.sym} 6200 200 0 0 {name=RU30 w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6200 170 0 0 {name=l71 sig_type=std_logic lab=TAP30}
C {lab_pin.sym} 6200 230 0 0 {name=l72 sig_type=std_logic lab=TAP31}
C {sg13g2_pr/rppd.sym} 6400 200 0 0 {name=RBOT w=1u l=15.9u model=rppd body=VSS spiceprefix=X b=4 m=1}
C {lab_pin.sym} 6400 170 0 0 {name=l73 sig_type=std_logic lab=TAP31}
C {lab_pin.sym} 6400 230 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MS0_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l75 sig_type=std_logic lab=TAP0}
C {lab_pin.sym} 20 430 0 0 {name=l76 sig_type=std_logic lab=SEL0_0}
C {lab_pin.sym} -20 400 0 0 {name=l77 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 20 400 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MS0_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l79 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 220 430 0 0 {name=l80 sig_type=std_logic lab=SEL0_0}
C {lab_pin.sym} 180 400 0 0 {name=l81 sig_type=std_logic lab=T0}
C {lab_pin.sym} 220 400 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MS0_2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l83 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 420 430 0 0 {name=l84 sig_type=std_logic lab=SEL0_1}
C {lab_pin.sym} 380 400 0 0 {name=l85 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 420 400 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MS0_3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l87 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 620 430 0 0 {name=l88 sig_type=std_logic lab=SEL0_1}
C {lab_pin.sym} 580 400 0 0 {name=l89 sig_type=std_logic lab=T0}
C {lab_pin.sym} 620 400 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MS0_4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l91 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 820 430 0 0 {name=l92 sig_type=std_logic lab=SEL0_2}
C {lab_pin.sym} 780 400 0 0 {name=l93 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 820 400 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MS0_5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l95 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 1020 430 0 0 {name=l96 sig_type=std_logic lab=SEL0_2}
C {lab_pin.sym} 980 400 0 0 {name=l97 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1020 400 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MS0_6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l99 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 1220 430 0 0 {name=l100 sig_type=std_logic lab=SEL0_3}
C {lab_pin.sym} 1180 400 0 0 {name=l101 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1220 400 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MS0_7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l103 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 1420 430 0 0 {name=l104 sig_type=std_logic lab=SEL0_3}
C {lab_pin.sym} 1380 400 0 0 {name=l105 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1420 400 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MS0_8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l107 sig_type=std_logic lab=TAP8}
C {lab_pin.sym} 1620 430 0 0 {name=l108 sig_type=std_logic lab=SEL0_4}
C {lab_pin.sym} 1580 400 0 0 {name=l109 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1620 400 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MS0_9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l111 sig_type=std_logic lab=TAP9}
C {lab_pin.sym} 1820 430 0 0 {name=l112 sig_type=std_logic lab=SEL0_4}
C {lab_pin.sym} 1780 400 0 0 {name=l113 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1820 400 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=MS0_10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l115 sig_type=std_logic lab=TAP10}
C {lab_pin.sym} 2020 430 0 0 {name=l116 sig_type=std_logic lab=SEL0_5}
C {lab_pin.sym} 1980 400 0 0 {name=l117 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 2020 400 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 400 0 0 {name=MS0_11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l119 sig_type=std_logic lab=TAP11}
C {lab_pin.sym} 2220 430 0 0 {name=l120 sig_type=std_logic lab=SEL0_5}
C {lab_pin.sym} 2180 400 0 0 {name=l121 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2220 400 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=MS0_12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l123 sig_type=std_logic lab=TAP12}
C {lab_pin.sym} 2420 430 0 0 {name=l124 sig_type=std_logic lab=SEL0_6}
C {lab_pin.sym} 2380 400 0 0 {name=l125 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 2420 400 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 400 0 0 {name=MS0_13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 0 {name=l127 sig_type=std_logic lab=TAP13}
C {lab_pin.sym} 2620 430 0 0 {name=l128 sig_type=std_logic lab=SEL0_6}
C {lab_pin.sym} 2580 400 0 0 {name=l129 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2620 400 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 400 0 0 {name=MS0_14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l131 sig_type=std_logic lab=TAP14}
C {lab_pin.sym} 2820 430 0 0 {name=l132 sig_type=std_logic lab=SEL0_7}
C {lab_pin.sym} 2780 400 0 0 {name=l133 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 2820 400 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 400 0 0 {name=MS0_15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l135 sig_type=std_logic lab=TAP15}
C {lab_pin.sym} 3020 430 0 0 {name=l136 sig_type=std_logic lab=SEL0_7}
C {lab_pin.sym} 2980 400 0 0 {name=l137 sig_type=std_logic lab=T0}
C {lab_pin.sym} 3020 400 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 400 0 0 {name=MS0_16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 370 0 0 {name=l139 sig_type=std_logic lab=TAP16}
C {lab_pin.sym} 3220 430 0 0 {name=l140 sig_type=std_logic lab=SEL0_8}
C {lab_pin.sym} 3180 400 0 0 {name=l141 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 3220 400 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 400 0 0 {name=MS0_17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 370 0 0 {name=l143 sig_type=std_logic lab=TAP17}
C {lab_pin.sym} 3420 430 0 0 {name=l144 sig_type=std_logic lab=SEL0_8}
C {lab_pin.sym} 3380 400 0 0 {name=l145 sig_type=std_logic lab=T0}
C {lab_pin.sym} 3420 400 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 400 0 0 {name=MS0_18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 0 {name=l147 sig_type=std_logic lab=TAP18}
C {lab_pin.sym} 3620 430 0 0 {name=l148 sig_type=std_logic lab=SEL0_9}
C {lab_pin.sym} 3580 400 0 0 {name=l149 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 3620 400 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 400 0 0 {name=MS0_19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 370 0 0 {name=l151 sig_type=std_logic lab=TAP19}
C {lab_pin.sym} 3820 430 0 0 {name=l152 sig_type=std_logic lab=SEL0_9}
C {lab_pin.sym} 3780 400 0 0 {name=l153 sig_type=std_logic lab=T0}
C {lab_pin.sym} 3820 400 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 400 0 0 {name=MS0_20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 370 0 0 {name=l155 sig_type=std_logic lab=TAP20}
C {lab_pin.sym} 4020 430 0 0 {name=l156 sig_type=std_logic lab=SEL0_10}
C {lab_pin.sym} 3980 400 0 0 {name=l157 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 4020 400 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 400 0 0 {name=MS0_21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 370 0 0 {name=l159 sig_type=std_logic lab=TAP21}
C {lab_pin.sym} 4220 430 0 0 {name=l160 sig_type=std_logic lab=SEL0_10}
C {lab_pin.sym} 4180 400 0 0 {name=l161 sig_type=std_logic lab=T0}
C {lab_pin.sym} 4220 400 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 400 0 0 {name=MS0_22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 370 0 0 {name=l163 sig_type=std_logic lab=TAP22}
C {lab_pin.sym} 4420 430 0 0 {name=l164 sig_type=std_logic lab=SEL0_11}
C {lab_pin.sym} 4380 400 0 0 {name=l165 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 4420 400 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 400 0 0 {name=MS0_23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 370 0 0 {name=l167 sig_type=std_logic lab=TAP23}
C {lab_pin.sym} 4620 430 0 0 {name=l168 sig_type=std_logic lab=SEL0_11}
C {lab_pin.sym} 4580 400 0 0 {name=l169 sig_type=std_logic lab=T0}
C {lab_pin.sym} 4620 400 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 400 0 0 {name=MS0_24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 370 0 0 {name=l171 sig_type=std_logic lab=TAP24}
C {lab_pin.sym} 4820 430 0 0 {name=l172 sig_type=std_logic lab=SEL0_12}
C {lab_pin.sym} 4780 400 0 0 {name=l173 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 4820 400 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 400 0 0 {name=MS0_25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 370 0 0 {name=l175 sig_type=std_logic lab=TAP25}
C {lab_pin.sym} 5020 430 0 0 {name=l176 sig_type=std_logic lab=SEL0_12}
C {lab_pin.sym} 4980 400 0 0 {name=l177 sig_type=std_logic lab=T0}
C {lab_pin.sym} 5020 400 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 400 0 0 {name=MS0_26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 370 0 0 {name=l179 sig_type=std_logic lab=TAP26}
C {lab_pin.sym} 5220 430 0 0 {name=l180 sig_type=std_logic lab=SEL0_13}
C {lab_pin.sym} 5180 400 0 0 {name=l181 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 5220 400 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 400 0 0 {name=MS0_27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 370 0 0 {name=l183 sig_type=std_logic lab=TAP27}
C {lab_pin.sym} 5420 430 0 0 {name=l184 sig_type=std_logic lab=SEL0_13}
C {lab_pin.sym} 5380 400 0 0 {name=l185 sig_type=std_logic lab=T0}
C {lab_pin.sym} 5420 400 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 400 0 0 {name=MS0_28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 370 0 0 {name=l187 sig_type=std_logic lab=TAP28}
C {lab_pin.sym} 5620 430 0 0 {name=l188 sig_type=std_logic lab=SEL0_14}
C {lab_pin.sym} 5580 400 0 0 {name=l189 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 5620 400 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 400 0 0 {name=MS0_29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 370 0 0 {name=l191 sig_type=std_logic lab=TAP29}
C {lab_pin.sym} 5820 430 0 0 {name=l192 sig_type=std_logic lab=SEL0_14}
C {lab_pin.sym} 5780 400 0 0 {name=l193 sig_type=std_logic lab=T0}
C {lab_pin.sym} 5820 400 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 400 0 0 {name=MS0_30 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 370 0 0 {name=l195 sig_type=std_logic lab=TAP30}
C {lab_pin.sym} 6020 430 0 0 {name=l196 sig_type=std_logic lab=SEL0_15}
C {lab_pin.sym} 5980 400 0 0 {name=l197 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 6020 400 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6200 400 0 0 {name=MS0_31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 370 0 0 {name=l199 sig_type=std_logic lab=TAP31}
C {lab_pin.sym} 6220 430 0 0 {name=l200 sig_type=std_logic lab=SEL0_15}
C {lab_pin.sym} 6180 400 0 0 {name=l201 sig_type=std_logic lab=T0}
C {lab_pin.sym} 6220 400 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MS1_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l203 sig_type=std_logic lab=SEL0_0}
C {lab_pin.sym} 20 530 0 0 {name=l204 sig_type=std_logic lab=SEL1_0}
C {lab_pin.sym} -20 500 0 0 {name=l205 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 20 500 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 500 0 0 {name=MS1_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l207 sig_type=std_logic lab=SEL0_1}
C {lab_pin.sym} 220 530 0 0 {name=l208 sig_type=std_logic lab=SEL1_0}
C {lab_pin.sym} 180 500 0 0 {name=l209 sig_type=std_logic lab=T1}
C {lab_pin.sym} 220 500 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=MS1_2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l211 sig_type=std_logic lab=SEL0_2}
C {lab_pin.sym} 420 530 0 0 {name=l212 sig_type=std_logic lab=SEL1_1}
C {lab_pin.sym} 380 500 0 0 {name=l213 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 420 500 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MS1_3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l215 sig_type=std_logic lab=SEL0_3}
C {lab_pin.sym} 620 530 0 0 {name=l216 sig_type=std_logic lab=SEL1_1}
C {lab_pin.sym} 580 500 0 0 {name=l217 sig_type=std_logic lab=T1}
C {lab_pin.sym} 620 500 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 500 0 0 {name=MS1_4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l219 sig_type=std_logic lab=SEL0_4}
C {lab_pin.sym} 820 530 0 0 {name=l220 sig_type=std_logic lab=SEL1_2}
C {lab_pin.sym} 780 500 0 0 {name=l221 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 820 500 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 500 0 0 {name=MS1_5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l223 sig_type=std_logic lab=SEL0_5}
C {lab_pin.sym} 1020 530 0 0 {name=l224 sig_type=std_logic lab=SEL1_2}
C {lab_pin.sym} 980 500 0 0 {name=l225 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1020 500 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MS1_6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l227 sig_type=std_logic lab=SEL0_6}
C {lab_pin.sym} 1220 530 0 0 {name=l228 sig_type=std_logic lab=SEL1_3}
C {lab_pin.sym} 1180 500 0 0 {name=l229 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 1220 500 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 500 0 0 {name=MS1_7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l231 sig_type=std_logic lab=SEL0_7}
C {lab_pin.sym} 1420 530 0 0 {name=l232 sig_type=std_logic lab=SEL1_3}
C {lab_pin.sym} 1380 500 0 0 {name=l233 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1420 500 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 500 0 0 {name=MS1_8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l235 sig_type=std_logic lab=SEL0_8}
C {lab_pin.sym} 1620 530 0 0 {name=l236 sig_type=std_logic lab=SEL1_4}
C {lab_pin.sym} 1580 500 0 0 {name=l237 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 1620 500 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 500 0 0 {name=MS1_9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l239 sig_type=std_logic lab=SEL0_9}
C {lab_pin.sym} 1820 530 0 0 {name=l240 sig_type=std_logic lab=SEL1_4}
C {lab_pin.sym} 1780 500 0 0 {name=l241 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1820 500 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 500 0 0 {name=MS1_10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l243 sig_type=std_logic lab=SEL0_10}
C {lab_pin.sym} 2020 530 0 0 {name=l244 sig_type=std_logic lab=SEL1_5}
C {lab_pin.sym} 1980 500 0 0 {name=l245 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 2020 500 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 500 0 0 {name=MS1_11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 0 {name=l247 sig_type=std_logic lab=SEL0_11}
C {lab_pin.sym} 2220 530 0 0 {name=l248 sig_type=std_logic lab=SEL1_5}
C {lab_pin.sym} 2180 500 0 0 {name=l249 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2220 500 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 500 0 0 {name=MS1_12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=l251 sig_type=std_logic lab=SEL0_12}
C {lab_pin.sym} 2420 530 0 0 {name=l252 sig_type=std_logic lab=SEL1_6}
C {lab_pin.sym} 2380 500 0 0 {name=l253 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 2420 500 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 500 0 0 {name=MS1_13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 470 0 0 {name=l255 sig_type=std_logic lab=SEL0_13}
C {lab_pin.sym} 2620 530 0 0 {name=l256 sig_type=std_logic lab=SEL1_6}
C {lab_pin.sym} 2580 500 0 0 {name=l257 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2620 500 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 500 0 0 {name=MS1_14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 470 0 0 {name=l259 sig_type=std_logic lab=SEL0_14}
C {lab_pin.sym} 2820 530 0 0 {name=l260 sig_type=std_logic lab=SEL1_7}
C {lab_pin.sym} 2780 500 0 0 {name=l261 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 2820 500 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 500 0 0 {name=MS1_15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 470 0 0 {name=l263 sig_type=std_logic lab=SEL0_15}
C {lab_pin.sym} 3020 530 0 0 {name=l264 sig_type=std_logic lab=SEL1_7}
C {lab_pin.sym} 2980 500 0 0 {name=l265 sig_type=std_logic lab=T1}
C {lab_pin.sym} 3020 500 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MS2_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l267 sig_type=std_logic lab=SEL1_0}
C {lab_pin.sym} 20 630 0 0 {name=l268 sig_type=std_logic lab=SEL2_0}
C {lab_pin.sym} -20 600 0 0 {name=l269 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 20 600 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MS2_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l271 sig_type=std_logic lab=SEL1_1}
C {lab_pin.sym} 220 630 0 0 {name=l272 sig_type=std_logic lab=SEL2_0}
C {lab_pin.sym} 180 600 0 0 {name=l273 sig_type=std_logic lab=T2}
C {lab_pin.sym} 220 600 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MS2_2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l275 sig_type=std_logic lab=SEL1_2}
C {lab_pin.sym} 420 630 0 0 {name=l276 sig_type=std_logic lab=SEL2_1}
C {lab_pin.sym} 380 600 0 0 {name=l277 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 420 600 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MS2_3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l279 sig_type=std_logic lab=SEL1_3}
C {lab_pin.sym} 620 630 0 0 {name=l280 sig_type=std_logic lab=SEL2_1}
C {lab_pin.sym} 580 600 0 0 {name=l281 sig_type=std_logic lab=T2}
C {lab_pin.sym} 620 600 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MS2_4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l283 sig_type=std_logic lab=SEL1_4}
C {lab_pin.sym} 820 630 0 0 {name=l284 sig_type=std_logic lab=SEL2_2}
C {lab_pin.sym} 780 600 0 0 {name=l285 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 820 600 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MS2_5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l287 sig_type=std_logic lab=SEL1_5}
C {lab_pin.sym} 1020 630 0 0 {name=l288 sig_type=std_logic lab=SEL2_2}
C {lab_pin.sym} 980 600 0 0 {name=l289 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1020 600 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MS2_6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l291 sig_type=std_logic lab=SEL1_6}
C {lab_pin.sym} 1220 630 0 0 {name=l292 sig_type=std_logic lab=SEL2_3}
C {lab_pin.sym} 1180 600 0 0 {name=l293 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1220 600 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MS2_7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l295 sig_type=std_logic lab=SEL1_7}
C {lab_pin.sym} 1420 630 0 0 {name=l296 sig_type=std_logic lab=SEL2_3}
C {lab_pin.sym} 1380 600 0 0 {name=l297 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1420 600 0 0 {name=l298 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MS3_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l299 sig_type=std_logic lab=SEL2_0}
C {lab_pin.sym} 20 730 0 0 {name=l300 sig_type=std_logic lab=SEL3_0}
C {lab_pin.sym} -20 700 0 0 {name=l301 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 20 700 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 700 0 0 {name=MS3_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l303 sig_type=std_logic lab=SEL2_1}
C {lab_pin.sym} 220 730 0 0 {name=l304 sig_type=std_logic lab=SEL3_0}
C {lab_pin.sym} 180 700 0 0 {name=l305 sig_type=std_logic lab=T3}
C {lab_pin.sym} 220 700 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=MS3_2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l307 sig_type=std_logic lab=SEL2_2}
C {lab_pin.sym} 420 730 0 0 {name=l308 sig_type=std_logic lab=SEL3_1}
C {lab_pin.sym} 380 700 0 0 {name=l309 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 420 700 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 700 0 0 {name=MS3_3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l311 sig_type=std_logic lab=SEL2_3}
C {lab_pin.sym} 620 730 0 0 {name=l312 sig_type=std_logic lab=SEL3_1}
C {lab_pin.sym} 580 700 0 0 {name=l313 sig_type=std_logic lab=T3}
C {lab_pin.sym} 620 700 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MS4_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l315 sig_type=std_logic lab=SEL3_0}
C {lab_pin.sym} 20 830 0 0 {name=l316 sig_type=std_logic lab=FB}
C {lab_pin.sym} -20 800 0 0 {name=l317 sig_type=std_logic lab=T4B}
C {lab_pin.sym} 20 800 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MS4_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l319 sig_type=std_logic lab=SEL3_1}
C {lab_pin.sym} 220 830 0 0 {name=l320 sig_type=std_logic lab=FB}
C {lab_pin.sym} 180 800 0 0 {name=l321 sig_type=std_logic lab=T4}
C {lab_pin.sym} 220 800 0 0 {name=l322 sig_type=std_logic lab=VSS}
