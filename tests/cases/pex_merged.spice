* A merged extraction in Magic's form, written for the pex tests
.subckt small vss vdd in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=0.5 M=4
X1 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56
+ ps=4.28 w=4 l=0.15
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=0 ps=0 w=8 l=0.5 M=2
C0 out vss 1.25f
C1 in vss 0.5f $ **FLOATING
.ends
