v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first input inverter} 90 -310 0 0 0.2 0.2 {}
T {sinks the OUTB pull-down} 90 -110 0 0 0.2 0.2 {}
T {second input inverter} 290 -310 0 0 0.2 0.2 {}
T {sinks the OUT pull-down} 290 -110 0 0 0.2 0.2 {}
T {wins down to 0.95 V, cold} 490 -110 0 0 0.2 0.2 {}
T {sources crossed, off at -VDD} 690 -110 0 0 0.2 0.2 {}
T {weak, loses to the NMOS} 490 -310 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p-400 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p-380 lab=VWL}
C {iopin.sym} -600 -360 0 0 {name=p-360 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p-340 lab=IN}
C {opin.sym} -600 -320 0 0 {name=p-320 lab=OUT}
C {opin.sym} -600 -300 0 0 {name=p-300 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -270 0 0 {name=l2 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 -70 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -100 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -100 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -270 0 0 {name=l10 sig_type=std_logic lab=N2}
C {lab_pin.sym} 180 -300 0 0 {name=l11 sig_type=std_logic lab=N1}
C {lab_pin.sym} 220 -300 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l13 sig_type=std_logic lab=N2}
C {lab_pin.sym} 220 -70 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -100 0 0 {name=l15 sig_type=std_logic lab=N1}
C {lab_pin.sym} 220 -100 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MNA l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 -70 0 0 {name=l18 sig_type=std_logic lab=N2}
C {lab_pin.sym} 380 -100 0 0 {name=l19 sig_type=std_logic lab=N1}
C {lab_pin.sym} 420 -100 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MNB l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l21 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 620 -70 0 0 {name=l22 sig_type=std_logic lab=N1}
C {lab_pin.sym} 580 -100 0 0 {name=l23 sig_type=std_logic lab=N2}
C {lab_pin.sym} 620 -100 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MPA l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l25 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 420 -270 0 0 {name=l26 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 -300 0 0 {name=l27 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 420 -300 0 0 {name=l28 sig_type=std_logic lab=VWL}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MPB l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l29 sig_type=std_logic lab=VWL}
C {lab_pin.sym} 620 -270 0 0 {name=l30 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 580 -300 0 0 {name=l31 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 -300 0 0 {name=l32 sig_type=std_logic lab=VWL}
