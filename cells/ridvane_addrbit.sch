v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hold stack nodes at the rails while EN is low, off while EN is high} 480 200 0 0 0.2 0.2 {}
T {hold stack nodes at the rails while EN is low, off while EN is high} 480 960 0 0 0.2 0.2 {}
T {TRUE LINE} -240 -60 0 0 0.3 0.3 {}
T {COMPLEMENT LINE} -240 700 0 0 0.3 0.3 {}
T {three in series} 500 100 0 0 0.2 0.2 {}
T {sets the late rise} 360 290 0 0 0.2 0.2 {}
T {with the resistor} 850 500 0 0 0.2 0.2 {}
T {fast fall} 700 520 0 0 0.2 0.2 {}
T {35 fF wire, eight gates} 1180 250 0 0 0.2 0.2 {}
N 20 0 20 170 {lab=VDD}
N 20 200 40 200 {lab=VDD}
N 40 0 40 200 {lab=VDD}
N 20 350 20 600 {lab=VSS}
N 20 320 40 320 {lab=VSS}
N 40 320 40 600 {lab=VSS}
N 20 230 20 260 {lab=#net1}
N 20 260 20 290 {lab=#net1}
N -20 200 -20 260 {lab=A}
N -20 260 -20 320 {lab=A}
N 20 260 160 260 {lab=#net1}
N 320 0 320 30 {lab=VDD}
N 320 100 320 110 {lab=#net2}
N 320 180 320 190 {lab=#net3}
N 320 60 340 60 {lab=VDD}
N 320 140 340 140 {lab=VDD}
N 320 220 340 220 {lab=VDD}
N 340 140 340 220 {lab=VDD}
N 340 60 340 140 {lab=VDD}
N 340 0 340 60 {lab=VDD}
N 320 250 320 270 {lab=#net4}
N 320 330 320 380 {lab=#net5}
N 320 380 480 380 {lab=#net5}
N 480 380 640 380 {lab=#net5}
N 640 380 820 380 {lab=#net5}
N 820 380 820 430 {lab=#net5}
N 820 490 820 600 {lab=VSS}
N 320 380 320 430 {lab=#net5}
N 320 490 320 600 {lab=VSS}
N 320 460 340 460 {lab=VSS}
N 340 460 340 600 {lab=VSS}
N 480 380 480 430 {lab=#net5}
N 480 490 480 600 {lab=VSS}
N 480 460 500 460 {lab=VSS}
N 500 460 500 600 {lab=VSS}
N 640 380 640 430 {lab=#net5}
N 640 490 640 600 {lab=VSS}
N 640 460 660 460 {lab=VSS}
N 660 460 660 600 {lab=VSS}
N 160 60 280 60 {lab=#net1}
N 160 60 160 260 {lab=#net1}
N 160 260 160 460 {lab=#net1}
N 160 460 280 460 {lab=#net1}
N 200 140 280 140 {lab=ENB}
N 200 140 200 540 {lab=ENB}
N 200 540 420 540 {lab=ENB}
N 420 460 420 540 {lab=ENB}
N 420 460 440 460 {lab=ENB}
N 240 220 280 220 {lab=AC}
N 240 220 240 560 {lab=AC}
N 240 560 580 560 {lab=AC}
N 580 460 580 560 {lab=AC}
N 580 460 600 460 {lab=AC}
N 1000 0 1000 290 {lab=VDD}
N 1000 320 1020 320 {lab=VDD}
N 1020 0 1020 320 {lab=VDD}
N 1000 470 1000 600 {lab=VSS}
N 1000 440 1020 440 {lab=VSS}
N 1020 440 1020 600 {lab=VSS}
N 1000 350 1000 380 {lab=#net6}
N 1000 380 1000 410 {lab=#net6}
N 960 320 960 380 {lab=#net5}
N 960 380 960 440 {lab=#net5}
N 1160 0 1160 290 {lab=VDD}
N 1160 320 1180 320 {lab=VDD}
N 1180 0 1180 320 {lab=VDD}
N 1160 470 1160 600 {lab=VSS}
N 1160 440 1180 440 {lab=VSS}
N 1180 440 1180 600 {lab=VSS}
N 1160 350 1160 380 {lab=AT}
N 1160 380 1160 410 {lab=AT}
N 1120 320 1120 380 {lab=#net6}
N 1120 380 1120 440 {lab=#net6}
N 820 380 960 380 {lab=#net5}
N 1000 380 1120 380 {lab=#net6}
N 1160 380 1260 380 {lab=AT}
N 1260 380 1400 380 {lab=AT}
N -260 600 20 600 {lab=VSS}
N 20 600 40 600 {lab=VSS}
N 40 600 320 600 {lab=VSS}
N 320 600 340 600 {lab=VSS}
N 340 600 480 600 {lab=VSS}
N 480 600 500 600 {lab=VSS}
N 500 600 640 600 {lab=VSS}
N 640 600 660 600 {lab=VSS}
N 660 600 820 600 {lab=VSS}
N 820 600 1000 600 {lab=VSS}
N 1000 600 1020 600 {lab=VSS}
N 1020 600 1160 600 {lab=VSS}
N 1160 600 1180 600 {lab=VSS}
N -240 0 20 0 {lab=VDD}
N 20 0 40 0 {lab=VDD}
N 40 0 320 0 {lab=VDD}
N 320 0 340 0 {lab=VDD}
N 360 0 1000 0 {lab=VDD}
N 1000 0 1020 0 {lab=VDD}
N 1020 0 1160 0 {lab=VDD}
N 1160 0 1180 0 {lab=VDD}
N 320 760 320 790 {lab=VDD}
N 320 860 320 870 {lab=#net7}
N 320 940 320 950 {lab=#net8}
N 320 820 340 820 {lab=VDD}
N 320 900 340 900 {lab=VDD}
N 320 980 340 980 {lab=VDD}
N 340 900 340 980 {lab=VDD}
N 340 820 340 900 {lab=VDD}
N 340 760 340 820 {lab=VDD}
N 320 1010 320 1030 {lab=#net9}
N 320 1090 320 1140 {lab=#net10}
N 320 1140 480 1140 {lab=#net10}
N 480 1140 640 1140 {lab=#net10}
N 640 1140 820 1140 {lab=#net10}
N 820 1140 820 1190 {lab=#net10}
N 820 1250 820 1360 {lab=VSS}
N 320 1140 320 1190 {lab=#net10}
N 320 1250 320 1360 {lab=VSS}
N 320 1220 340 1220 {lab=VSS}
N 340 1220 340 1360 {lab=VSS}
N 480 1140 480 1190 {lab=#net10}
N 480 1250 480 1360 {lab=VSS}
N 480 1220 500 1220 {lab=VSS}
N 500 1220 500 1360 {lab=VSS}
N 640 1140 640 1190 {lab=#net10}
N 640 1250 640 1360 {lab=VSS}
N 640 1220 660 1220 {lab=VSS}
N 660 1220 660 1360 {lab=VSS}
N 160 820 280 820 {lab=A}
N 160 820 160 1220 {lab=A}
N 160 1220 280 1220 {lab=A}
N 200 900 280 900 {lab=ENB}
N 200 900 200 1300 {lab=ENB}
N 200 1300 420 1300 {lab=ENB}
N 420 1220 420 1300 {lab=ENB}
N 420 1220 440 1220 {lab=ENB}
N 240 980 280 980 {lab=AT}
N 240 980 240 1320 {lab=AT}
N 240 1320 580 1320 {lab=AT}
N 580 1220 580 1320 {lab=AT}
N 580 1220 600 1220 {lab=AT}
N 1000 760 1000 1050 {lab=VDD}
N 1000 1080 1020 1080 {lab=VDD}
N 1020 760 1020 1080 {lab=VDD}
N 1000 1230 1000 1360 {lab=VSS}
N 1000 1200 1020 1200 {lab=VSS}
N 1020 1200 1020 1360 {lab=VSS}
N 1000 1110 1000 1140 {lab=#net11}
N 1000 1140 1000 1170 {lab=#net11}
N 960 1080 960 1140 {lab=#net10}
N 960 1140 960 1200 {lab=#net10}
N 1160 760 1160 1050 {lab=VDD}
N 1160 1080 1180 1080 {lab=VDD}
N 1180 760 1180 1080 {lab=VDD}
N 1160 1230 1160 1360 {lab=VSS}
N 1160 1200 1180 1200 {lab=VSS}
N 1180 1200 1180 1360 {lab=VSS}
N 1160 1110 1160 1140 {lab=AC}
N 1160 1140 1160 1170 {lab=AC}
N 1120 1080 1120 1140 {lab=#net11}
N 1120 1140 1120 1200 {lab=#net11}
N 820 1140 960 1140 {lab=#net10}
N 1000 1140 1120 1140 {lab=#net11}
N 1160 1140 1300 1140 {lab=AC}
N 1300 1140 1400 1140 {lab=AC}
N -260 1360 320 1360 {lab=VSS}
N 320 1360 340 1360 {lab=VSS}
N 340 1360 480 1360 {lab=VSS}
N 480 1360 500 1360 {lab=VSS}
N 500 1360 640 1360 {lab=VSS}
N 640 1360 660 1360 {lab=VSS}
N 660 1360 820 1360 {lab=VSS}
N 820 1360 1000 1360 {lab=VSS}
N 1000 1360 1020 1360 {lab=VSS}
N 1020 1360 1160 1360 {lab=VSS}
N 1160 1360 1180 1360 {lab=VSS}
N -240 760 320 760 {lab=VDD}
N 320 760 340 760 {lab=VDD}
N 360 760 1000 760 {lab=VDD}
N 1000 760 1020 760 {lab=VDD}
N 1020 760 1160 760 {lab=VDD}
N 1160 760 1180 760 {lab=VDD}
N -200 260 -120 260 {lab=A}
N -120 260 -20 260 {lab=A}
N -120 260 -120 820 {lab=A}
N -120 820 160 820 {lab=A}
N -200 140 -160 140 {lab=ENB}
N -160 140 200 140 {lab=ENB}
N -160 140 -160 900 {lab=ENB}
N -160 900 200 900 {lab=ENB}
N -280 0 -240 0 {lab=VDD}
N -240 0 -240 760 {lab=VDD}
N -280 1360 -260 1360 {lab=VSS}
N -260 600 -260 1360 {lab=VSS}
N 1260 380 1260 1460 {lab=AT}
N 580 1460 1260 1460 {lab=AT}
N 580 1320 580 1460 {lab=AT}
N 1300 700 1300 1140 {lab=AC}
N 580 700 1300 700 {lab=AC}
N 580 560 580 700 {lab=AC}
N 360 0 360 30 {}
N 340 60 360 60 {}
N 360 90 360 100 {}
N 320 100 360 100 {}
N 400 60 420 60 {}
N 320 180 440 180 {}
N 380 210 400 210 {}
N 440 240 440 260 {}
N 440 210 460 210 {}
N 460 210 460 240 {}
N 440 240 460 240 {}
N 360 760 360 790 {}
N 340 820 360 820 {}
N 360 850 360 860 {}
N 320 860 360 860 {}
N 400 820 420 820 {}
N 320 940 440 940 {}
N 380 970 400 970 {}
N 440 1000 440 1020 {}
N 440 970 460 970 {}
N 460 970 460 1000 {}
N 440 1000 460 1000 {}
N 340 0 360 0 {lab=VDD}
N 320 90 320 100 {lab=#net2}
N 320 170 320 180 {lab=#net3}
N 340 760 360 760 {lab=VDD}
N 320 850 320 860 {lab=#net7}
N 320 930 320 940 {lab=#net8}
C {iopin.sym} -280 0 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -280 1360 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -200 260 0 0 {name=p3 lab=A sim_pinnumber=3}
C {ipin.sym} -200 140 0 0 {name=p4 lab=ENB sim_pinnumber=4}
C {opin.sym} 1400 380 0 0 {name=p5 lab=AT sim_pinnumber=5}
C {opin.sym} 1400 1140 0 0 {name=p6 lab=AC sim_pinnumber=6}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPAB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNAB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=MPXTa l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 140 0 0 {name=MPXTb l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 220 0 0 {name=MPXTc l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 300 0 0 {name=RXT w=0.5u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 820 460 0 0 {name=CXT model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=MNXTa l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 460 0 0 {name=MNXTb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 460 0 0 {name=MNXTc l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 320 0 0 {name=MPYT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 440 0 0 {name=MNYT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 320 0 0 {name=MPLT l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 440 0 0 {name=MNLT l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 820 0 0 {name=MPXCa l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MPXCb l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 980 0 0 {name=MPXCc l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 1060 0 0 {name=RXC w=0.5u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 820 1220 0 0 {name=CXC model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1220 0 0 {name=MNXCa l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1220 0 0 {name=MNXCb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1220 0 0 {name=MNXCc l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1080 0 0 {name=MPYC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1200 0 0 {name=MNYC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1080 0 0 {name=MPLC l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1200 0 0 {name=MNLC l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -200 330 0 0 {name=p7 lab=EN sim_pinnumber=7}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 60 0 1 {name=MPUT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 210 0 0 {name=MNDT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 820 0 1 {name=MPUC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 970 0 0 {name=MNDC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 60 0 1 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} 380 210 0 0 {name=l2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 440 260 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 820 0 1 {name=l4 sig_type=std_logic lab=EN}
C {lab_pin.sym} 380 970 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 440 1020 0 0 {name=l6 sig_type=std_logic lab=VSS}
