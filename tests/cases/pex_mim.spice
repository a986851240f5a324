* A merged extraction with MIM capacitors in Magic's form, written for the pex tests
.subckt calamp_small inp inm tail out vddh vss
X0 a_2410_880# inp tail vddh sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1.2 M=4
X1 out inm tail vddh sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1.2 M=4
X2 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 a_2410_880# a_2410_880# vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16
+ ps=8.58 w=4 l=2 M=2
X4 a_2410_880# vss sky130_fd_pr__cap_mim_m3_1 l=8 w=12.5
X5 out a_2410_880# vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2 M=2
X6 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10 $ **FLOATING
C0 out vss 17.4f
C1 a_2410_880# vss 8.37f
.ends
