v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {lab_pin.sym} -200 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 20 0 0 {name=p20 lab=VWL}
C {lab_pin.sym} -200 20 0 0 {name=l2 sig_type=std_logic lab=VWL}
C {iopin.sym} -400 40 0 0 {name=p40 lab=VSS}
C {lab_pin.sym} -200 40 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p60 lab=A0}
C {lab_pin.sym} -200 60 0 0 {name=l4 sig_type=std_logic lab=A0}
C {ipin.sym} -400 80 0 0 {name=p80 lab=A1}
C {lab_pin.sym} -200 80 0 0 {name=l5 sig_type=std_logic lab=A1}
C {ipin.sym} -400 100 0 0 {name=p100 lab=A2}
C {lab_pin.sym} -200 100 0 0 {name=l6 sig_type=std_logic lab=A2}
C {ipin.sym} -400 120 0 0 {name=p120 lab=A3}
C {lab_pin.sym} -200 120 0 0 {name=l7 sig_type=std_logic lab=A3}
C {ipin.sym} -400 140 0 0 {name=p140 lab=EN}
C {lab_pin.sym} -200 140 0 0 {name=l8 sig_type=std_logic lab=EN}
C {opin.sym} -400 160 0 0 {name=p160 lab=A0T}
C {lab_pin.sym} -200 160 0 0 {name=l9 sig_type=std_logic lab=A0T}
C {opin.sym} -400 180 0 0 {name=p180 lab=A0C}
C {lab_pin.sym} -200 180 0 0 {name=l10 sig_type=std_logic lab=A0C}
C {opin.sym} -400 200 0 0 {name=p200 lab=A1T}
C {lab_pin.sym} -200 200 0 0 {name=l11 sig_type=std_logic lab=A1T}
C {opin.sym} -400 220 0 0 {name=p220 lab=A1C}
C {lab_pin.sym} -200 220 0 0 {name=l12 sig_type=std_logic lab=A1C}
C {opin.sym} -400 240 0 0 {name=p240 lab=A2T}
C {lab_pin.sym} -200 240 0 0 {name=l13 sig_type=std_logic lab=A2T}
C {opin.sym} -400 260 0 0 {name=p260 lab=A2C}
C {lab_pin.sym} -200 260 0 0 {name=l14 sig_type=std_logic lab=A2C}
C {opin.sym} -400 280 0 0 {name=p280 lab=A3T}
C {lab_pin.sym} -200 280 0 0 {name=l15 sig_type=std_logic lab=A3T}
C {opin.sym} -400 300 0 0 {name=p300 lab=A3C}
C {lab_pin.sym} -200 300 0 0 {name=l16 sig_type=std_logic lab=A3C}
C {opin.sym} -400 320 0 0 {name=p320 lab=HOLD}
C {lab_pin.sym} -200 320 0 0 {name=l17 sig_type=std_logic lab=HOLD}
