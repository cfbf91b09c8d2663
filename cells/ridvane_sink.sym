v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -72 -6 0 0 0.3 0.3 {}
T {@name} 135 -42 0 0 0.2 0.2 {}
P 4 5 130 -50 -130 -50 -130 50 130 50 130 -50 {}
B 5 147.5 -22.5 152.5 -17.5 {name=VWL dir=inout sim_pinnumber=2}
L 7 130 -20 150 -20 {}
T {VWL} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=VDDH dir=inout sim_pinnumber=1}
L 7 130 0 150 0 {}
T {VDDH} 125 -4 0 1 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=OFFB dir=in sim_pinnumber=6}
L 4 -150 -20 -130 -20 {}
T {OFFB} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=NBIAS dir=in sim_pinnumber=4}
L 4 -150 0 -130 0 {}
T {NBIAS} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=OFF dir=in sim_pinnumber=5}
L 4 -150 20 -130 20 {}
T {OFF} -125 16 0 0 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=VSS dir=inout sim_pinnumber=3}
L 7 130 20 150 20 {}
T {VSS} 125 16 0 1 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=FB dir=in sim_pinnumber=7}
L 4 -150 40 -130 40 {}
T {FB} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VREF dir=in sim_pinnumber=8}
L 4 -150 -40 -130 -40 {}
T {VREF} -125 -44 0 0 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=VHOLD dir=inout sim_pinnumber=9}
L 7 130 40 150 40 {}
T {VHOLD} 125 36 0 1 0.2 0.2 {}
