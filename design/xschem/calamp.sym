v {xschem version=3.4.7 file_version=1.2
* Written by bados schematic calamp. Run it again rather than edit this file.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -100 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=vddh dir=inout sim_pinnumber=1}
T {vddh} 75 -86 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vdd dir=inout sim_pinnumber=2}
T {vdd} 75 -66 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vss dir=inout sim_pinnumber=3}
T {vss} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ibias dir=inout sim_pinnumber=4}
T {ibias} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vcm dir=inout sim_pinnumber=5}
T {vcm} 75 -6 0 1 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inp dir=in sim_pinnumber=6}
T {inp} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inm dir=in sim_pinnumber=7}
T {inm} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=cal_en dir=in sim_pinnumber=8}
T {cal_en} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=cal_rst dir=in sim_pinnumber=9}
T {cal_rst} -75 -26 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=ctrlp dir=inout sim_pinnumber=10}
T {ctrlp} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=ctrlm dir=inout sim_pinnumber=11}
T {ctrlm} 75 34 0 1 0.2 0.2 {}
T {@symname} -80 -130 0 0 0.3 0.3 {}
T {@name} 80 -130 0 1 0.2 0.2 {}
