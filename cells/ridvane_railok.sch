v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror load on the rail} 60 -345 0 0 0.2 0.2 {}
T {switches high on the soft comparator output} 300 -100 0 0 0.2 0.2 {}
T {weak, so the rows are released slowly} 590 -300 0 0 0.2 0.2 {}
T {gate capacitor, release near 1 us} 730 -20 0 0 0.2 0.2 {}
T {three times MF, so OK falls 30 to 50 mV above VREF} -230 -190 0 0 0.2 0.2 {}
T {a quarter of the bias diode, near 1.2 uA} 160 10 0 0 0.2 0.2 {}
T {about 65 kOhm: keeps the gate of MF off FB, where it cost 1.3 dB of gain margin} 90 -50 0 0 0.2 0.2 {}
N -280 -360 20 -360 {lab=VWL}
N 20 -360 40 -360 {lab=VWL}
N 40 -360 260 -360 {lab=VWL}
N 260 -360 280 -360 {lab=VWL}
N 280 -360 380 -360 {lab=VWL}
N 380 -360 400 -360 {lab=VWL}
N 400 -360 560 -360 {lab=VWL}
N 560 -360 580 -360 {lab=VWL}
N 20 -360 20 -290 {lab=VWL}
N 20 -260 40 -260 {lab=VWL}
N 40 -360 40 -260 {lab=VWL}
N 260 -360 260 -290 {lab=VWL}
N 260 -260 280 -260 {lab=VWL}
N 280 -360 280 -260 {lab=VWL}
N 20 -230 20 -200 {lab=#net1}
N 20 -200 20 -170 {lab=#net1}
N -20 -260 -20 -200 {lab=#net1}
N -20 -200 20 -200 {lab=#net1}
N 20 -200 200 -200 {lab=#net1}
N 200 -260 200 -200 {lab=#net1}
N 200 -260 220 -260 {lab=#net1}
N 260 -230 260 -200 {lab=#net3}
N 260 -200 260 -170 {lab=#net3}
N 260 -200 340 -200 {lab=#net3}
N 340 -260 340 -200 {lab=#net3}
N 340 -200 340 -140 {lab=#net3}
N 380 -360 380 -290 {lab=VWL}
N 380 -260 400 -260 {lab=VWL}
N 400 -360 400 -260 {lab=VWL}
N 380 -110 380 60 {lab=VSS}
N 380 -140 400 -140 {lab=VSS}
N 400 -140 400 60 {lab=VSS}
N 380 -230 380 -200 {lab=#net4}
N 380 -200 380 -170 {lab=#net4}
N 380 -200 520 -200 {lab=#net4}
N 520 -260 520 -200 {lab=#net4}
N 520 -200 520 -140 {lab=#net4}
N 560 -360 560 -290 {lab=VWL}
N 560 -260 580 -260 {lab=VWL}
N 580 -360 580 -260 {lab=VWL}
N 560 -110 560 60 {lab=VSS}
N 560 -140 580 -140 {lab=VSS}
N 580 -140 580 60 {lab=VSS}
N 560 -230 560 -200 {lab=OK}
N 560 -200 560 -170 {lab=OK}
N 560 -200 640 -200 {lab=OK}
N 640 -200 760 -200 {lab=OK}
N 640 -200 640 -60 {lab=OK}
N 640 -60 660 -60 {lab=OK}
N 700 -90 720 -90 {lab=VSS}
N 700 -60 720 -60 {lab=VSS}
N 720 -90 720 -60 {lab=VSS}
N 720 -60 720 60 {lab=VSS}
N 700 -30 700 60 {lab=VSS}
N -240 -140 -20 -140 {lab=VREF}
N -240 -80 200 -80 {lab=FB}
N 200 -140 220 -140 {lab=#net5}
N 20 -110 20 -60 {lab=#net2}
N 260 -110 260 -60 {lab=#net2}
N 20 -60 120 -60 {lab=#net2}
N 120 -60 260 -60 {lab=#net2}
N 120 -60 120 -30 {lab=#net2}
N -240 0 80 0 {lab=NBIAS}
N -280 60 120 60 {lab=VSS}
N 120 60 140 60 {lab=VSS}
N 140 60 380 60 {lab=VSS}
N 380 60 400 60 {lab=VSS}
N 400 60 560 60 {lab=VSS}
N 560 60 580 60 {lab=VSS}
N 580 60 700 60 {lab=VSS}
N 700 60 720 60 {lab=VSS}
N 120 30 120 60 {lab=VSS}
N 120 0 140 0 {lab=VSS}
N 140 0 140 60 {lab=VSS}
C {iopin.sym} -280 -360 0 1 {name=p1 lab=VWL sim_pinnumber=1}
C {iopin.sym} -280 60 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -240 0 0 0 {name=p3 lab=NBIAS sim_pinnumber=3}
C {ipin.sym} -240 -140 0 0 {name=p4 lab=VREF sim_pinnumber=4}
C {ipin.sym} -240 -80 0 0 {name=p5 lab=FB sim_pinnumber=5}
C {opin.sym} 760 -200 0 0 {name=p6 lab=OK sim_pinnumber=6}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=MD l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -260 0 0 {name=MM l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -140 0 0 {name=MR l=4u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 200 -110 0 0 {name=RF w=0.5u l=23u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -140 0 0 {name=MF l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MT l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -260 0 0 {name=MI1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -140 0 0 {name=MI1N l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -260 0 0 {name=MI2P l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -140 0 0 {name=MI2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -60 0 0 {name=MCAP l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -140 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -140 0 1 {name=l2 sig_type=std_logic lab=VSS}
