v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -72 -6 0 0 0.3 0.3 {}
T {@name} 135 -132 0 0 0.2 0.2 {}
P 4 5 130 -120 -130 -120 -130 120 130 120 130 -120 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=T4 dir=in sim_pinnumber=15}
L 4 -150 -110 -130 -110 {}
T {T4} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=T4B dir=in sim_pinnumber=16}
L 4 -150 -90 -130 -90 {}
T {T4B} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=T3 dir=in sim_pinnumber=13}
L 4 -150 -70 -130 -70 {}
T {T3} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=T3B dir=in sim_pinnumber=14}
L 4 -150 -50 -130 -50 {}
T {T3B} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=T2 dir=in sim_pinnumber=11}
L 4 -150 -30 -130 -30 {}
T {T2} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=T2B dir=in sim_pinnumber=12}
L 4 -150 -10 -130 -10 {}
T {T2B} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=T1 dir=in sim_pinnumber=9}
L 4 -150 10 -130 10 {}
T {T1} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=T1B dir=in sim_pinnumber=10}
L 4 -150 30 -130 30 {}
T {T1B} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=T0 dir=in sim_pinnumber=7}
L 4 -150 50 -130 50 {}
T {T0} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=T0B dir=in sim_pinnumber=8}
L 4 -150 70 -130 70 {}
T {T0B} -125 66 0 0 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=VDDH dir=inout sim_pinnumber=1}
L 7 130 -110 150 -110 {}
T {VDDH} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=STR dir=inout sim_pinnumber=5}
L 7 130 -90 150 -90 {}
T {STR} 125 -94 0 1 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=GATE dir=in sim_pinnumber=3}
L 4 -150 90 -130 90 {}
T {GATE} -125 86 0 0 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=VWL dir=inout sim_pinnumber=4}
L 7 130 -70 150 -70 {}
T {VWL} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=FB dir=out sim_pinnumber=6}
L 4 130 -50 150 -50 {}
T {FB} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=VSS dir=inout sim_pinnumber=2}
L 7 130 -30 150 -30 {}
T {VSS} 125 -34 0 1 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=NBIAS dir=in sim_pinnumber=17}
L 4 -150 110 -130 110 {}
T {NBIAS} -125 106 0 0 0.2 0.2 {}
