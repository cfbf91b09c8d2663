v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT PAIR AND TAIL} -200 -560 0 0 0.3 0.3 {}
T {MINN has one finger more than MINP, so the trip point sits half an LSB (7.75 mV) above INN.
The pair runs close to weak inversion, where that offset follows kT/q and hardly moves with process.} -200 -520 0 0 0.2 0.2 {}
T {five 8u fingers, near weak inversion} 90 -410 0 0 0.2 0.2 {}
T {six fingers, trips 7.75 mV high} 290 -410 0 0 0.2 0.2 {}
T {copy of bias diode} 490 -410 0 0 0.2 0.2 {}
T {wide, little drop} 690 -410 0 0 0.2 0.2 {}
T {LOADS AND MIRRORS ON VDDH} -200 -260 0 0 0.3 0.3 {}
T {large area for matching} 90 -110 0 0 0.2 0.2 {}
T {DOWN-SHIFT TO VDD} -200 40 0 0 0.3 0.3 {}
T {Both branch currents are mirrored to VSS before they reach the VDD side, so no node that swings
from VSS to VDDH drives an hv gate.} -200 80 0 0 0.2 0.2 {}
T {large area for matching} 90 190 0 0 0.2 0.2 {}
T {large area for matching} 890 190 0 0 0.2 0.2 {}
T {OUTPUT AND DISABLE} -200 340 0 0 0.3 0.3 {}
T {OUT pulses high for about 250 ns after EN rises, because the pull-down path is one mirror shorter
than the pull-up path. Ignore OUT until 1 us after enable.} -200 380 0 0 0.2 0.2 {}
T {parks cmp high when off} 90 490 0 0 0.2 0.2 {}
T {long, limits crowbar} 290 490 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p-400 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p-380 lab=VDDH}
C {iopin.sym} -600 -360 0 0 {name=p-360 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p-340 lab=NBIAS}
C {ipin.sym} -600 -320 0 0 {name=p-320 lab=INP}
C {ipin.sym} -600 -300 0 0 {name=p-300 lab=INN}
C {ipin.sym} -600 -280 0 0 {name=p-280 lab=EN}
C {opin.sym} -600 -260 0 0 {name=p-260 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MINP l=1.7u w=40u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=inl}
C {lab_pin.sym} 20 -370 0 0 {name=l2 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -400 0 0 {name=MINN l=1.7u w=48u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l5 sig_type=std_logic lab=inr}
C {lab_pin.sym} 220 -370 0 0 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 -400 0 0 {name=l7 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 -400 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=MTAIL l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -370 0 0 {name=l10 sig_type=std_logic lab=tails}
C {lab_pin.sym} 380 -400 0 0 {name=l11 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 420 -400 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MENT l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l13 sig_type=std_logic lab=tails}
C {lab_pin.sym} 620 -370 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -400 0 0 {name=l15 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 -400 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MLDL l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l17 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 20 -70 0 0 {name=l18 sig_type=std_logic lab=inl}
C {lab_pin.sym} -20 -100 0 0 {name=l19 sig_type=std_logic lab=inl}
C {lab_pin.sym} 20 -100 0 0 {name=l20 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MLDR l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l21 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 -70 0 0 {name=l22 sig_type=std_logic lab=inr}
C {lab_pin.sym} 180 -100 0 0 {name=l23 sig_type=std_logic lab=inr}
C {lab_pin.sym} 220 -100 0 0 {name=l24 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MMRL l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l25 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 420 -70 0 0 {name=l26 sig_type=std_logic lab=dnl}
C {lab_pin.sym} 380 -100 0 0 {name=l27 sig_type=std_logic lab=inl}
C {lab_pin.sym} 420 -100 0 0 {name=l28 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MMRR l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l29 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 620 -70 0 0 {name=l30 sig_type=std_logic lab=dnr}
C {lab_pin.sym} 580 -100 0 0 {name=l31 sig_type=std_logic lab=inr}
C {lab_pin.sym} 620 -100 0 0 {name=l32 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MDNL l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 sig_type=std_logic lab=dnl}
C {lab_pin.sym} 20 230 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l35 sig_type=std_logic lab=dnl}
C {lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MSNL l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l37 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 220 230 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l39 sig_type=std_logic lab=dnl}
C {lab_pin.sym} 220 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MDNR l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l41 sig_type=std_logic lab=dnr}
C {lab_pin.sym} 420 230 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l43 sig_type=std_logic lab=dnr}
C {lab_pin.sym} 420 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MSNR l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l45 sig_type=std_logic lab=upd}
C {lab_pin.sym} 620 230 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l47 sig_type=std_logic lab=dnr}
C {lab_pin.sym} 620 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MUPD l=4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 230 0 0 {name=l50 sig_type=std_logic lab=upd}
C {lab_pin.sym} 780 200 0 0 {name=l51 sig_type=std_logic lab=upd}
C {lab_pin.sym} 820 200 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MUPM l=4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 230 0 0 {name=l54 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 980 200 0 0 {name=l55 sig_type=std_logic lab=upd}
C {lab_pin.sym} 1020 200 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MHOLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 530 0 0 {name=l58 sig_type=std_logic lab=cmp}
C {lab_pin.sym} -20 500 0 0 {name=l59 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 500 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MI1P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 530 0 0 {name=l62 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 180 500 0 0 {name=l63 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 220 500 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MI1N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l65 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 220 630 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l67 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 220 600 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 530 0 0 {name=l70 sig_type=std_logic lab=cmpr}
C {lab_pin.sym} 380 500 0 0 {name=l71 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 420 500 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l73 sig_type=std_logic lab=cmpr}
C {lab_pin.sym} 420 630 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l75 sig_type=std_logic lab=cmpb}
C {lab_pin.sym} 420 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MI3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 530 0 0 {name=l78 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 500 0 0 {name=l79 sig_type=std_logic lab=cmpr}
C {lab_pin.sym} 620 500 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MI3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l81 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 630 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l83 sig_type=std_logic lab=cmpr}
C {lab_pin.sym} 620 600 0 0 {name=l84 sig_type=std_logic lab=VSS}
