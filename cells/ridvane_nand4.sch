v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {parallel pull-ups, one on each input} 80 -360 0 0 0.2 0.2 {}
T {four in series, so 4x width} 660 -60 0 0 0.2 0.2 {}
N 20 -300 20 -250 {lab=VDD}
N 20 -220 40 -220 {lab=VDD}
N 40 -300 40 -220 {lab=VDD}
N 20 -190 20 -140 {lab=Y}
N -20 -220 -20 -60 {lab=A}
N 140 -300 140 -250 {lab=VDD}
N 140 -220 160 -220 {lab=VDD}
N 160 -300 160 -220 {lab=VDD}
N 140 -190 140 -140 {lab=Y}
N 100 -220 100 40 {lab=B}
N 260 -300 260 -250 {lab=VDD}
N 260 -220 280 -220 {lab=VDD}
N 280 -300 280 -220 {lab=VDD}
N 260 -190 260 -140 {lab=Y}
N 220 -220 220 140 {lab=C}
N 380 -300 380 -250 {lab=VDD}
N 380 -220 400 -220 {lab=VDD}
N 400 -300 400 -220 {lab=VDD}
N 380 -190 380 -140 {lab=Y}
N 340 -220 340 240 {lab=D}
N -240 -300 20 -300 {lab=VDD}
N 20 -300 40 -300 {lab=VDD}
N 40 -300 140 -300 {lab=VDD}
N 140 -300 160 -300 {lab=VDD}
N 160 -300 260 -300 {lab=VDD}
N 260 -300 280 -300 {lab=VDD}
N 280 -300 380 -300 {lab=VDD}
N 380 -300 400 -300 {lab=VDD}
N 20 -140 140 -140 {lab=Y}
N 140 -140 260 -140 {lab=Y}
N 260 -140 380 -140 {lab=Y}
N 380 -140 540 -140 {lab=Y}
N 540 -140 720 -140 {lab=Y}
N 540 -140 540 -90 {lab=Y}
N 540 -60 570 -60 {lab=VSS}
N -200 -60 -20 -60 {lab=A}
N -20 -60 500 -60 {lab=A}
N 540 -30 540 10 {lab=#net1}
N 540 40 570 40 {lab=VSS}
N -200 40 100 40 {lab=B}
N 100 40 500 40 {lab=B}
N 540 70 540 110 {lab=#net2}
N 540 140 570 140 {lab=VSS}
N -200 140 220 140 {lab=C}
N 220 140 500 140 {lab=C}
N 540 170 540 210 {lab=#net3}
N 540 240 570 240 {lab=VSS}
N -200 240 340 240 {lab=D}
N 340 240 500 240 {lab=D}
N 540 270 540 340 {lab=VSS}
N 570 -60 570 40 {lab=VSS}
N 570 40 570 140 {lab=VSS}
N 570 140 570 240 {lab=VSS}
N 570 240 570 340 {lab=VSS}
N -240 340 540 340 {lab=VSS}
N 540 340 570 340 {lab=VSS}
C {iopin.sym} -240 -300 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -240 340 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=A sim_pinnumber=3}
C {ipin.sym} -200 40 0 0 {name=p4 lab=B sim_pinnumber=4}
C {ipin.sym} -200 140 0 0 {name=p5 lab=C sim_pinnumber=5}
C {ipin.sym} -200 240 0 0 {name=p6 lab=D sim_pinnumber=6}
C {opin.sym} 720 -140 0 0 {name=p7 lab=Y sim_pinnumber=7}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MPA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -220 0 0 {name=MPB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -220 0 0 {name=MPC l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -220 0 0 {name=MPD l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -60 0 0 {name=MNA l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 40 0 0 {name=MNB l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 140 0 0 {name=MNC l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=MND l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
