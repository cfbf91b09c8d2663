v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {only deselects} 70 -320 0 0 0.2 0.2 {}
T {drives the output gate down} 70 -80 0 0 0.2 0.2 {}
T {near 500 ohm on 0.65 pF} 310 -320 0 0 0.2 0.2 {}
T {holds off the neighbour glitch} 310 -80 0 0 0.2 0.2 {}
T {beats the shifter PMOS} -230 0 0 0 0.2 0.2 {}
N 20 -360 20 -290 {lab=VWL}
N 20 -260 40 -260 {lab=VWL}
N 40 -360 40 -260 {lab=VWL}
N 20 -110 20 60 {lab=VSS}
N 20 -140 40 -140 {lab=VSS}
N 40 -140 40 60 {lab=VSS}
N 20 -230 20 -200 {lab=#net1}
N 20 -200 20 -170 {lab=#net1}
N -20 -260 -20 -200 {lab=IN}
N -20 -200 -20 -140 {lab=IN}
N 260 -360 260 -290 {lab=VWL}
N 260 -260 280 -260 {lab=VWL}
N 280 -360 280 -260 {lab=VWL}
N 260 -110 260 60 {lab=VSS}
N 260 -140 280 -140 {lab=VSS}
N 280 -140 280 60 {lab=VSS}
N 260 -230 260 -200 {lab=WL}
N 260 -200 260 -170 {lab=WL}
N 220 -260 220 -200 {lab=#net1}
N 220 -200 220 -140 {lab=#net1}
N -240 -200 -120 -200 {lab=IN}
N -120 -200 -20 -200 {lab=IN}
N 20 -200 220 -200 {lab=#net1}
N 260 -200 480 -200 {lab=WL}
N -120 -200 -120 -90 {lab=IN}
N -240 -60 -160 -60 {lab=HOLD}
N -120 -30 -120 60 {lab=VSS}
N -120 -60 -100 -60 {lab=VSS}
N -100 -60 -100 60 {lab=VSS}
N -280 -360 20 -360 {lab=VWL}
N 20 -360 40 -360 {lab=VWL}
N 40 -360 260 -360 {lab=VWL}
N 260 -360 280 -360 {lab=VWL}
N -280 60 -120 60 {lab=VSS}
N -120 60 -100 60 {lab=VSS}
N -100 60 20 60 {lab=VSS}
N 20 60 40 60 {lab=VSS}
N 40 60 260 60 {lab=VSS}
N 260 60 280 60 {lab=VSS}
C {iopin.sym} -280 -360 0 1 {name=p1 lab=VWL sim_pinnumber=1}
C {iopin.sym} -280 60 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -240 -200 0 0 {name=p3 lab=IN sim_pinnumber=3}
C {ipin.sym} -240 -60 0 0 {name=p4 lab=HOLD sim_pinnumber=4}
C {opin.sym} 480 -200 0 0 {name=p5 lab=WL sim_pinnumber=5}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -140 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -260 0 0 {name=MP2 l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -140 0 0 {name=MN2 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 -60 0 0 {name=MNH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
