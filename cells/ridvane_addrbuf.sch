v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE} -240 -480 0 0 0.3 0.3 {}
T {drives eight gates} 130 -330 0 0 0.2 0.2 {}
T {VDD-ABSENT DETECTOR} -240 560 0 0 0.3 0.3 {}
T {long, under 100 nA} -230 690 0 0 0.2 0.2 {}
T {holds every row while the rail is above regulation} 70 585 0 0 0.2 0.2 {}
T {long, trips near 0.8 V} 80 880 0 0 0.2 0.2 {}
T {sixteen gates and wire} 480 680 0 0 0.2 0.2 {}
N 20 -400 20 -350 {}
N 20 -320 40 -320 {}
N 40 -400 40 -320 {}
N 20 -290 20 -260 {}
N 20 -260 20 -230 {}
N -20 -320 -20 -260 {}
N -20 -260 -20 -200 {}
N -200 -260 -20 -260 {}
N 20 -170 20 -120 {}
N 20 -200 40 -200 {}
N 40 -200 40 -120 {}
N 20 -120 40 -120 {}
N 40 -120 740 -120 {}
N 20 -260 200 -260 {}
N 200 -260 200 -30 {}
N 200 -30 200 130 {}
N 200 130 200 290 {}
N 200 290 200 450 {}
N 200 -30 250 -30 {}
N -200 -10 250 -10 {}
N 550 -10 600 -10 {}
N 550 10 600 10 {}
N 550 -30 720 -30 {}
N 550 30 740 30 {}
N 200 130 250 130 {}
N -200 150 250 150 {}
N 550 150 600 150 {}
N 550 170 600 170 {}
N 550 130 720 130 {}
N 550 190 740 190 {}
N 200 290 250 290 {}
N -200 310 250 310 {}
N 550 310 600 310 {}
N 550 330 600 330 {}
N 550 290 720 290 {}
N 550 350 740 350 {}
N 200 450 250 450 {}
N -200 470 250 470 {}
N 550 470 600 470 {}
N 550 490 600 490 {}
N 550 450 720 450 {}
N 550 510 740 510 {}
N -300 -400 20 -400 {}
N 20 -400 40 -400 {}
N 40 -400 720 -400 {}
N 720 -400 720 -30 {}
N 720 -30 720 130 {}
N 720 130 720 290 {}
N 720 290 720 450 {}
N 740 -120 740 30 {}
N 740 30 740 190 {}
N 740 190 740 350 {}
N 740 350 740 510 {}
N 740 510 740 920 {}
N 20 640 20 690 {}
N 20 720 40 720 {}
N 40 640 40 720 {}
N 20 750 20 780 {}
N 20 780 20 810 {}
N 20 870 20 920 {}
N 20 840 40 840 {}
N 40 840 40 920 {}
N -20 720 -20 780 {}
N -20 780 -20 840 {}
N -300 -400 -300 780 {}
N -300 780 -20 780 {}
N 220 640 220 690 {}
N 220 720 240 720 {}
N 240 640 240 720 {}
N 220 870 220 920 {}
N 220 840 240 840 {}
N 240 840 240 920 {}
N 220 750 220 780 {}
N 220 780 220 810 {}
N 180 720 180 780 {}
N 180 780 180 840 {}
N 20 780 120 780 {}
N 120 780 180 780 {}
N 120 640 120 690 {}
N 120 720 140 720 {}
N 140 640 140 720 {}
N 120 750 120 780 {}
N -200 560 60 560 {}
N 60 560 60 720 {}
N 60 720 80 720 {}
N 420 640 420 690 {}
N 420 720 440 720 {}
N 440 640 440 720 {}
N 420 870 420 920 {}
N 420 840 440 840 {}
N 440 840 440 920 {}
N 420 750 420 780 {}
N 420 780 420 810 {}
N 380 720 380 780 {}
N 380 780 380 840 {}
N 220 780 380 780 {}
N 420 780 600 780 {}
N -340 640 20 640 {}
N 20 640 40 640 {}
N 40 640 120 640 {}
N 120 640 140 640 {}
N 140 640 220 640 {}
N 220 640 240 640 {}
N 240 640 420 640 {}
N 420 640 440 640 {}
N -340 920 20 920 {}
N 20 920 40 920 {}
N 40 920 220 920 {}
N 220 920 240 920 {}
N 240 920 420 920 {}
N 420 920 440 920 {}
N 440 920 740 920 {}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -340 640 0 1 {name=p2 lab=VWL sim_pinnumber=2}
C {iopin.sym} -340 920 0 1 {name=p3 lab=VSS sim_pinnumber=3}
C {ipin.sym} -200 -10 0 0 {name=p4 lab=A0 sim_pinnumber=4}
C {ipin.sym} -200 150 0 0 {name=p5 lab=A1 sim_pinnumber=5}
C {ipin.sym} -200 310 0 0 {name=p6 lab=A2 sim_pinnumber=6}
C {ipin.sym} -200 470 0 0 {name=p7 lab=A3 sim_pinnumber=7}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=EN sim_pinnumber=8}
C {opin.sym} 600 -10 0 0 {name=p9 lab=A0T sim_pinnumber=9}
C {opin.sym} 600 10 0 0 {name=p10 lab=A0C sim_pinnumber=10}
C {opin.sym} 600 150 0 0 {name=p11 lab=A1T sim_pinnumber=11}
C {opin.sym} 600 170 0 0 {name=p12 lab=A1C sim_pinnumber=12}
C {opin.sym} 600 310 0 0 {name=p13 lab=A2T sim_pinnumber=13}
C {opin.sym} 600 330 0 0 {name=p14 lab=A2C sim_pinnumber=14}
C {opin.sym} 600 470 0 0 {name=p15 lab=A3T sim_pinnumber=15}
C {opin.sym} 600 490 0 0 {name=p16 lab=A3C sim_pinnumber=16}
C {opin.sym} 600 780 0 0 {name=p17 lab=HOLD sim_pinnumber=17}
C {ipin.sym} -200 560 0 0 {name=p18 lab=RAILOK sim_pinnumber=18}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MPEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ridvane_addrbit.sym} 400 0 0 0 {name=xbit0}
C {ridvane_addrbit.sym} 400 160 0 0 {name=xbit1}
C {ridvane_addrbit.sym} 400 320 0 0 {name=xbit2}
C {ridvane_addrbit.sym} 400 480 0 0 {name=xbit3}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=MNDET l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=MPDET l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 720 0 0 {name=MPOV l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 720 0 0 {name=MPH1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 840 0 0 {name=MNH1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 720 0 0 {name=MPH2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 840 0 0 {name=MNH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 230 10 250 10 {}
C {lab_pin.sym} 230 10 0 0 {name=l1 sig_type=std_logic lab=EN}
N 230 170 250 170 {}
C {lab_pin.sym} 230 170 0 0 {name=l2 sig_type=std_logic lab=EN}
N 230 330 250 330 {}
C {lab_pin.sym} 230 330 0 0 {name=l3 sig_type=std_logic lab=EN}
N 230 490 250 490 {}
C {lab_pin.sym} 230 490 0 0 {name=l4 sig_type=std_logic lab=EN}
