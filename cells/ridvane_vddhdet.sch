v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DIVIDER} -540 -360 0 0 0.3 0.3 {}
T {five and four equal 250 um segments, so the pair balances at VDDH 2.7 V (0.5 uA)} -280 -310 0 0 0.2 0.2 {}
T {COMPARATOR} -60 -560 0 0 0.3 0.3 {}
T {large for matching} -150 30 0 0 0.2 0.2 {}
T {0.6 uA, an eighth of the bias diode} 110 150 0 0 0.2 0.2 {}
T {small, so DB follows within a few ns} 260 -300 0 0 0.2 0.2 {}
T {0.16 uA, keeps DB defined while MB is off} 340 -150 0 0 0.2 0.2 {}
T {OUTPUT IN THE RAIL DOMAIN} 480 -560 0 0 0.3 0.3 {}
T {gate on the rail: LOW stays below VWL} 480 -90 0 0 0.2 0.2 {}
T {0.47 uA, half the tail and the floor} 480 140 0 0 0.2 0.2 {}
T {weak, LOW reaches only VWL less a threshold} 640 -200 0 0 0.2 0.2 {}
N 400 -480 620 -480 {lab=VWL}
N 400 -480 400 -100 {lab=VWL}
N 400 -100 420 -100 {lab=VWL}
N 620 -480 620 -180 {lab=VWL}
N 220 -400 460 -400 {lab=VDDH}
N -300 -400 -300 -330 {lab=VDDH}
N 20 -400 20 -30 {lab=VDDH}
N 220 -400 220 -280 {lab=VDDH}
N 460 -400 460 -280 {lab=VDDH}
N -300 0 -300 70 {lab=TAP}
N -300 0 -20 0 {lab=TAP}
N -600 -100 160 -100 {lab=VREF}
N 160 -100 160 0 {lab=VREF}
N 160 0 180 0 {lab=VREF}
N 20 30 20 60 {lab=TL}
N 100 60 220 60 {lab=TL}
N 220 30 220 60 {lab=TL}
N 100 60 100 90 {lab=TL}
N 220 -190 220 -30 {lab=DB}
N 280 -250 420 -250 {lab=DB}
N 280 -250 280 -190 {lab=DB}
N 220 -190 280 -190 {lab=DB}
N 280 -190 320 -190 {lab=DB}
N 320 -190 320 -150 {lab=DB}
N -600 200 40 200 {lab=NBIAS}
N 40 120 40 200 {lab=NBIAS}
N 40 120 60 120 {lab=NBIAS}
N 40 200 260 200 {lab=NBIAS}
N 260 -120 260 200 {lab=NBIAS}
N 260 -120 280 -120 {lab=NBIAS}
N 260 200 400 200 {lab=NBIAS}
N 400 120 400 200 {lab=NBIAS}
N 400 120 420 120 {lab=NBIAS}
N 460 -220 460 -130 {lab=LOWH}
N 460 -20 460 90 {lab=LOW}
N 460 -20 560 -20 {lab=LOW}
N 560 -150 560 -20 {lab=LOW}
N 560 -150 580 -150 {lab=LOW}
N 560 -20 560 60 {lab=LOW}
N 560 60 580 60 {lab=LOW}
N 620 -40 620 30 {lab=OK}
N 620 -40 720 -40 {lab=OK}
N 460 300 620 300 {lab=VSS}
N -300 130 -300 300 {lab=VSS}
N 100 150 100 300 {lab=VSS}
N 320 -90 320 300 {lab=VSS}
N 460 150 460 300 {lab=VSS}
N 620 90 620 300 {lab=VSS}
N -600 -480 400 -480 {lab=VWL}
N -600 -400 -300 -400 {lab=VDDH}
N -300 -400 20 -400 {lab=VDDH}
N 20 -400 220 -400 {lab=VDDH}
N -300 -270 -300 0 {lab=TAP}
N 20 60 100 60 {lab=TL}
N 260 -250 280 -250 {lab=DB}
N 220 -220 220 -190 {lab=DB}
N 460 -70 460 -20 {lab=LOW}
N 620 -120 620 -40 {lab=OK}
N -600 300 -300 300 {lab=VSS}
N -300 300 100 300 {lab=VSS}
N 100 300 320 300 {lab=VSS}
N 320 300 460 300 {lab=VSS}
C {iopin.sym} -600 -400 0 1 {name=p1 lab=VDDH sim_pinnumber=1}
C {iopin.sym} -600 -480 0 1 {name=p2 lab=VWL sim_pinnumber=2}
C {iopin.sym} -600 300 0 1 {name=p3 lab=VSS sim_pinnumber=3}
C {ipin.sym} -600 200 0 0 {name=p4 lab=NBIAS sim_pinnumber=4}
C {ipin.sym} -600 -100 0 0 {name=p5 lab=VREF sim_pinnumber=5}
C {opin.sym} 720 -40 0 0 {name=p6 lab=OK sim_pinnumber=6}
C {sg13g2_pr/rhigh.sym} -300 -300 0 0 {name=R1 w=0.5u l=250u model=rhigh body=VSS spiceprefix=X b=4 m=1}
C {sg13g2_pr/rhigh.sym} -300 100 0 0 {name=R2 w=0.5u l=250u model=rhigh body=VSS spiceprefix=X b=3 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MA l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MB l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 120 0 0 {name=MT l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -250 0 1 {name=MPD l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -250 0 0 {name=MPO l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -120 0 0 {name=MF l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -100 0 0 {name=MC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 120 0 0 {name=MR l=5.33u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -150 0 0 {name=MPI l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 120 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -120 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -250 0 0 {name=l5 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 460 -250 0 1 {name=l6 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 460 -100 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 120 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -150 0 1 {name=l9 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 620 60 0 1 {name=l10 sig_type=std_logic lab=VSS}
