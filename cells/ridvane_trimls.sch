v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {long and weak} 530 -380 0 0 0.2 0.2 {}
T {standing current for clamp} 300 -380 0 0 0.2 0.2 {}
T {clamp, one threshold} 460 -120 0 0 0.2 0.2 {}
T {wins at VDD 1.08 V} 460 0 0 0 0.2 0.2 {}
T {sink on each clamp node to VSS, 4 nA against 0.24 nA of switch leakage at fast_hot; a sink across the two nodes floated them before VDD} 690 -170 0 0 0.2 0.2 {}
N 680 -320 880 -250 {}
N 640 -250 840 -320 {}
N 20 -360 20 -290 {}
N 20 -260 40 -260 {}
N 40 -360 40 -260 {}
N 20 -230 20 -200 {}
N 20 -200 20 -170 {}
N 20 -140 40 -140 {}
N 40 -140 40 -100 {}
N 20 -100 40 -100 {}
N 20 -110 20 -100 {}
N 20 -100 20 60 {}
N -20 -260 -20 -200 {}
N -20 -200 -20 -140 {}
N -200 -200 -100 -200 {}
N -100 -200 -20 -200 {}
N 440 -440 440 -350 {}
N 440 -320 460 -320 {}
N 460 -440 460 -320 {}
N 380 -320 400 -320 {}
N 380 -320 380 -250 {}
N 380 -250 440 -250 {}
N 440 -290 440 -250 {}
N 440 -250 640 -250 {}
N 640 -440 640 -350 {}
N 620 -320 640 -320 {}
N 620 -440 620 -320 {}
N 640 -290 640 -250 {}
N 640 -250 640 -230 {}
N 640 -230 640 -200 {}
N 640 -200 640 -170 {}
N 580 -140 600 -140 {}
N 580 -200 580 -140 {}
N 580 -200 640 -200 {}
N 640 -90 640 -50 {}
N 640 10 640 30 {}
N 640 30 640 60 {}
N 640 -140 660 -140 {}
N 660 -140 660 -20 {}
N 660 -20 660 30 {}
N 640 30 660 30 {}
N 640 -20 660 -20 {}
N 1080 -440 1080 -350 {}
N 1060 -320 1080 -320 {}
N 1060 -440 1060 -320 {}
N 1120 -320 1140 -320 {}
N 1140 -320 1140 -250 {}
N 1080 -250 1140 -250 {}
N 1080 -290 1080 -250 {}
N 880 -250 1080 -250 {}
N 880 -440 880 -350 {}
N 880 -320 900 -320 {}
N 900 -440 900 -320 {}
N 880 -290 880 -250 {}
N 880 -250 880 -200 {}
N 880 -200 880 -170 {}
N 820 -140 840 -140 {}
N 820 -200 820 -140 {}
N 820 -200 880 -200 {}
N 880 -90 880 -50 {}
N 880 10 880 30 {}
N 880 30 880 60 {}
N 880 -140 900 -140 {}
N 900 -140 900 -20 {}
N 900 -20 900 30 {}
N 880 30 900 30 {}
N 880 -20 900 -20 {}
N -100 -400 -100 -200 {}
N -100 -400 340 -400 {}
N 340 -400 340 -20 {}
N 340 -20 600 -20 {}
N 20 -200 100 -200 {}
N 100 -200 100 45 {}
N 100 45 820 45 {}
N 820 -20 820 45 {}
N 820 -20 840 -20 {}
N 640 -230 1300 -230 {}
N 880 -200 1300 -200 {}
N -240 -440 440 -440 {}
N 440 -440 460 -440 {}
N 460 -440 620 -440 {}
N 620 -440 640 -440 {}
N 640 -440 880 -440 {}
N 880 -440 900 -440 {}
N 900 -440 1060 -440 {}
N 1060 -440 1080 -440 {}
N -240 -360 20 -360 {}
N 20 -360 40 -360 {}
N -240 60 20 60 {}
N 20 60 640 60 {}
N 640 -110 640 -90 {}
N 880 -110 880 -90 {}
N 640 -90 720 -90 {}
N 720 -90 720 -70 {}
N 800 -90 880 -90 {}
N 800 -90 800 -70 {}
N 760 -150 760 -40 {}
N 720 -10 720 60 {}
N 800 -10 800 60 {}
N 640 60 720 60 {}
N 720 60 800 60 {}
N 800 60 880 60 {}
C {iopin.sym} -240 -360 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -240 -440 0 1 {name=p2 lab=VDDH sim_pinnumber=2}
C {iopin.sym} -240 60 0 1 {name=p3 lab=VSS sim_pinnumber=3}
C {ipin.sym} -200 -200 0 0 {name=p4 lab=IN sim_pinnumber=4}
C {opin.sym} 1300 -200 0 0 {name=p5 lab=OUT sim_pinnumber=5}
C {opin.sym} 1300 -230 0 0 {name=p6 lab=OUTB sim_pinnumber=6}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -20 0 0 {name=MNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -20 0 0 {name=MNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -140 0 0 {name=MDA l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -140 0 0 {name=MDB l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -320 0 1 {name=MPA l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -320 0 0 {name=MPB l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -320 0 0 {name=MKA l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -320 0 1 {name=MKB l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {ipin.sym} 760 -150 1 0 {name=p7 lab=NBIAS sim_pinnumber=7}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -40 0 1 {name=MSA l=150u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -40 0 0 {name=MSB l=150u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -40 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -40 0 1 {name=l21 sig_type=std_logic lab=VSS}
