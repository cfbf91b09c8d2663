v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDDH}
C {lab_pin.sym} -200 0 0 0 {name=l1 sig_type=std_logic lab=VDDH}
C {iopin.sym} -400 20 0 0 {name=p20 lab=VSS}
C {lab_pin.sym} -200 20 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p40 lab=NBIAS}
C {lab_pin.sym} -200 40 0 0 {name=l3 sig_type=std_logic lab=NBIAS}
C {ipin.sym} -400 60 0 0 {name=p60 lab=VREF}
C {lab_pin.sym} -200 60 0 0 {name=l4 sig_type=std_logic lab=VREF}
C {ipin.sym} -400 80 0 0 {name=p80 lab=FB}
C {lab_pin.sym} -200 80 0 0 {name=l5 sig_type=std_logic lab=FB}
C {opin.sym} -400 100 0 0 {name=p100 lab=OUT}
C {lab_pin.sym} -200 100 0 0 {name=l6 sig_type=std_logic lab=OUT}
