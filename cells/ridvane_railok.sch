v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WINDOW COMPARATOR} -640 -620 0 0 0.3 0.3 {}
T {Cut while disarmed: MCUT opens the tail and MU1 to MU5 pull every node to VWL, so UNDER and ABOVE then read inside the window.} -640 -590 0 0 0.2 0.2 {}
T {about 65 kOhm each: keep the pair gates off FB, where they cost 1.3 dB of gain margin, and off VREF} -660 400 0 0 0.2 0.2 {}
T {long pull-ups, so the nodes rise slowly when the tail is cut} 540 -360 0 0 0.2 0.2 {}
T {weak, RAILOK rises over about 50 ns} 1640 -140 0 0 0.2 0.2 {}
T {four equal devices, 1.25 uA in all} -260 90 0 0 0.2 0.2 {}
T {MMU 2.5 times MD, so UNDER falls near FB = VREF + 55 mV} -40 -190 0 0 0.2 0.2 {}
T {MMA 1.35 times MDF, so ABOVE rises near FB = VREF - 19 mV} 180 -330 0 0 0.2 0.2 {}
T {a quarter of the bias diode} 120 250 0 0 0.2 0.2 {}
T {TIMER AND STATE} 940 -620 0 0 0.3 0.3 {}
T {T high is disarmed. MMT charges CT with a copy of the VREF branch while the rail sits in the window, about 2 us to the trip of MPI1.} 940 -590 0 0 0.2 0.2 {}
T {A rising edge of VDDHOK through CK discharges CT and arms the hold. A second arming source joins with an NMOS beside MNA.} 940 -570 0 0 0.2 0.2 {}
T {20 by 20 um MIM, about 0.6 pF} 1040 210 0 0 0.2 0.2 {}
T {8 by 8 um MIM, pulse of about 1 us} 1000 270 0 0 0.2 0.2 {}
T {long, 0.16 uA} 1300 290 0 0 0.2 0.2 {}
T {trickles of a few nA, set DR and DF while their side of the pair is off} -460 -20 0 0 0.2 0.2 {}
T {twice the trickle that MMT copies from MDT, sets CH while MPS is off} 1140 -40 0 0 0.2 0.2 {}
T {OUTPUT} 1380 -620 0 0 0.3 0.3 {}
N -700 -520 1620 -520 {lab=VWL}
N -180 -520 -180 -180 {lab=VWL}
N 20 -520 20 -180 {lab=VWL}
N 220 -520 220 -180 {lab=VWL}
N 420 -520 420 -180 {lab=VWL}
N -300 -520 -300 -430 {lab=VWL}
N 120 -520 120 -430 {lab=VWL}
N -60 -520 -60 -430 {lab=VWL}
N 320 -520 320 -430 {lab=VWL}
N 520 -520 520 -430 {lab=VWL}
N 780 -520 780 -280 {lab=VWL}
N 900 -520 900 -280 {lab=VWL}
N 1020 -520 1020 -180 {lab=VWL}
N 1300 -520 1300 -130 {lab=VWL}
N 1420 -520 1420 -130 {lab=VWL}
N 1620 -520 1620 -130 {lab=VWL}
N -700 420 1620 420 {lab=VSS}
N 100 250 100 420 {lab=VSS}
N 780 90 780 420 {lab=VSS}
N 1020 230 1020 420 {lab=VSS}
N 1120 130 1120 420 {lab=VSS}
N 1220 130 1220 420 {lab=VSS}
N 1280 280 1280 420 {lab=VSS}
N 1420 190 1420 420 {lab=VSS}
N 1620 190 1620 420 {lab=VSS}
N -700 300 -590 300 {lab=VREF}
N -530 300 360 300 {lab=VREFR}
N -240 300 -240 0 {lab=VREFR}
N -240 0 -220 0 {lab=VREFR}
N 360 300 360 0 {lab=VREFR}
N 360 0 380 0 {lab=VREFR}
N -700 340 -590 340 {lab=FB}
N -530 340 160 340 {lab=FBR}
N -40 340 -40 0 {lab=FBR}
N -40 0 -20 0 {lab=FBR}
N 160 340 160 0 {lab=FBR}
N 160 0 180 0 {lab=FBR}
N -700 380 1240 380 {lab=NBIAS}
N 1240 380 1240 250 {lab=NBIAS}
N 40 380 40 220 {lab=NBIAS}
N 40 220 60 220 {lab=NBIAS}
N -180 30 -180 60 {lab=TL}
N -180 60 420 60 {lab=TL}
N 420 60 420 30 {lab=TL}
N 20 30 20 60 {lab=TL}
N 220 30 220 60 {lab=TL}
N 100 60 100 100 {lab=TL}
N 520 -370 520 60 {lab=TL}
N 520 60 420 60 {lab=TL}
N 100 160 100 190 {lab=TS}
N -180 -120 -180 -30 {lab=DR}
N -220 -150 -240 -150 {lab=DR}
N -240 -150 -240 -90 {lab=DR}
N -240 -90 -180 -90 {lab=DR}
N -320 -90 -240 -90 {lab=DR}
N -240 -150 -240 -240 {lab=DR}
N -240 -240 960 -240 {lab=DR}
N 960 -240 960 -150 {lab=DR}
N 960 -150 980 -150 {lab=DR}
N -40 -240 -40 -150 {lab=DR}
N -40 -150 -20 -150 {lab=DR}
N -300 -370 -300 -240 {lab=DR}
N -300 -240 -240 -240 {lab=DR}
N 20 -120 20 -30 {lab=UNDER}
N -60 -370 -60 -70 {lab=UNDER}
N -60 -70 20 -70 {lab=UNDER}
N 20 -100 700 -100 {lab=UNDER}
N 700 -100 700 -250 {lab=UNDER}
N 700 -250 740 -250 {lab=UNDER}
N 700 -100 700 -60 {lab=UNDER}
N 700 -60 740 -60 {lab=UNDER}
N 220 -120 220 -30 {lab=DF}
N 180 -150 160 -150 {lab=DF}
N 160 -150 160 -90 {lab=DF}
N 160 -90 220 -90 {lab=DF}
N 100 -80 100 -90 {lab=DF}
N 100 -90 160 -90 {lab=DF}
N 160 -150 160 -290 {lab=DF}
N 160 -290 360 -290 {lab=DF}
N 360 -290 360 -150 {lab=DF}
N 360 -150 380 -150 {lab=DF}
N 120 -370 120 -290 {lab=DF}
N 120 -290 160 -290 {lab=DF}
N 420 -120 420 -30 {lab=ABOVE}
N 320 -370 320 -70 {lab=ABOVE}
N 320 -70 420 -70 {lab=ABOVE}
N 420 -50 660 -50 {lab=ABOVE}
N 660 -50 660 60 {lab=ABOVE}
N 660 60 740 60 {lab=ABOVE}
N 660 -50 660 -330 {lab=ABOVE}
N 660 -330 840 -330 {lab=ABOVE}
N 840 -330 840 -250 {lab=ABOVE}
N 840 -250 860 -250 {lab=ABOVE}
N 1720 -470 -380 -470 {lab=ARMED}
N -380 -470 -380 130 {lab=ARMED}
N -380 130 60 130 {lab=ARMED}
N -360 -470 -360 -400 {lab=ARMED}
N -360 -400 -340 -400 {lab=ARMED}
N -120 -470 -120 -400 {lab=ARMED}
N -120 -400 -100 -400 {lab=ARMED}
N 60 -470 60 -400 {lab=ARMED}
N 60 -400 80 -400 {lab=ARMED}
N 260 -470 260 -400 {lab=ARMED}
N 260 -400 280 -400 {lab=ARMED}
N 460 -470 460 -400 {lab=ARMED}
N 460 -400 480 -400 {lab=ARMED}
N 1240 -470 1240 -100 {lab=ARMED}
N 1240 -100 1260 -100 {lab=ARMED}
N 1420 -70 1420 130 {lab=ARMED}
N 1420 30 1560 30 {lab=ARMED}
N 1560 30 1560 -100 {lab=ARMED}
N 1560 -100 1580 -100 {lab=ARMED}
N 1560 30 1560 160 {lab=ARMED}
N 1560 160 1580 160 {lab=ARMED}
N 1500 30 1500 -470 {lab=ARMED}
N 780 -220 780 -180 {lab=OUT}
N 780 -180 900 -180 {lab=OUT}
N 900 -180 900 -220 {lab=OUT}
N 780 -180 780 -90 {lab=OUT}
N 900 -180 940 -180 {lab=OUT}
N 940 -180 940 -60 {lab=OUT}
N 940 -60 980 -60 {lab=OUT}
N 940 -60 940 100 {lab=OUT}
N 940 100 1080 100 {lab=OUT}
N 780 -30 780 30 {lab=NN}
N 1020 -120 1020 -90 {lab=CH}
N 1020 -110 1120 -110 {lab=CH}
N 1020 -30 1020 170 {lab=T}
N 1020 40 1360 40 {lab=T}
N 1120 40 1120 70 {lab=T}
N 1220 40 1220 70 {lab=T}
N 1300 -70 1300 40 {lab=T}
N 1360 40 1360 -100 {lab=T}
N 1360 -100 1380 -100 {lab=T}
N 1360 40 1360 160 {lab=T}
N 1360 160 1380 160 {lab=T}
N 1180 100 1180 220 {lab=K}
N 1180 190 1280 190 {lab=K}
N 1280 190 1280 220 {lab=K}
N 1180 280 1180 330 {lab=VDDHOK}
N 1180 330 1100 330 {lab=VDDHOK}
N 1620 -70 1620 130 {lab=OK}
N 1620 30 1720 30 {lab=OK}
C {iopin.sym} -700 -520 0 1 {name=p1 lab=VWL sim_pinnumber=1}
C {iopin.sym} -700 420 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -700 380 0 0 {name=p3 lab=NBIAS sim_pinnumber=3}
C {ipin.sym} -700 300 0 0 {name=p4 lab=VREF sim_pinnumber=4}
C {ipin.sym} -700 340 0 0 {name=p5 lab=FB sim_pinnumber=5}
C {ipin.sym} 1100 330 0 0 {name=p6 lab=VDDHOK sim_pinnumber=6}
C {opin.sym} 1720 30 0 0 {name=p7 lab=OK sim_pinnumber=7}
C {opin.sym} 1720 -470 0 0 {name=p8 lab=ARMED sim_pinnumber=8}
C {sg13g2_pr/rhigh.sym} -560 340 1 0 {name=RF w=0.5u l=23u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -560 300 1 0 {name=RV w=0.5u l=23u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=MR l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MFU l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MFL l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MRL l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 130 0 0 {name=MCUT l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 220 0 0 {name=MT l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -150 0 0 {name=MD l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MMU l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -150 0 0 {name=MDF l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -150 0 0 {name=MMA l=2u w=5.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 -400 0 0 {name=MU1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=MU2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 -400 0 0 {name=MU3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MU4 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=MU5 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -250 0 0 {name=MPN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -250 0 0 {name=MPN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -60 0 0 {name=MNN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 60 0 0 {name=MNN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -150 0 0 {name=MMT l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -60 0 0 {name=MPS l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1020 200 0 0 {name=CT model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=MNS l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MNA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1180 250 0 0 {name=CK model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 250 0 0 {name=MNK l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -100 0 0 {name=MPH l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=MPI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 160 0 0 {name=MNI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -100 0 0 {name=MPI2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 160 0 0 {name=MNI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 130 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 220 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -60 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 100 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 250 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 160 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 160 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -150 0 1 {name=l14 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 20 -150 0 1 {name=l15 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 220 -150 0 1 {name=l16 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 420 -150 0 1 {name=l17 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 1020 -150 0 1 {name=l18 sig_type=std_logic lab=VWL}
C {lab_pin.sym} -300 -400 0 1 {name=l19 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 120 -400 0 1 {name=l20 sig_type=std_logic lab=VWL}
C {lab_pin.sym} -60 -400 0 1 {name=l21 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 320 -400 0 1 {name=l22 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 520 -400 0 1 {name=l23 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 780 -250 0 1 {name=l24 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 900 -250 0 1 {name=l25 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 1020 -60 0 1 {name=l26 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 1300 -100 0 1 {name=l27 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 1420 -100 0 1 {name=l28 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 1620 -100 0 1 {name=l29 sig_type=std_logic lab=VWL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -80 0 0 {name=MCT l=150u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -80 0 0 {name=l30 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1120 -50 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -80 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -340 -60 0 0 {name=MDT l=150u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -360 -60 0 0 {name=l33 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -320 -30 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 -60 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -50 0 0 {name=MFT l=150u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -50 0 0 {name=l36 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 100 -20 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -50 0 1 {name=l38 sig_type=std_logic lab=VSS}
