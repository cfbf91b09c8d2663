v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two bias units, 10 uA} 90 -10 0 0 0.2 0.2 {}
T {VREF side drives OUT} 90 -210 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p-400 lab=VDDH}
C {iopin.sym} -600 -380 0 0 {name=p-380 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p-360 lab=NBIAS}
C {ipin.sym} -600 -340 0 0 {name=p-340 lab=VREF}
C {ipin.sym} -600 -320 0 0 {name=p-320 lab=FB}
C {opin.sym} -600 -300 0 0 {name=p-300 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MT l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 -170 0 0 {name=l6 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 -200 0 0 {name=l7 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=M2 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l9 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 220 -170 0 0 {name=l10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 -200 0 0 {name=l11 sig_type=std_logic lab=FB}
C {lab_pin.sym} 220 -200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l13 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 -370 0 0 {name=l14 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 180 -400 0 0 {name=l15 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 220 -400 0 0 {name=l16 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l17 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 20 -370 0 0 {name=l18 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 -400 0 0 {name=l19 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 20 -400 0 0 {name=l20 sig_type=std_logic lab=VDDH}
