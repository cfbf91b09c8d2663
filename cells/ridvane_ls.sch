v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first input inverter} 60 -300 0 0 0.2 0.2 {}
T {sinks the OUTB pull-down} 60 -90 0 0 0.2 0.2 {}
T {second input inverter} 260 -300 0 0 0.2 0.2 {}
T {sinks the OUT pull-down} 260 -90 0 0 0.2 0.2 {}
T {weak, loses to the NMOS} 960 -340 0 0 0.2 0.2 {}
T {wins down to 0.95 V, cold} 400 -180 0 0 0.2 0.2 {}
T {sources crossed, off at -VDD} 980 -120 0 0 0.2 0.2 {}
N 20 -360 20 -290 {lab=VDD}
N 20 -260 40 -260 {lab=VDD}
N 40 -360 40 -260 {lab=VDD}
N 20 -110 20 60 {lab=VSS}
N 20 -140 40 -140 {lab=VSS}
N 40 -140 40 60 {lab=VSS}
N 20 -230 20 -200 {lab=#net1}
N 20 -200 20 -170 {lab=#net1}
N -20 -260 -20 -200 {lab=IN}
N -20 -200 -20 -140 {lab=IN}
N 220 -360 220 -290 {lab=VDD}
N 220 -260 240 -260 {lab=VDD}
N 240 -360 240 -260 {lab=VDD}
N 220 -110 220 60 {lab=VSS}
N 220 -140 240 -140 {lab=VSS}
N 240 -140 240 60 {lab=VSS}
N 220 -230 220 -200 {lab=#net2}
N 220 -200 220 -170 {lab=#net2}
N 180 -260 180 -200 {lab=#net1}
N 180 -200 180 -140 {lab=#net1}
N -200 -200 -20 -200 {lab=IN}
N 20 -200 100 -200 {lab=#net1}
N 100 -200 180 -200 {lab=#net1}
N -240 -360 20 -360 {lab=VDD}
N 20 -360 40 -360 {lab=VDD}
N 40 -360 220 -360 {lab=VDD}
N 220 -360 240 -360 {lab=VDD}
N 640 -440 640 -350 {lab=VWL}
N 620 -320 640 -320 {lab=VWL}
N 620 -440 620 -320 {lab=VWL}
N 880 -440 880 -350 {lab=VWL}
N 880 -320 900 -320 {lab=VWL}
N 900 -440 900 -320 {lab=VWL}
N -240 -440 620 -440 {lab=VWL}
N 620 -440 640 -440 {lab=VWL}
N 640 -440 880 -440 {lab=VWL}
N 880 -440 900 -440 {lab=VWL}
N 680 -320 880 -250 {lab=OUTB}
N 640 -250 840 -320 {lab=OUT}
N 640 -290 640 -250 {lab=OUT}
N 640 -250 640 -230 {lab=OUT}
N 640 -230 640 -170 {lab=OUT}
N 880 -290 880 -250 {lab=OUTB}
N 880 -250 880 -200 {lab=OUTB}
N 880 -200 880 -170 {lab=OUTB}
N 640 -230 1120 -230 {lab=OUT}
N 880 -200 1120 -200 {lab=OUTB}
N 640 -140 660 -140 {lab=VSS}
N 660 -140 660 60 {lab=VSS}
N 860 -140 880 -140 {lab=VSS}
N 860 -140 860 60 {lab=VSS}
N 100 -200 100 -40 {lab=#net1}
N 100 -40 560 -40 {lab=#net1}
N 560 -70 560 -40 {lab=#net1}
N 560 -140 560 -70 {lab=#net1}
N 560 -140 600 -140 {lab=#net1}
N 880 -110 880 -70 {lab=#net1}
N 560 -70 880 -70 {lab=#net1}
N 220 -200 320 -200 {lab=#net2}
N 320 -200 320 -10 {lab=#net2}
N 320 -10 640 -10 {lab=#net2}
N 640 -10 960 -10 {lab=#net2}
N 960 -140 960 -10 {lab=#net2}
N 920 -140 960 -140 {lab=#net2}
N 640 -110 640 -10 {lab=#net2}
N -240 60 20 60 {lab=VSS}
N 20 60 40 60 {lab=VSS}
N 40 60 220 60 {lab=VSS}
N 220 60 240 60 {lab=VSS}
N 240 60 660 60 {lab=VSS}
N 660 60 860 60 {lab=VSS}
C {iopin.sym} -240 -360 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -240 -440 0 1 {name=p2 lab=VWL sim_pinnumber=2}
C {iopin.sym} -240 60 0 1 {name=p3 lab=VSS sim_pinnumber=3}
C {ipin.sym} -200 -200 0 0 {name=p4 lab=IN sim_pinnumber=4}
C {opin.sym} 1120 -230 0 0 {name=p5 lab=OUT sim_pinnumber=5}
C {opin.sym} 1120 -200 0 0 {name=p6 lab=OUTB sim_pinnumber=6}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=MN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -260 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -140 0 0 {name=MN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -140 0 0 {name=MNA l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -140 0 1 {name=MNB l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -320 0 1 {name=MPA l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -320 0 0 {name=MPB l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
