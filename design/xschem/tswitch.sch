v {xschem version=3.4.7 file_version=1.2
* Written by bados schematic tswitch. Run it again rather than edit this file.
}
G {}
K {}
V {}
S {}
E {}
T {tswitch} 0 -200 0 0 0.6 0.6 {}
T {ports} -40 -80 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vss sim_pinnumber=1}
C {ipin.sym} 0 40 0 0 {name=p2 lab=cal sim_pinnumber=2}
C {ipin.sym} 0 80 0 0 {name=p3 lab=calb sim_pinnumber=3}
C {iopin.sym} 0 120 0 0 {name=p4 lab=in sim_pinnumber=4}
C {iopin.sym} 0 160 0 0 {name=p5 lab=hold sim_pinnumber=5}
C {iopin.sym} 0 200 0 0 {name=p6 lab=out sim_pinnumber=6}
T {tswitch} 340 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MS1
L=0.5
W=8
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 420 -30 420 -50 {lab=in}
C {lab_pin.sym} 420 -50 0 1 {name=l1 lab=in}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=cal}
N 420 30 420 50 {lab=mid}
C {lab_pin.sym} 420 50 0 1 {name=l3 lab=mid}
N 420 0 530 0 {lab=vss}
C {lab_pin.sym} 530 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 160 0 0 {name=MS2
L=0.5
W=4
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 420 130 420 110 {lab=hold}
C {lab_pin.sym} 420 110 0 1 {name=l5 lab=hold}
C {lab_pin.sym} 380 160 0 0 {name=l6 lab=cal}
N 420 190 420 210 {lab=mid}
C {lab_pin.sym} 420 210 0 1 {name=l7 lab=mid}
N 420 160 530 160 {lab=vss}
C {lab_pin.sym} 530 160 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 320 0 0 {name=MS3
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 420 290 420 270 {lab=mid}
C {lab_pin.sym} 420 270 0 1 {name=l9 lab=mid}
C {lab_pin.sym} 380 320 0 0 {name=l10 lab=calb}
N 420 350 420 370 {lab=out}
C {lab_pin.sym} 420 370 0 1 {name=l11 lab=out}
N 420 320 530 320 {lab=vss}
C {lab_pin.sym} 530 320 0 1 {name=l12 lab=vss}
