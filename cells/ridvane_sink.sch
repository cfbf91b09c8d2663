v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MEAN FOLLOWS A RISING TARGET} -1160 -600 0 0 0.3 0.3 {}
T {FB side 1.5 times wider, so the output stays high until FB is about 16 mV under VREF; 12 um2 each against offset} -1160 -560 0 0 0.2 0.2 {}
T {about 0.2 uA from the rail through VHOLD, which counts with the rows} -1160 -40 0 0 0.2 0.2 {}
T {65 kOhm each, keeps the pair's gate charge off FB and VREF} -1300 -330 0 0 0.2 0.2 {}
T {REF follows the rail while the rail is below its target, after an upward code step or a load step} -660 -360 0 0 0.2 0.2 {}
T {MEAN OF THE RAIL} -420 -140 0 0 0.3 0.3 {}
T {about 1.1 MOhm, and with CL a mean over about 2.6 us} -180 -230 0 0 0.2 0.2 {}
T {40 by 40 um MIM} -180 90 0 0 0.2 0.2 {}
T {REF follows the rail while the hold is armed} -560 -260 0 0 0.2 0.2 {}
T {DETECTOR, ABOUT 60 MV ABOVE THE MEAN} -60 -560 0 0 0.3 0.3 {}
T {five times MA, so the pair trips near +60 mV} -160 -80 0 0 0.2 0.2 {}
T {short, follows the rail within a few ns} 230 -40 0 0 0.2 0.2 {}
T {8 uA from the bias diode} 110 90 0 0 0.2 0.2 {}
T {MPO three times MPD} 440 -290 0 0 0.2 0.2 {}
T {SINK} 640 -140 0 0 0.3 0.3 {}
T {about 90 kOhm, sets the sink gate} 440 60 0 0 0.2 0.2 {}
T {3 uA taken off first, so Y rests near 0 V} 470 190 0 0 0.2 0.2 {}
T {held off while the row hold is armed} 560 270 0 0 0.2 0.2 {}
T {about 2 mA at 1.3 V on its gate} 840 140 0 0 0.2 0.2 {}
N 260 -480 820 -480 {lab=VWL}
N -200 -480 -200 -230 {lab=VWL}
N 260 -480 260 0 {lab=VWL}
N 220 0 260 0 {lab=VWL}
N 820 -480 820 120 {lab=VWL}
N -320 -480 -320 -230 {lab=VWL}
N 180 -400 420 -400 {lab=VDDH}
N 20 -400 20 -30 {lab=VDDH}
N 180 -400 180 -280 {lab=VDDH}
N 420 -400 420 -280 {lab=VDDH}
N -200 0 -200 70 {lab=REF}
N -320 -170 -320 -130 {lab=REF}
N -320 -130 -200 -130 {lab=REF}
N -200 0 -20 0 {lab=REF}
N -600 -200 -360 -200 {lab=OFFB}
N 20 30 20 60 {lab=TAIL}
N 100 60 180 60 {lab=TAIL}
N 180 30 180 60 {lab=TAIL}
N 100 60 100 90 {lab=TAIL}
N 180 -190 180 -30 {lab=DA}
N 240 -250 380 -250 {lab=DA}
N 240 -250 240 -190 {lab=DA}
N 180 -190 240 -190 {lab=DA}
N 420 0 420 70 {lab=Y}
N 680 0 760 0 {lab=Y}
N 760 0 760 150 {lab=Y}
N 760 150 780 150 {lab=Y}
N 540 0 540 120 {lab=Y}
N 680 0 680 120 {lab=Y}
N -600 200 40 200 {lab=NBIAS}
N 40 120 40 200 {lab=NBIAS}
N 40 120 60 120 {lab=NBIAS}
N 40 200 480 200 {lab=NBIAS}
N 480 150 480 200 {lab=NBIAS}
N 480 150 500 150 {lab=NBIAS}
N -600 250 620 250 {lab=OFF}
N 620 150 620 250 {lab=OFF}
N 620 150 640 150 {lab=OFF}
N 680 300 820 300 {lab=VSS}
N -200 130 -200 300 {lab=VSS}
N 100 150 100 300 {lab=VSS}
N 420 130 420 300 {lab=VSS}
N 540 180 540 300 {lab=VSS}
N 680 180 680 300 {lab=VSS}
N 820 180 820 300 {lab=VSS}
N -320 -480 -200 -480 {lab=VWL}
N -200 -480 260 -480 {lab=VWL}
N -600 -480 -460 -480 {lab=VWL}
N -460 -480 -320 -480 {lab=VWL}
N -600 -400 20 -400 {lab=VDDH}
N 20 -400 180 -400 {lab=VDDH}
N -200 -170 -200 -130 {lab=REF}
N -200 -130 -200 0 {lab=REF}
N 20 60 100 60 {lab=TAIL}
N 220 -250 240 -250 {lab=DA}
N 180 -220 180 -190 {lab=DA}
N 420 -220 420 0 {lab=Y}
N 420 0 540 0 {lab=Y}
N 540 0 680 0 {lab=Y}
N -600 300 -200 300 {lab=VSS}
N -200 300 100 300 {lab=VSS}
N 100 300 420 300 {lab=VSS}
N 420 300 540 300 {lab=VSS}
N 540 300 680 300 {lab=VSS}
N -1200 -480 -980 -480 {lab=VHOLD}
N -980 -480 -780 -480 {lab=VHOLD}
N -980 -430 -980 -480 {lab=VHOLD}
N -780 -430 -780 -480 {lab=VHOLD}
N -940 -400 -820 -400 {lab=CG}
N -980 -370 -980 -340 {lab=CG}
N -980 -340 -980 -230 {lab=CG}
N -980 -340 -940 -340 {lab=CG}
N -940 -340 -940 -400 {lab=CG}
N -780 -370 -780 -300 {lab=FOLLOWB}
N -780 -300 -780 -230 {lab=FOLLOWB}
N -780 -300 -500 -300 {lab=FOLLOWB}
N -980 -170 -980 -140 {lab=CT}
N -980 -140 -880 -140 {lab=CT}
N -880 -140 -780 -140 {lab=CT}
N -780 -170 -780 -140 {lab=CT}
N -920 -110 -940 -110 {lab=NBIAS}
N -940 -110 -940 200 {lab=NBIAS}
N -940 200 -600 200 {lab=NBIAS}
N -880 -80 -880 300 {lab=VSS}
N -880 300 -600 300 {lab=VSS}
N -1200 -260 -1100 -260 {lab=FB}
N -1100 -200 -1020 -200 {lab=FBR}
N -740 -200 -700 -200 {lab=VREFR}
N -700 -140 -700 0 {lab=VREF}
N -1200 0 -700 0 {lab=VREF}
N -460 -330 -460 -480 {lab=VWL}
N -460 -270 -460 -130 {lab=REF}
N -460 -130 -320 -130 {lab=REF}
C {iopin.sym} -600 -400 0 1 {name=p1 lab=VDDH sim_pinnumber=1}
C {iopin.sym} -600 -480 0 1 {name=p2 lab=VWL sim_pinnumber=2}
C {iopin.sym} -600 300 0 1 {name=p3 lab=VSS sim_pinnumber=3}
C {ipin.sym} -600 200 0 0 {name=p4 lab=NBIAS sim_pinnumber=4}
C {ipin.sym} -600 250 0 0 {name=p5 lab=OFF sim_pinnumber=5}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=OFFB sim_pinnumber=6}
C {sg13g2_pr/rhigh.sym} -200 -200 0 0 {name=RL w=0.5u l=100u model=rhigh body=VSS spiceprefix=X b=3 m=1}
C {sg13g2_pr/cap_cmim.sym} -200 100 0 0 {name=CL model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -340 -200 0 0 {name=MPR l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 1 {name=MA l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 120 0 0 {name=MT l=2u w=6.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -250 0 1 {name=MPD l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -250 0 0 {name=MPO l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 420 100 0 0 {name=RY w=0.5u l=180u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 150 0 0 {name=MNS l=2u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 150 0 0 {name=MOFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 0 {name=MS l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -200 0 1 {name=l9 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 120 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -250 0 0 {name=l4 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 420 -250 0 1 {name=l5 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 540 150 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 150 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {ipin.sym} -1200 -260 0 0 {name=p7 lab=FB sim_pinnumber=7}
C {ipin.sym} -1200 0 0 0 {name=p8 lab=VREF sim_pinnumber=8}
C {sg13g2_pr/rhigh.sym} -1100 -230 0 0 {name=RF w=0.5u l=23u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -700 -170 0 0 {name=RV w=0.5u l=23u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -960 -400 0 1 {name=MCD l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -400 0 0 {name=MCO l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 -200 0 0 {name=MCF l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -760 -200 0 1 {name=MCV l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -110 0 0 {name=MCT l=6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -480 -300 0 0 {name=MPF l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -400 0 0 {name=l10 sig_type=std_logic lab=VHOLD}
C {lab_pin.sym} -780 -400 0 1 {name=l11 sig_type=std_logic lab=VHOLD}
C {lab_pin.sym} -980 -200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 -200 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -880 -110 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 -300 0 1 {name=l15 sig_type=std_logic lab=VWL}
C {iopin.sym} -1200 -480 0 1 {name=p9 lab=VHOLD sim_pinnumber=9}
