v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {only deselects} 90 -310 0 0 0.2 0.2 {}
T {drives the output gate down} 90 -110 0 0 0.2 0.2 {}
T {near 500 ohm on 0.65 pF} 290 -310 0 0 0.2 0.2 {}
T {holds off the neighbour glitch} 290 -110 0 0 0.2 0.2 {}
T {beats the shifter PMOS} 490 -110 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p-400 lab=VWL}
C {iopin.sym} -600 -380 0 0 {name=p-380 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p-360 lab=IN}
C {ipin.sym} -600 -340 0 0 {name=p-340 lab=HOLD}
C {opin.sym} -600 -320 0 0 {name=p-320 lab=WL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 20 -270 0 0 {name=l2 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=VWL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 -70 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -100 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -100 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MP2 l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l9 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 220 -270 0 0 {name=l10 sig_type=std_logic lab=WL}
C {lab_pin.sym} 180 -300 0 0 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 -300 0 0 {name=l12 sig_type=std_logic lab=VWL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MN2 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l13 sig_type=std_logic lab=WL}
C {lab_pin.sym} 220 -70 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -100 0 0 {name=l15 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 -100 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MNH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l17 sig_type=std_logic lab=IN}
C {lab_pin.sym} 420 -70 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -100 0 0 {name=l19 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 420 -100 0 0 {name=l20 sig_type=std_logic lab=VSS}
