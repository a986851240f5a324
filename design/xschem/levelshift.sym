v {xschem version=3.4.7 file_version=1.2
* Written by bados schematic levelshift. Run it again rather than edit this file.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -80 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vdd dir=inout sim_pinnumber=1}
T {vdd} 75 -66 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vddh dir=inout sim_pinnumber=2}
T {vddh} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vss dir=inout sim_pinnumber=3}
T {vss} 75 -26 0 1 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=in dir=in sim_pinnumber=4}
T {in} -75 -66 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout sim_pinnumber=5}
T {out} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=outb dir=inout sim_pinnumber=6}
T {outb} 75 14 0 1 0.2 0.2 {}
T {@symname} -80 -110 0 0 0.3 0.3 {}
T {@name} 80 -110 0 1 0.2 0.2 {}
