v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wins at VDD 1.08 V} 290 190 0 0 0.2 0.2 {}
T {clamp, one threshold} 290 -10 0 0 0.2 0.2 {}
T {long and weak} 290 -210 0 0 0.2 0.2 {}
T {standing current for clamp} 690 -210 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p-400 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p-380 lab=VDDH}
C {iopin.sym} -600 -360 0 0 {name=p-360 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p-340 lab=IN}
C {opin.sym} -600 -320 0 0 {name=p-320 lab=OUT}
C {opin.sym} -600 -300 0 0 {name=p-300 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l2 sig_type=std_logic lab=INB}
C {lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=INB}
C {lab_pin.sym} 20 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l9 sig_type=std_logic lab=XA}
C {lab_pin.sym} 220 230 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l11 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 sig_type=std_logic lab=XB}
C {lab_pin.sym} 420 230 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l15 sig_type=std_logic lab=INB}
C {lab_pin.sym} 420 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MDA l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l17 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 220 30 0 0 {name=l18 sig_type=std_logic lab=XA}
C {lab_pin.sym} 180 0 0 0 {name=l19 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MDB l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l21 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 30 0 0 {name=l22 sig_type=std_logic lab=XB}
C {lab_pin.sym} 380 0 0 0 {name=l23 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPA l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l25 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 -170 0 0 {name=l26 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 180 -200 0 0 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 -200 0 0 {name=l28 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MPB l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l29 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 420 -170 0 0 {name=l30 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 -200 0 0 {name=l31 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 420 -200 0 0 {name=l32 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MKA l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l33 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 620 -170 0 0 {name=l34 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 580 -200 0 0 {name=l35 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 620 -200 0 0 {name=l36 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MKB l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l37 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 820 -170 0 0 {name=l38 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 -200 0 0 {name=l39 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 -200 0 0 {name=l40 sig_type=std_logic lab=VDDH}
