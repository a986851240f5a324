v {xschem version=3.4.7 file_version=1.2
* Written by bados schematic levelshift. Run it again rather than edit this file.
}
G {}
K {}
V {}
S {}
E {}
T {levelshift} 0 -200 0 0 0.6 0.6 {}
T {ports} -40 -80 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vddh sim_pinnumber=2}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vss sim_pinnumber=3}
C {ipin.sym} 0 120 0 0 {name=p4 lab=in sim_pinnumber=4}
C {iopin.sym} 0 160 0 0 {name=p5 lab=out sim_pinnumber=5}
C {iopin.sym} 0 200 0 0 {name=p6 lab=outb sim_pinnumber=6}
T {no group} 340 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNI
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 -30 420 -50 {lab=inb}
C {lab_pin.sym} 420 -50 0 1 {name=l1 lab=inb}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=in}
N 420 30 420 50 {lab=vss}
C {lab_pin.sym} 420 50 0 1 {name=l3 lab=vss}
N 420 0 530 0 {lab=vss}
C {lab_pin.sym} 530 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=MPI
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 190 420 210 {lab=inb}
C {lab_pin.sym} 420 210 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 380 160 0 0 {name=l6 lab=in}
N 420 130 420 110 {lab=vdd}
C {lab_pin.sym} 420 110 0 1 {name=l7 lab=vdd}
N 420 160 530 160 {lab=vdd}
C {lab_pin.sym} 530 160 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 320 0 0 {name=MNL
L=0.5
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 420 290 420 270 {lab=outb}
C {lab_pin.sym} 420 270 0 1 {name=l9 lab=outb}
C {lab_pin.sym} 380 320 0 0 {name=l10 lab=in}
N 420 350 420 370 {lab=vss}
C {lab_pin.sym} 420 370 0 1 {name=l11 lab=vss}
N 420 320 530 320 {lab=vss}
C {lab_pin.sym} 530 320 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 480 0 0 {name=MNM
L=0.5
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 420 450 420 430 {lab=out}
C {lab_pin.sym} 420 430 0 1 {name=l13 lab=out}
C {lab_pin.sym} 380 480 0 0 {name=l14 lab=inb}
N 420 510 420 530 {lab=vss}
C {lab_pin.sym} 420 530 0 1 {name=l15 lab=vss}
N 420 480 530 480 {lab=vss}
C {lab_pin.sym} 530 480 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 640 0 0 {name=MPL
L=1
W=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 420 670 420 690 {lab=outb}
C {lab_pin.sym} 420 690 0 1 {name=l17 lab=outb}
C {lab_pin.sym} 380 640 0 0 {name=l18 lab=out}
N 420 610 420 590 {lab=vddh}
C {lab_pin.sym} 420 590 0 1 {name=l19 lab=vddh}
N 420 640 530 640 {lab=vddh}
C {lab_pin.sym} 530 640 0 1 {name=l20 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 800 0 0 {name=MPM
L=1
W=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 420 830 420 850 {lab=out}
C {lab_pin.sym} 420 850 0 1 {name=l21 lab=out}
C {lab_pin.sym} 380 800 0 0 {name=l22 lab=outb}
N 420 770 420 750 {lab=vddh}
C {lab_pin.sym} 420 750 0 1 {name=l23 lab=vddh}
N 420 800 530 800 {lab=vddh}
C {lab_pin.sym} 530 800 0 1 {name=l24 lab=vddh}
