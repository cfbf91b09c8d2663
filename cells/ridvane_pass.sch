v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm/I near 14 at idle} 60 -350 0 0 0.2 0.2 {}
T {sets unity gain near 1 MHz} 200 -130 0 0 0.2 0.2 {}
T {code 16 gives 2.50 V} 400 -200 0 0 0.2 0.2 {}
T {one LSB, 15.5 mV} 420 -50 0 0 0.2 0.2 {}
T {passes 1.2 V} 880 -10 0 0 0.2 0.2 {}
T {triode, about 14/gm of MP} 40 -150 0 0 0.2 0.2 {}
T {1/100 of MP} -60 370 0 0 0.2 0.2 {}
T {at the level of GATE} 120 370 0 0 0.2 0.2 {}
T {MZ gets the overdrive of MP} 210 500 0 0 0.2 0.2 {}
T {1:1} 40 640 0 0 0.2 0.2 {}
T {cascode, keeps MWC under 3.3 V} 660 470 0 0 0.2 0.2 {}
T {0.25 uA from NBIAS} 780 560 0 0 0.2 0.2 {}
T {1:160, keeps MP above about 15 uA} 470 660 0 0 0.2 0.2 {}
T {trickle of a few nA, sets the cascode's source while MWC is off} 940 650 0 0 0.2 0.2 {}
T {off in regulation, holds the node between CC and MZ while GATE sits near VSS} 220 -30 0 0 0.2 0.2 {}
T {fast rise} -120 -880 0 0 0.2 0.2 {}
T {1 MOhm, slow fall} -60 -730 0 0 0.2 0.2 {}
N 220 -400 220 -330 {}
N 220 -300 240 -300 {}
N 240 -400 240 -300 {}
N -200 -300 60 -300 {}
N 60 -300 180 -300 {}
N 60 -300 60 -180 {}
N 60 -180 90 -180 {}
N 150 -180 230 -180 {}
N 290 -180 340 -180 {}
N 340 -240 340 -180 {}
N 220 -270 220 -240 {}
N 220 -240 340 -240 {}
N 340 -240 440 -240 {}
N -200 -400 220 -400 {}
N 220 -400 240 -400 {}
N 560 -340 560 -250 {}
N 560 -190 560 -160 {}
N 560 -100 560 -70 {bus=true}
N 560 -10 560 20 {bus=true}
N 560 60 560 90 {}
N 560 150 560 260 {}
N 1020 -120 1020 -90 {bus=true}
N 1020 130 1020 160 {bus=true}
N 1020 -30 1020 20 {bus=true}
N 1020 20 1020 70 {bus=true}
N 1020 20 1120 20 {bus=true}
N 1020 -60 1040 -60 {}
N 1040 -60 1040 100 {}
N 1040 100 1040 260 {}
N 1020 100 1040 100 {}
N -200 -540 960 -540 {}
N 960 -540 960 -60 {}
N 960 -60 980 -60 {}
N -200 -520 940 -520 {}
N 940 -520 940 100 {}
N 940 100 980 100 {}
N 1280 -120 1280 -90 {bus=true}
N 1280 130 1280 160 {bus=true}
N 1280 -30 1280 20 {bus=true}
N 1280 20 1280 70 {bus=true}
N 1280 20 1380 20 {bus=true}
N 1280 -60 1300 -60 {}
N 1300 -60 1300 100 {}
N 1300 100 1300 260 {}
N 1280 100 1300 100 {}
N -200 -580 1220 -580 {}
N 1220 -580 1220 -60 {}
N 1220 -60 1240 -60 {}
N -200 -560 1200 -560 {}
N 1200 -560 1200 100 {}
N 1200 100 1240 100 {}
N 1540 -120 1540 -90 {bus=true}
N 1540 130 1540 160 {bus=true}
N 1540 -30 1540 20 {bus=true}
N 1540 20 1540 70 {bus=true}
N 1540 20 1640 20 {bus=true}
N 1540 -60 1560 -60 {}
N 1560 -60 1560 100 {}
N 1560 100 1560 260 {}
N 1540 100 1560 100 {}
N -200 -620 1480 -620 {}
N 1480 -620 1480 -60 {}
N 1480 -60 1500 -60 {}
N -200 -600 1460 -600 {}
N 1460 -600 1460 100 {}
N 1460 100 1500 100 {}
N 1800 -120 1800 -90 {bus=true}
N 1800 130 1800 160 {bus=true}
N 1800 -30 1800 20 {bus=true}
N 1800 20 1800 70 {bus=true}
N 1800 20 1900 20 {bus=true}
N 1800 -60 1820 -60 {}
N 1820 -60 1820 100 {}
N 1820 100 1820 260 {}
N 1800 100 1820 100 {}
N -200 -660 1740 -660 {}
N 1740 -660 1740 -60 {}
N 1740 -60 1760 -60 {}
N -200 -640 1720 -640 {}
N 1720 -640 1720 100 {}
N 1720 100 1760 100 {}
N 2060 -120 2060 -90 {}
N 2060 130 2060 160 {}
N 2060 -30 2060 20 {}
N 2060 20 2060 70 {}
N 2060 20 2260 20 {}
N 2060 -60 2080 -60 {}
N 2080 -60 2080 100 {}
N 2080 100 2080 260 {}
N 2060 100 2080 100 {}
N -200 -700 2000 -700 {}
N 2000 -700 2000 -60 {}
N 2000 -60 2020 -60 {}
N -200 -680 1980 -680 {}
N 1980 -680 1980 100 {}
N 1980 100 2020 100 {}
N -200 260 560 260 {}
N 560 260 1040 260 {}
N 1040 260 1300 260 {}
N 1300 260 1560 260 {}
N 1560 260 1820 260 {}
N 1820 260 2080 260 {}
N 120 -180 120 -160 {}
N 60 -180 60 -40 {}
N 60 -40 90 -40 {}
N 150 -40 200 -40 {}
N 200 -40 200 -180 {}
N 120 -40 120 -20 {}
N 20 420 40 420 {}
N 20 600 40 600 {}
N 20 450 20 570 {}
N -20 600 -20 540 {}
N -20 540 20 540 {}
N -20 600 -20 680 {}
N -20 680 300 680 {}
N 180 420 200 420 {}
N 180 510 200 510 {}
N 180 600 200 600 {}
N 180 450 180 480 {}
N 140 420 140 465 {}
N 140 465 180 465 {}
N 180 540 180 570 {}
N 140 510 140 555 {}
N 140 555 180 555 {}
N 140 600 140 680 {}
N 180 555 250 555 {}
N 250 555 250 -220 {}
N 250 -220 120 -220 {}
N 340 600 360 600 {}
N 300 600 300 680 {}
N 480 600 500 600 {}
N 620 600 640 600 {}
N 620 510 640 510 {}
N 620 540 620 570 {}
N 620 555 920 555 {}
N 920 555 920 570 {}
N 340 570 340 540 {}
N 340 540 480 540 {}
N 480 570 480 540 {}
N 440 600 440 540 {}
N 480 540 580 540 {}
N 580 540 580 600 {}
N 340 420 360 420 {}
N 340 450 340 540 {}
N 760 420 780 420 {}
N 760 600 780 600 {}
N 760 450 760 570 {}
N 720 420 720 480 {}
N 720 480 760 480 {}
N 300 420 300 360 {}
N 300 360 720 360 {}
N 720 360 720 420 {}
N -140 -800 -120 -800 {}
N -140 -770 -110 -770 {}
N -140 -770 -140 -540 {}
N 20 -800 40 -800 {}
N 20 -770 50 -770 {}
N 20 -770 20 -520 {}
N 180 -800 200 -800 {}
N 180 -770 210 -770 {}
N 180 -770 180 -580 {}
N 340 -800 360 -800 {}
N 340 -770 370 -770 {}
N 340 -770 340 -560 {}
N 500 -800 520 -800 {}
N 500 -770 530 -770 {}
N 500 -770 500 -620 {}
N 660 -800 680 -800 {}
N 660 -770 690 -770 {}
N 660 -770 660 -600 {}
N 820 -800 840 -800 {}
N 820 -770 850 -770 {}
N 820 -770 820 -660 {}
N 980 -800 1000 -800 {}
N 980 -770 1010 -770 {}
N 980 -770 980 -640 {}
N 1140 -800 1160 -800 {}
N 1140 -770 1170 -770 {}
N 1140 -770 1140 -700 {}
N 1300 -800 1320 -800 {}
N 1300 -770 1330 -770 {}
N 1300 -770 1300 -680 {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDDH sim_pinnumber=1}
C {iopin.sym} -200 260 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -200 -300 0 0 {name=p3 lab=GATE sim_pinnumber=3}
C {iopin.sym} 440 -240 0 0 {name=p4 lab=VWL sim_pinnumber=4}
C {iopin.sym} 560 -340 0 1 {name=p5 lab=STR sim_pinnumber=5}
C {opin.sym} 2260 20 0 0 {name=p6 lab=FB sim_pinnumber=6}
C {ipin.sym} -400 -540 0 0 {name=p7 lab=T0 sim_pinnumber=7}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=T0B sim_pinnumber=8}
C {ipin.sym} -400 -580 0 0 {name=p9 lab=T1 sim_pinnumber=9}
C {ipin.sym} -400 -560 0 0 {name=p10 lab=T1B sim_pinnumber=10}
C {ipin.sym} -400 -620 0 0 {name=p11 lab=T2 sim_pinnumber=11}
C {ipin.sym} -400 -600 0 0 {name=p12 lab=T2B sim_pinnumber=12}
C {ipin.sym} -400 -660 0 0 {name=p13 lab=T3 sim_pinnumber=13}
C {ipin.sym} -400 -640 0 0 {name=p14 lab=T3B sim_pinnumber=14}
C {ipin.sym} -400 -700 0 0 {name=p15 lab=T4 sim_pinnumber=15}
C {ipin.sym} -400 -680 0 0 {name=p16 lab=T4B sim_pinnumber=16}
C {lab_pin.sym} 560 -160 0 1 {name=l1 sig_type=std_logic lab=TAP0}
C {lab_pin.sym} 560 -100 0 1 {name=l2 sig_type=std_logic lab=TAP[0..30]}
C {lab_pin.sym} 560 20 0 1 {name=l3 sig_type=std_logic lab=TAP[1..31]}
C {lab_pin.sym} 560 60 0 1 {name=l4 sig_type=std_logic lab=TAP31}
C {lab_pin.sym} 1020 -120 0 1 {name=l5 sig_type=std_logic lab=TAP[1..31..2]}
C {lab_pin.sym} 1020 160 0 1 {name=l6 sig_type=std_logic lab=TAP[0..30..2]}
C {lab_pin.sym} 1120 20 0 1 {name=l7 sig_type=std_logic lab=SEL0_[0..15]}
C {lab_pin.sym} 1280 -120 0 1 {name=l8 sig_type=std_logic lab=SEL0_[1..15..2]}
C {lab_pin.sym} 1280 160 0 1 {name=l9 sig_type=std_logic lab=SEL0_[0..14..2]}
C {lab_pin.sym} 1380 20 0 1 {name=l10 sig_type=std_logic lab=SEL1_[0..7]}
C {lab_pin.sym} 1540 -120 0 1 {name=l11 sig_type=std_logic lab=SEL1_[1..7..2]}
C {lab_pin.sym} 1540 160 0 1 {name=l12 sig_type=std_logic lab=SEL1_[0..6..2]}
C {lab_pin.sym} 1640 20 0 1 {name=l13 sig_type=std_logic lab=SEL2_[0..3]}
C {lab_pin.sym} 1800 -120 0 1 {name=l14 sig_type=std_logic lab=SEL2_[1..3..2]}
C {lab_pin.sym} 1800 160 0 1 {name=l15 sig_type=std_logic lab=SEL2_[0..2..2]}
C {lab_pin.sym} 1900 20 0 1 {name=l16 sig_type=std_logic lab=SEL3_[0..1]}
C {lab_pin.sym} 2060 -120 0 1 {name=l17 sig_type=std_logic lab=SEL3_1}
C {lab_pin.sym} 2060 160 0 1 {name=l18 sig_type=std_logic lab=SEL3_0}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MP l=0.45u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 260 -180 1 1 {name=CC model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 560 -220 0 0 {name=RTOP w=1u l=17.3u model=rppd body=VSS spiceprefix=X b=4 m=1}
C {sg13g2_pr/rppd.sym} 560 -40 0 0 {name=RU[0..30] w=2u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 120 0 0 {name=RBOT w=1u l=15.9u model=rppd body=VSS spiceprefix=X b=4 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 2 1 {name=MS0_[0..30..2] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -60 0 0 {name=MS0_[1..31..2] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 100 2 1 {name=MS1_[0..14..2] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -60 0 0 {name=MS1_[1..15..2] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 100 2 1 {name=MS2_[0..6..2] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -60 0 0 {name=MS2_[1..7..2] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 100 2 1 {name=MS3_[0..2..2] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -60 0 0 {name=MS3_[1..3..2] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 100 2 1 {name=MS4_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 -60 0 0 {name=MS4_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -200 1 0 {name=MZ l=0.45u w=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -160 0 1 {name=l101 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 420 0 0 {name=MR l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 420 0 0 {name=l102 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 390 0 1 {name=l103 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 40 420 0 1 {name=l104 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 600 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 420 0 0 {name=MC l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 390 0 1 {name=l107 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 200 420 0 1 {name=l108 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 510 0 0 {name=MY l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 510 0 1 {name=l109 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 600 0 0 {name=MN2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 630 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 600 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 600 0 0 {name=MNC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 600 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 600 0 0 {name=MWD l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 630 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 600 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MWC l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 600 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 510 0 0 {name=MWK l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 510 0 0 {name=l118 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 640 510 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 480 0 1 {name=l120 sig_type=std_logic lab=GATE}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 420 0 0 {name=MQS l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 390 0 1 {name=l121 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 360 420 0 1 {name=l122 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 420 0 0 {name=MQP l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 390 0 1 {name=l123 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 780 420 0 1 {name=l124 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 600 0 0 {name=MQ l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 630 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 600 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 600 0 0 {name=l127 sig_type=std_logic lab=NBIAS}
C {ipin.sym} -400 760 0 0 {name=p17 lab=NBIAS sim_pinnumber=17}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -800 0 0 {name=MD0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -800 0 0 {name=l128 sig_type=std_logic lab=T0B}
C {lab_pin.sym} -140 -830 0 1 {name=l129 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -120 -800 0 1 {name=l130 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/rhigh.sym} -80 -770 1 0 {name=RD0 w=0.5u l=368u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -50 -770 0 1 {name=l131 sig_type=std_logic lab=T0}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=MD0B l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -800 0 0 {name=l132 sig_type=std_logic lab=T0}
C {lab_pin.sym} 20 -830 0 1 {name=l133 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 40 -800 0 1 {name=l134 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/rhigh.sym} 80 -770 1 0 {name=RD0B w=0.5u l=368u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 110 -770 0 1 {name=l135 sig_type=std_logic lab=T0B}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -800 0 0 {name=MD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -800 0 0 {name=l136 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 180 -830 0 1 {name=l137 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 200 -800 0 1 {name=l138 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/rhigh.sym} 240 -770 1 0 {name=RD1 w=0.5u l=368u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 270 -770 0 1 {name=l139 sig_type=std_logic lab=T1}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -800 0 0 {name=MD1B l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -800 0 0 {name=l140 sig_type=std_logic lab=T1}
C {lab_pin.sym} 340 -830 0 1 {name=l141 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 360 -800 0 1 {name=l142 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/rhigh.sym} 400 -770 1 0 {name=RD1B w=0.5u l=368u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 430 -770 0 1 {name=l143 sig_type=std_logic lab=T1B}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -800 0 0 {name=MD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -800 0 0 {name=l144 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 500 -830 0 1 {name=l145 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 520 -800 0 1 {name=l146 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/rhigh.sym} 560 -770 1 0 {name=RD2 w=0.5u l=368u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 590 -770 0 1 {name=l147 sig_type=std_logic lab=T2}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -800 0 0 {name=MD2B l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -800 0 0 {name=l148 sig_type=std_logic lab=T2}
C {lab_pin.sym} 660 -830 0 1 {name=l149 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 680 -800 0 1 {name=l150 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/rhigh.sym} 720 -770 1 0 {name=RD2B w=0.5u l=368u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -770 0 1 {name=l151 sig_type=std_logic lab=T2B}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -800 0 0 {name=MD3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -800 0 0 {name=l152 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 820 -830 0 1 {name=l153 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 840 -800 0 1 {name=l154 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/rhigh.sym} 880 -770 1 0 {name=RD3 w=0.5u l=368u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 910 -770 0 1 {name=l155 sig_type=std_logic lab=T3}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -800 0 0 {name=MD3B l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -800 0 0 {name=l156 sig_type=std_logic lab=T3}
C {lab_pin.sym} 980 -830 0 1 {name=l157 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1000 -800 0 1 {name=l158 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/rhigh.sym} 1040 -770 1 0 {name=RD3B w=0.5u l=368u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1070 -770 0 1 {name=l159 sig_type=std_logic lab=T3B}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -800 0 0 {name=MD4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -800 0 0 {name=l160 sig_type=std_logic lab=T4B}
C {lab_pin.sym} 1140 -830 0 1 {name=l161 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1160 -800 0 1 {name=l162 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/rhigh.sym} 1200 -770 1 0 {name=RD4 w=0.5u l=368u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1230 -770 0 1 {name=l163 sig_type=std_logic lab=T4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -800 0 0 {name=MD4B l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -800 0 0 {name=l164 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1300 -830 0 1 {name=l165 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1320 -800 0 1 {name=l166 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/rhigh.sym} 1360 -770 1 0 {name=RD4B w=0.5u l=368u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1390 -770 0 1 {name=l167 sig_type=std_logic lab=T4B}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MWT l=150u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l168 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 920 630 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -60 1 0 {name=MZT l=150u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -80 3 0 {name=l171 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 120 -20 0 1 {name=l172 sig_type=std_logic lab=VSS}
