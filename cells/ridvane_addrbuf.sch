v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE} -40 -800 0 0 0.3 0.3 {}
T {drives eight gates} 90 -710 0 0 0.2 0.2 {}
T {BIT 0} -40 -490 0 0 0.3 0.3 {}
T {three in series} 290 -410 0 0 0.2 0.2 {}
T {sets the late rise} 860 -410 0 0 0.2 0.2 {}
T {with the resistor} 1060 -410 0 0 0.2 0.2 {}
T {fast fall} 290 -310 0 0 0.2 0.2 {}
T {35 fF wire, eight gates} 1490 -410 0 0 0.2 0.2 {}
T {BIT 1} -40 -190 0 0 0.3 0.3 {}
T {BIT 2} -40 110 0 0 0.3 0.3 {}
T {BIT 3} -40 410 0 0 0.3 0.3 {}
T {VDD-ABSENT DETECTOR} -40 810 0 0 0.3 0.3 {}
T {long, trips near 0.8 V} 90 990 0 0 0.2 0.2 {}
T {long, under 100 nA} 90 890 0 0 0.2 0.2 {}
T {sixteen gates and wire} 690 890 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p-400 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p-380 lab=VWL}
C {iopin.sym} -600 -360 0 0 {name=p-360 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p-340 lab=A0}
C {ipin.sym} -600 -320 0 0 {name=p-320 lab=A1}
C {ipin.sym} -600 -300 0 0 {name=p-300 lab=A2}
C {ipin.sym} -600 -280 0 0 {name=p-280 lab=A3}
C {ipin.sym} -600 -260 0 0 {name=p-260 lab=EN}
C {opin.sym} -600 -240 0 0 {name=p-240 lab=A0T}
C {opin.sym} -600 -220 0 0 {name=p-220 lab=A0C}
C {opin.sym} -600 -200 0 0 {name=p-200 lab=A1T}
C {opin.sym} -600 -180 0 0 {name=p-180 lab=A1C}
C {opin.sym} -600 -160 0 0 {name=p-160 lab=A2T}
C {opin.sym} -600 -140 0 0 {name=p-140 lab=A2C}
C {opin.sym} -600 -120 0 0 {name=p-120 lab=A3T}
C {opin.sym} -600 -100 0 0 {name=p-100 lab=A3C}
C {opin.sym} -600 -80 0 0 {name=p-80 lab=HOLD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MPEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -670 0 0 {name=l2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 -700 0 0 {name=l3 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -700 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MNEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -570 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -600 0 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -600 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPAB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -370 0 0 {name=l10 sig_type=std_logic lab=AB0}
C {lab_pin.sym} -20 -400 0 0 {name=l11 sig_type=std_logic lab=A0}
C {lab_pin.sym} 20 -400 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MNAB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l13 sig_type=std_logic lab=AB0}
C {lab_pin.sym} 20 -270 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -300 0 0 {name=l15 sig_type=std_logic lab=A0}
C {lab_pin.sym} 20 -300 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MPXT0a l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -370 0 0 {name=l18 sig_type=std_logic lab=ST0a}
C {lab_pin.sym} 180 -400 0 0 {name=l19 sig_type=std_logic lab=AB0}
C {lab_pin.sym} 220 -400 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPXT0b l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l21 sig_type=std_logic lab=ST0a}
C {lab_pin.sym} 420 -370 0 0 {name=l22 sig_type=std_logic lab=ST0b}
C {lab_pin.sym} 380 -400 0 0 {name=l23 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 -400 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPXT0c l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l25 sig_type=std_logic lab=ST0b}
C {lab_pin.sym} 620 -370 0 0 {name=l26 sig_type=std_logic lab=RT0}
C {lab_pin.sym} 580 -400 0 0 {name=l27 sig_type=std_logic lab=A0C}
C {lab_pin.sym} 620 -400 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 800 -400 0 0 {name=RXT0 w=0.5u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -430 0 0 {name=l29 sig_type=std_logic lab=RT0}
C {lab_pin.sym} 800 -370 0 0 {name=l30 sig_type=std_logic lab=XT0}
C {sg13g2_pr/cap_cmim.sym} 1000 -400 0 0 {name=CXT0 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -430 0 0 {name=l31 sig_type=std_logic lab=XT0}
C {lab_pin.sym} 1000 -370 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MNXT0a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l33 sig_type=std_logic lab=XT0}
C {lab_pin.sym} 220 -270 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -300 0 0 {name=l35 sig_type=std_logic lab=AB0}
C {lab_pin.sym} 220 -300 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MNXT0b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l37 sig_type=std_logic lab=XT0}
C {lab_pin.sym} 420 -270 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -300 0 0 {name=l39 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 -300 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MNXT0c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l41 sig_type=std_logic lab=XT0}
C {lab_pin.sym} 620 -270 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -300 0 0 {name=l43 sig_type=std_logic lab=A0C}
C {lab_pin.sym} 620 -300 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MPYT0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -370 0 0 {name=l46 sig_type=std_logic lab=YT0}
C {lab_pin.sym} 1180 -400 0 0 {name=l47 sig_type=std_logic lab=XT0}
C {lab_pin.sym} 1220 -400 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MNYT0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l49 sig_type=std_logic lab=YT0}
C {lab_pin.sym} 1220 -270 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -300 0 0 {name=l51 sig_type=std_logic lab=XT0}
C {lab_pin.sym} 1220 -300 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MPLT0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -370 0 0 {name=l54 sig_type=std_logic lab=A0T}
C {lab_pin.sym} 1380 -400 0 0 {name=l55 sig_type=std_logic lab=YT0}
C {lab_pin.sym} 1420 -400 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MNLT0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l57 sig_type=std_logic lab=A0T}
C {lab_pin.sym} 1420 -270 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 -300 0 0 {name=l59 sig_type=std_logic lab=YT0}
C {lab_pin.sym} 1420 -300 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MPXC0a l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -370 0 0 {name=l62 sig_type=std_logic lab=SC0a}
C {lab_pin.sym} 1780 -400 0 0 {name=l63 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1820 -400 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MPXC0b l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l65 sig_type=std_logic lab=SC0a}
C {lab_pin.sym} 2020 -370 0 0 {name=l66 sig_type=std_logic lab=SC0b}
C {lab_pin.sym} 1980 -400 0 0 {name=l67 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 -400 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=MPXC0c l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 0 {name=l69 sig_type=std_logic lab=SC0b}
C {lab_pin.sym} 2220 -370 0 0 {name=l70 sig_type=std_logic lab=RC0}
C {lab_pin.sym} 2180 -400 0 0 {name=l71 sig_type=std_logic lab=A0T}
C {lab_pin.sym} 2220 -400 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 2400 -400 0 0 {name=RXC0 w=0.5u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -430 0 0 {name=l73 sig_type=std_logic lab=RC0}
C {lab_pin.sym} 2400 -370 0 0 {name=l74 sig_type=std_logic lab=XC0}
C {sg13g2_pr/cap_cmim.sym} 2600 -400 0 0 {name=CXC0 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -430 0 0 {name=l75 sig_type=std_logic lab=XC0}
C {lab_pin.sym} 2600 -370 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=MNXC0a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l77 sig_type=std_logic lab=XC0}
C {lab_pin.sym} 1820 -270 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -300 0 0 {name=l79 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1820 -300 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=MNXC0b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l81 sig_type=std_logic lab=XC0}
C {lab_pin.sym} 2020 -270 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 -300 0 0 {name=l83 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 -300 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -300 0 0 {name=MNXC0c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 0 {name=l85 sig_type=std_logic lab=XC0}
C {lab_pin.sym} 2220 -270 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 -300 0 0 {name=l87 sig_type=std_logic lab=A0T}
C {lab_pin.sym} 2220 -300 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=MPYC0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -430 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -370 0 0 {name=l90 sig_type=std_logic lab=YC0}
C {lab_pin.sym} 2780 -400 0 0 {name=l91 sig_type=std_logic lab=XC0}
C {lab_pin.sym} 2820 -400 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -300 0 0 {name=MNYC0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 0 {name=l93 sig_type=std_logic lab=YC0}
C {lab_pin.sym} 2820 -270 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 -300 0 0 {name=l95 sig_type=std_logic lab=XC0}
C {lab_pin.sym} 2820 -300 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=MPLC0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 -370 0 0 {name=l98 sig_type=std_logic lab=A0C}
C {lab_pin.sym} 2980 -400 0 0 {name=l99 sig_type=std_logic lab=YC0}
C {lab_pin.sym} 3020 -400 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -300 0 0 {name=MNLC0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 0 {name=l101 sig_type=std_logic lab=A0C}
C {lab_pin.sym} 3020 -270 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 -300 0 0 {name=l103 sig_type=std_logic lab=YC0}
C {lab_pin.sym} 3020 -300 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPAB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -70 0 0 {name=l106 sig_type=std_logic lab=AB1}
C {lab_pin.sym} -20 -100 0 0 {name=l107 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 -100 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNAB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l109 sig_type=std_logic lab=AB1}
C {lab_pin.sym} 20 30 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l111 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 0 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPXT1a l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -70 0 0 {name=l114 sig_type=std_logic lab=ST1a}
C {lab_pin.sym} 180 -100 0 0 {name=l115 sig_type=std_logic lab=AB1}
C {lab_pin.sym} 220 -100 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPXT1b l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l117 sig_type=std_logic lab=ST1a}
C {lab_pin.sym} 420 -70 0 0 {name=l118 sig_type=std_logic lab=ST1b}
C {lab_pin.sym} 380 -100 0 0 {name=l119 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 -100 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPXT1c l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l121 sig_type=std_logic lab=ST1b}
C {lab_pin.sym} 620 -70 0 0 {name=l122 sig_type=std_logic lab=RT1}
C {lab_pin.sym} 580 -100 0 0 {name=l123 sig_type=std_logic lab=A1C}
C {lab_pin.sym} 620 -100 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=RXT1 w=0.5u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -130 0 0 {name=l125 sig_type=std_logic lab=RT1}
C {lab_pin.sym} 800 -70 0 0 {name=l126 sig_type=std_logic lab=XT1}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=CXT1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 0 {name=l127 sig_type=std_logic lab=XT1}
C {lab_pin.sym} 1000 -70 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNXT1a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l129 sig_type=std_logic lab=XT1}
C {lab_pin.sym} 220 30 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l131 sig_type=std_logic lab=AB1}
C {lab_pin.sym} 220 0 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNXT1b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l133 sig_type=std_logic lab=XT1}
C {lab_pin.sym} 420 30 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l135 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 0 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNXT1c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l137 sig_type=std_logic lab=XT1}
C {lab_pin.sym} 620 30 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l139 sig_type=std_logic lab=A1C}
C {lab_pin.sym} 620 0 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MPYT1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -70 0 0 {name=l142 sig_type=std_logic lab=YT1}
C {lab_pin.sym} 1180 -100 0 0 {name=l143 sig_type=std_logic lab=XT1}
C {lab_pin.sym} 1220 -100 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNYT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l145 sig_type=std_logic lab=YT1}
C {lab_pin.sym} 1220 30 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l147 sig_type=std_logic lab=XT1}
C {lab_pin.sym} 1220 0 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MPLT1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -70 0 0 {name=l150 sig_type=std_logic lab=A1T}
C {lab_pin.sym} 1380 -100 0 0 {name=l151 sig_type=std_logic lab=YT1}
C {lab_pin.sym} 1420 -100 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNLT1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l153 sig_type=std_logic lab=A1T}
C {lab_pin.sym} 1420 30 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l155 sig_type=std_logic lab=YT1}
C {lab_pin.sym} 1420 0 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MPXC1a l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -70 0 0 {name=l158 sig_type=std_logic lab=SC1a}
C {lab_pin.sym} 1780 -100 0 0 {name=l159 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1820 -100 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=MPXC1b l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l161 sig_type=std_logic lab=SC1a}
C {lab_pin.sym} 2020 -70 0 0 {name=l162 sig_type=std_logic lab=SC1b}
C {lab_pin.sym} 1980 -100 0 0 {name=l163 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 -100 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=MPXC1c l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 0 {name=l165 sig_type=std_logic lab=SC1b}
C {lab_pin.sym} 2220 -70 0 0 {name=l166 sig_type=std_logic lab=RC1}
C {lab_pin.sym} 2180 -100 0 0 {name=l167 sig_type=std_logic lab=A1T}
C {lab_pin.sym} 2220 -100 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 2400 -100 0 0 {name=RXC1 w=0.5u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -130 0 0 {name=l169 sig_type=std_logic lab=RC1}
C {lab_pin.sym} 2400 -70 0 0 {name=l170 sig_type=std_logic lab=XC1}
C {sg13g2_pr/cap_cmim.sym} 2600 -100 0 0 {name=CXC1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -130 0 0 {name=l171 sig_type=std_logic lab=XC1}
C {lab_pin.sym} 2600 -70 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNXC1a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l173 sig_type=std_logic lab=XC1}
C {lab_pin.sym} 1820 30 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l175 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1820 0 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNXC1b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l177 sig_type=std_logic lab=XC1}
C {lab_pin.sym} 2020 30 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l179 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 0 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MNXC1c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l181 sig_type=std_logic lab=XC1}
C {lab_pin.sym} 2220 30 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 0 0 0 {name=l183 sig_type=std_logic lab=A1T}
C {lab_pin.sym} 2220 0 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=MPYC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -70 0 0 {name=l186 sig_type=std_logic lab=YC1}
C {lab_pin.sym} 2780 -100 0 0 {name=l187 sig_type=std_logic lab=XC1}
C {lab_pin.sym} 2820 -100 0 0 {name=l188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNYC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l189 sig_type=std_logic lab=YC1}
C {lab_pin.sym} 2820 30 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 0 0 0 {name=l191 sig_type=std_logic lab=XC1}
C {lab_pin.sym} 2820 0 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -100 0 0 {name=MPLC1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 0 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 -70 0 0 {name=l194 sig_type=std_logic lab=A1C}
C {lab_pin.sym} 2980 -100 0 0 {name=l195 sig_type=std_logic lab=YC1}
C {lab_pin.sym} 3020 -100 0 0 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MNLC1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l197 sig_type=std_logic lab=A1C}
C {lab_pin.sym} 3020 30 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 0 0 0 {name=l199 sig_type=std_logic lab=YC1}
C {lab_pin.sym} 3020 0 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPAB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l202 sig_type=std_logic lab=AB2}
C {lab_pin.sym} -20 200 0 0 {name=l203 sig_type=std_logic lab=A2}
C {lab_pin.sym} 20 200 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNAB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l205 sig_type=std_logic lab=AB2}
C {lab_pin.sym} 20 330 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l207 sig_type=std_logic lab=A2}
C {lab_pin.sym} 20 300 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPXT2a l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 230 0 0 {name=l210 sig_type=std_logic lab=ST2a}
C {lab_pin.sym} 180 200 0 0 {name=l211 sig_type=std_logic lab=AB2}
C {lab_pin.sym} 220 200 0 0 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPXT2b l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l213 sig_type=std_logic lab=ST2a}
C {lab_pin.sym} 420 230 0 0 {name=l214 sig_type=std_logic lab=ST2b}
C {lab_pin.sym} 380 200 0 0 {name=l215 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 200 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPXT2c l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l217 sig_type=std_logic lab=ST2b}
C {lab_pin.sym} 620 230 0 0 {name=l218 sig_type=std_logic lab=RT2}
C {lab_pin.sym} 580 200 0 0 {name=l219 sig_type=std_logic lab=A2C}
C {lab_pin.sym} 620 200 0 0 {name=l220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=RXT2 w=0.5u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l221 sig_type=std_logic lab=RT2}
C {lab_pin.sym} 800 230 0 0 {name=l222 sig_type=std_logic lab=XT2}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CXT2 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l223 sig_type=std_logic lab=XT2}
C {lab_pin.sym} 1000 230 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNXT2a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l225 sig_type=std_logic lab=XT2}
C {lab_pin.sym} 220 330 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=l227 sig_type=std_logic lab=AB2}
C {lab_pin.sym} 220 300 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNXT2b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l229 sig_type=std_logic lab=XT2}
C {lab_pin.sym} 420 330 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l231 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 300 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNXT2c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l233 sig_type=std_logic lab=XT2}
C {lab_pin.sym} 620 330 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=l235 sig_type=std_logic lab=A2C}
C {lab_pin.sym} 620 300 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPYT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 230 0 0 {name=l238 sig_type=std_logic lab=YT2}
C {lab_pin.sym} 1180 200 0 0 {name=l239 sig_type=std_logic lab=XT2}
C {lab_pin.sym} 1220 200 0 0 {name=l240 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNYT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l241 sig_type=std_logic lab=YT2}
C {lab_pin.sym} 1220 330 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 300 0 0 {name=l243 sig_type=std_logic lab=XT2}
C {lab_pin.sym} 1220 300 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPLT2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l245 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 230 0 0 {name=l246 sig_type=std_logic lab=A2T}
C {lab_pin.sym} 1380 200 0 0 {name=l247 sig_type=std_logic lab=YT2}
C {lab_pin.sym} 1420 200 0 0 {name=l248 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNLT2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l249 sig_type=std_logic lab=A2T}
C {lab_pin.sym} 1420 330 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 300 0 0 {name=l251 sig_type=std_logic lab=YT2}
C {lab_pin.sym} 1420 300 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MPXC2a l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 230 0 0 {name=l254 sig_type=std_logic lab=SC2a}
C {lab_pin.sym} 1780 200 0 0 {name=l255 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1820 200 0 0 {name=l256 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MPXC2b l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l257 sig_type=std_logic lab=SC2a}
C {lab_pin.sym} 2020 230 0 0 {name=l258 sig_type=std_logic lab=SC2b}
C {lab_pin.sym} 1980 200 0 0 {name=l259 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 200 0 0 {name=l260 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MPXC2c l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l261 sig_type=std_logic lab=SC2b}
C {lab_pin.sym} 2220 230 0 0 {name=l262 sig_type=std_logic lab=RC2}
C {lab_pin.sym} 2180 200 0 0 {name=l263 sig_type=std_logic lab=A2T}
C {lab_pin.sym} 2220 200 0 0 {name=l264 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=RXC2 w=0.5u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 170 0 0 {name=l265 sig_type=std_logic lab=RC2}
C {lab_pin.sym} 2400 230 0 0 {name=l266 sig_type=std_logic lab=XC2}
C {sg13g2_pr/cap_cmim.sym} 2600 200 0 0 {name=CXC2 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 170 0 0 {name=l267 sig_type=std_logic lab=XC2}
C {lab_pin.sym} 2600 230 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MNXC2a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l269 sig_type=std_logic lab=XC2}
C {lab_pin.sym} 1820 330 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 300 0 0 {name=l271 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1820 300 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MNXC2b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l273 sig_type=std_logic lab=XC2}
C {lab_pin.sym} 2020 330 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 300 0 0 {name=l275 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 300 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=MNXC2c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l277 sig_type=std_logic lab=XC2}
C {lab_pin.sym} 2220 330 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 300 0 0 {name=l279 sig_type=std_logic lab=A2T}
C {lab_pin.sym} 2220 300 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=MPYC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l281 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 230 0 0 {name=l282 sig_type=std_logic lab=YC2}
C {lab_pin.sym} 2780 200 0 0 {name=l283 sig_type=std_logic lab=XC2}
C {lab_pin.sym} 2820 200 0 0 {name=l284 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MNYC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l285 sig_type=std_logic lab=YC2}
C {lab_pin.sym} 2820 330 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 300 0 0 {name=l287 sig_type=std_logic lab=XC2}
C {lab_pin.sym} 2820 300 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=MPLC2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l289 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 230 0 0 {name=l290 sig_type=std_logic lab=A2C}
C {lab_pin.sym} 2980 200 0 0 {name=l291 sig_type=std_logic lab=YC2}
C {lab_pin.sym} 3020 200 0 0 {name=l292 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MNLC2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l293 sig_type=std_logic lab=A2C}
C {lab_pin.sym} 3020 330 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 300 0 0 {name=l295 sig_type=std_logic lab=YC2}
C {lab_pin.sym} 3020 300 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPAB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l297 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 530 0 0 {name=l298 sig_type=std_logic lab=AB3}
C {lab_pin.sym} -20 500 0 0 {name=l299 sig_type=std_logic lab=A3}
C {lab_pin.sym} 20 500 0 0 {name=l300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNAB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l301 sig_type=std_logic lab=AB3}
C {lab_pin.sym} 20 630 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l303 sig_type=std_logic lab=A3}
C {lab_pin.sym} 20 600 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MPXT3a l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l305 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 530 0 0 {name=l306 sig_type=std_logic lab=ST3a}
C {lab_pin.sym} 180 500 0 0 {name=l307 sig_type=std_logic lab=AB3}
C {lab_pin.sym} 220 500 0 0 {name=l308 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MPXT3b l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l309 sig_type=std_logic lab=ST3a}
C {lab_pin.sym} 420 530 0 0 {name=l310 sig_type=std_logic lab=ST3b}
C {lab_pin.sym} 380 500 0 0 {name=l311 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 500 0 0 {name=l312 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPXT3c l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l313 sig_type=std_logic lab=ST3b}
C {lab_pin.sym} 620 530 0 0 {name=l314 sig_type=std_logic lab=RT3}
C {lab_pin.sym} 580 500 0 0 {name=l315 sig_type=std_logic lab=A3C}
C {lab_pin.sym} 620 500 0 0 {name=l316 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=RXT3 w=0.5u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 470 0 0 {name=l317 sig_type=std_logic lab=RT3}
C {lab_pin.sym} 800 530 0 0 {name=l318 sig_type=std_logic lab=XT3}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 0 {name=CXT3 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l319 sig_type=std_logic lab=XT3}
C {lab_pin.sym} 1000 530 0 0 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MNXT3a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l321 sig_type=std_logic lab=XT3}
C {lab_pin.sym} 220 630 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l323 sig_type=std_logic lab=AB3}
C {lab_pin.sym} 220 600 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNXT3b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l325 sig_type=std_logic lab=XT3}
C {lab_pin.sym} 420 630 0 0 {name=l326 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l327 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 600 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNXT3c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l329 sig_type=std_logic lab=XT3}
C {lab_pin.sym} 620 630 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l331 sig_type=std_logic lab=A3C}
C {lab_pin.sym} 620 600 0 0 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MPYT3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l333 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 530 0 0 {name=l334 sig_type=std_logic lab=YT3}
C {lab_pin.sym} 1180 500 0 0 {name=l335 sig_type=std_logic lab=XT3}
C {lab_pin.sym} 1220 500 0 0 {name=l336 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNYT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l337 sig_type=std_logic lab=YT3}
C {lab_pin.sym} 1220 630 0 0 {name=l338 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 600 0 0 {name=l339 sig_type=std_logic lab=XT3}
C {lab_pin.sym} 1220 600 0 0 {name=l340 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MPLT3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l341 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 530 0 0 {name=l342 sig_type=std_logic lab=A3T}
C {lab_pin.sym} 1380 500 0 0 {name=l343 sig_type=std_logic lab=YT3}
C {lab_pin.sym} 1420 500 0 0 {name=l344 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MNLT3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l345 sig_type=std_logic lab=A3T}
C {lab_pin.sym} 1420 630 0 0 {name=l346 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 600 0 0 {name=l347 sig_type=std_logic lab=YT3}
C {lab_pin.sym} 1420 600 0 0 {name=l348 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MPXC3a l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l349 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 530 0 0 {name=l350 sig_type=std_logic lab=SC3a}
C {lab_pin.sym} 1780 500 0 0 {name=l351 sig_type=std_logic lab=A3}
C {lab_pin.sym} 1820 500 0 0 {name=l352 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MPXC3b l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l353 sig_type=std_logic lab=SC3a}
C {lab_pin.sym} 2020 530 0 0 {name=l354 sig_type=std_logic lab=SC3b}
C {lab_pin.sym} 1980 500 0 0 {name=l355 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 500 0 0 {name=l356 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 500 0 0 {name=MPXC3c l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 0 {name=l357 sig_type=std_logic lab=SC3b}
C {lab_pin.sym} 2220 530 0 0 {name=l358 sig_type=std_logic lab=RC3}
C {lab_pin.sym} 2180 500 0 0 {name=l359 sig_type=std_logic lab=A3T}
C {lab_pin.sym} 2220 500 0 0 {name=l360 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 2400 500 0 0 {name=RXC3 w=0.5u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 470 0 0 {name=l361 sig_type=std_logic lab=RC3}
C {lab_pin.sym} 2400 530 0 0 {name=l362 sig_type=std_logic lab=XC3}
C {sg13g2_pr/cap_cmim.sym} 2600 500 0 0 {name=CXC3 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 470 0 0 {name=l363 sig_type=std_logic lab=XC3}
C {lab_pin.sym} 2600 530 0 0 {name=l364 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MNXC3a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l365 sig_type=std_logic lab=XC3}
C {lab_pin.sym} 1820 630 0 0 {name=l366 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 600 0 0 {name=l367 sig_type=std_logic lab=A3}
C {lab_pin.sym} 1820 600 0 0 {name=l368 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MNXC3b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l369 sig_type=std_logic lab=XC3}
C {lab_pin.sym} 2020 630 0 0 {name=l370 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 600 0 0 {name=l371 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 600 0 0 {name=l372 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MNXC3c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l373 sig_type=std_logic lab=XC3}
C {lab_pin.sym} 2220 630 0 0 {name=l374 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 600 0 0 {name=l375 sig_type=std_logic lab=A3T}
C {lab_pin.sym} 2220 600 0 0 {name=l376 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 500 0 0 {name=MPYC3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 470 0 0 {name=l377 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 530 0 0 {name=l378 sig_type=std_logic lab=YC3}
C {lab_pin.sym} 2780 500 0 0 {name=l379 sig_type=std_logic lab=XC3}
C {lab_pin.sym} 2820 500 0 0 {name=l380 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MNYC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l381 sig_type=std_logic lab=YC3}
C {lab_pin.sym} 2820 630 0 0 {name=l382 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 600 0 0 {name=l383 sig_type=std_logic lab=XC3}
C {lab_pin.sym} 2820 600 0 0 {name=l384 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 500 0 0 {name=MPLC3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 470 0 0 {name=l385 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 530 0 0 {name=l386 sig_type=std_logic lab=A3C}
C {lab_pin.sym} 2980 500 0 0 {name=l387 sig_type=std_logic lab=YC3}
C {lab_pin.sym} 3020 500 0 0 {name=l388 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=MNLC3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l389 sig_type=std_logic lab=A3C}
C {lab_pin.sym} 3020 630 0 0 {name=l390 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 600 0 0 {name=l391 sig_type=std_logic lab=YC3}
C {lab_pin.sym} 3020 600 0 0 {name=l392 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNDET l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l393 sig_type=std_logic lab=DET}
C {lab_pin.sym} 20 1030 0 0 {name=l394 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l395 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l396 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MPDET l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l397 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 20 930 0 0 {name=l398 sig_type=std_logic lab=DET}
C {lab_pin.sym} -20 900 0 0 {name=l399 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 900 0 0 {name=l400 sig_type=std_logic lab=VWL}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MPH1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l401 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 420 930 0 0 {name=l402 sig_type=std_logic lab=DETB}
C {lab_pin.sym} 380 900 0 0 {name=l403 sig_type=std_logic lab=DET}
C {lab_pin.sym} 420 900 0 0 {name=l404 sig_type=std_logic lab=VWL}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=MNH1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l405 sig_type=std_logic lab=DETB}
C {lab_pin.sym} 420 1030 0 0 {name=l406 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1000 0 0 {name=l407 sig_type=std_logic lab=DET}
C {lab_pin.sym} 420 1000 0 0 {name=l408 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=MPH2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l409 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 620 930 0 0 {name=l410 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 580 900 0 0 {name=l411 sig_type=std_logic lab=DETB}
C {lab_pin.sym} 620 900 0 0 {name=l412 sig_type=std_logic lab=VWL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MNH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l413 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 620 1030 0 0 {name=l414 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1000 0 0 {name=l415 sig_type=std_logic lab=DETB}
C {lab_pin.sym} 620 1000 0 0 {name=l416 sig_type=std_logic lab=VSS}
