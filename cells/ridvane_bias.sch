v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator copies this device} 90 -10 0 0 0.2 0.2 {}
T {pin series resistor} 260 -10 0 0 0.2 0.2 {}
T {absorbs comparator tail kicks} 460 -10 0 0 0.2 0.2 {}
T {local VDDH decoupling} 660 -10 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p-400 lab=VDDH}
C {iopin.sym} -600 -380 0 0 {name=p-380 lab=VSS}
C {iopin.sym} -600 -360 0 0 {name=p-360 lab=IBIAS}
C {opin.sym} -600 -340 0 0 {name=p-340 lab=NBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RIN w=0.5u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 200 30 0 0 {name=l6 sig_type=std_logic lab=NBIAS}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CNB model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l7 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 400 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CDH model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
