v {xschem version=3.4.7 file_version=1.2
* Written by bados schematic holdbuffer. Run it again rather than edit this file.
}
G {}
K {}
V {}
S {}
E {}
T {holdbuffer} 0 -200 0 0 0.6 0.6 {}
T {ports} -40 -80 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vddh sim_pinnumber=1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} 0 80 0 0 {name=p3 lab=pbias sim_pinnumber=3}
C {ipin.sym} 0 120 0 0 {name=p4 lab=in sim_pinnumber=4}
C {iopin.sym} 0 160 0 0 {name=p5 lab=out sim_pinnumber=5}
T {pair} 340 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MBA
L=1
W=40
nf=5
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 420 30 420 50 {lab=bd}
C {lab_pin.sym} 420 50 0 1 {name=l1 lab=bd}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=in}
N 420 -30 420 -50 {lab=bt}
C {lab_pin.sym} 420 -50 0 1 {name=l3 lab=bt}
N 420 0 530 0 {lab=bt}
C {lab_pin.sym} 530 0 0 1 {name=l4 lab=bt}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 160 0 0 {name=MBB
L=1
W=40
nf=5
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 420 190 420 210 {lab=out}
C {lab_pin.sym} 420 210 0 1 {name=l5 lab=out}
C {lab_pin.sym} 380 160 0 0 {name=l6 lab=out}
N 420 130 420 110 {lab=bt}
C {lab_pin.sym} 420 110 0 1 {name=l7 lab=bt}
N 420 160 530 160 {lab=bt}
C {lab_pin.sym} 530 160 0 1 {name=l8 lab=bt}
T {mirror} 820 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 0 0 0 {name=MBN
L=2
W=16
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 900 -30 900 -50 {lab=bd}
C {lab_pin.sym} 900 -50 0 1 {name=l9 lab=bd}
C {lab_pin.sym} 860 0 0 0 {name=l10 lab=bd}
N 900 30 900 50 {lab=vss}
C {lab_pin.sym} 900 50 0 1 {name=l11 lab=vss}
N 900 0 1010 0 {lab=vss}
C {lab_pin.sym} 1010 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 160 0 0 {name=MBO
L=2
W=16
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 900 130 900 110 {lab=out}
C {lab_pin.sym} 900 110 0 1 {name=l13 lab=out}
C {lab_pin.sym} 860 160 0 0 {name=l14 lab=bd}
N 900 190 900 210 {lab=vss}
C {lab_pin.sym} 900 210 0 1 {name=l15 lab=vss}
N 900 160 1010 160 {lab=vss}
C {lab_pin.sym} 1010 160 0 1 {name=l16 lab=vss}
T {no group} 1300 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 0 0 0 {name=MBT
L=4
W=64
nf=32
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1380 30 1380 50 {lab=bt}
C {lab_pin.sym} 1380 50 0 1 {name=l17 lab=bt}
C {lab_pin.sym} 1340 0 0 0 {name=l18 lab=pbias}
N 1380 -30 1380 -50 {lab=vddh}
C {lab_pin.sym} 1380 -50 0 1 {name=l19 lab=vddh}
N 1380 0 1490 0 {lab=vddh}
C {lab_pin.sym} 1490 0 0 1 {name=l20 lab=vddh}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 160 0 0 {name=CD
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 1360 130 1360 110 {lab=out}
C {lab_pin.sym} 1360 110 0 1 {name=l21 lab=out}
N 1360 190 1360 210 {lab=vss}
C {lab_pin.sym} 1360 210 0 1 {name=l22 lab=vss}
