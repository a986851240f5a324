v {xschem version=3.4.7 file_version=1.2
* Written by bados schematic calamp. Run it again rather than edit this file.
}
G {}
K {}
V {}
S {}
E {}
T {calamp} 0 -200 0 0 0.6 0.6 {}
T {ports} -40 -80 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vddh sim_pinnumber=1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vdd sim_pinnumber=2}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vss sim_pinnumber=3}
C {iopin.sym} 0 120 0 0 {name=p4 lab=ibias sim_pinnumber=4}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vcm sim_pinnumber=5}
C {ipin.sym} 0 200 0 0 {name=p6 lab=inp sim_pinnumber=6}
C {ipin.sym} 0 240 0 0 {name=p7 lab=inm sim_pinnumber=7}
C {ipin.sym} 0 280 0 0 {name=p8 lab=cal_en sim_pinnumber=8}
C {ipin.sym} 0 320 0 0 {name=p9 lab=cal_rst sim_pinnumber=9}
C {iopin.sym} 0 360 0 0 {name=p10 lab=ctrlp sim_pinnumber=10}
C {iopin.sym} 0 400 0 0 {name=p11 lab=ctrlm sim_pinnumber=11}
T {bias} 340 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MNB0
L=4
W=16
nf=8
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 420 -30 420 -50 {lab=ibias}
C {lab_pin.sym} 420 -50 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=ibias}
N 420 30 420 50 {lab=vss}
C {lab_pin.sym} 420 50 0 1 {name=l3 lab=vss}
N 420 0 530 0 {lab=vss}
C {lab_pin.sym} 530 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 160 0 0 {name=MNC0
L=4
W=16
nf=8
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 420 130 420 110 {lab=pbias}
C {lab_pin.sym} 420 110 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 380 160 0 0 {name=l6 lab=ibias}
N 420 190 420 210 {lab=vss}
C {lab_pin.sym} 420 210 0 1 {name=l7 lab=vss}
N 420 160 530 160 {lab=vss}
C {lab_pin.sym} 530 160 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 320 0 0 {name=MPB0
L=4
W=16
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 420 350 420 370 {lab=pbias}
C {lab_pin.sym} 420 370 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 380 320 0 0 {name=l10 lab=pbias}
N 420 290 420 270 {lab=vddh}
C {lab_pin.sym} 420 270 0 1 {name=l11 lab=vddh}
N 420 320 530 320 {lab=vddh}
C {lab_pin.sym} 530 320 0 1 {name=l12 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 480 0 0 {name=MPC0
L=4
W=16
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 420 510 420 530 {lab=otabias}
C {lab_pin.sym} 420 530 0 1 {name=l13 lab=otabias}
C {lab_pin.sym} 380 480 0 0 {name=l14 lab=pbias}
N 420 450 420 430 {lab=vddh}
C {lab_pin.sym} 420 430 0 1 {name=l15 lab=vddh}
N 420 480 530 480 {lab=vddh}
C {lab_pin.sym} 530 480 0 1 {name=l16 lab=vddh}
T {tswitchp} 820 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 0 0 0 {name=MS1P
L=0.5
W=8
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 900 -30 900 -50 {lab=otap}
C {lab_pin.sym} 900 -50 0 1 {name=l17 lab=otap}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=cal}
N 900 30 900 50 {lab=midp}
C {lab_pin.sym} 900 50 0 1 {name=l19 lab=midp}
N 900 0 1010 0 {lab=vss}
C {lab_pin.sym} 1010 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 160 0 0 {name=MS2P
L=0.5
W=4
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 900 130 900 110 {lab=holdp}
C {lab_pin.sym} 900 110 0 1 {name=l21 lab=holdp}
C {lab_pin.sym} 860 160 0 0 {name=l22 lab=cal}
N 900 190 900 210 {lab=midp}
C {lab_pin.sym} 900 210 0 1 {name=l23 lab=midp}
N 900 160 1010 160 {lab=vss}
C {lab_pin.sym} 1010 160 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 320 0 0 {name=MS3P
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 900 290 900 270 {lab=midp}
C {lab_pin.sym} 900 270 0 1 {name=l25 lab=midp}
C {lab_pin.sym} 860 320 0 0 {name=l26 lab=calb}
N 900 350 900 370 {lab=ctrlp}
C {lab_pin.sym} 900 370 0 1 {name=l27 lab=ctrlp}
N 900 320 1010 320 {lab=vss}
C {lab_pin.sym} 1010 320 0 1 {name=l28 lab=vss}
T {bufferp} 1300 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 0 0 0 {name=MBAP
L=1
W=40
nf=5
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1380 30 1380 50 {lab=bdp}
C {lab_pin.sym} 1380 50 0 1 {name=l29 lab=bdp}
C {lab_pin.sym} 1340 0 0 0 {name=l30 lab=holdp}
N 1380 -30 1380 -50 {lab=btp}
C {lab_pin.sym} 1380 -50 0 1 {name=l31 lab=btp}
N 1380 0 1490 0 {lab=btp}
C {lab_pin.sym} 1490 0 0 1 {name=l32 lab=btp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 160 0 0 {name=MBBP
L=1
W=40
nf=5
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1380 190 1380 210 {lab=ctrlp}
C {lab_pin.sym} 1380 210 0 1 {name=l33 lab=ctrlp}
C {lab_pin.sym} 1340 160 0 0 {name=l34 lab=ctrlp}
N 1380 130 1380 110 {lab=btp}
C {lab_pin.sym} 1380 110 0 1 {name=l35 lab=btp}
N 1380 160 1490 160 {lab=btp}
C {lab_pin.sym} 1490 160 0 1 {name=l36 lab=btp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 320 0 0 {name=MBNP
L=2
W=16
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1380 290 1380 270 {lab=bdp}
C {lab_pin.sym} 1380 270 0 1 {name=l37 lab=bdp}
C {lab_pin.sym} 1340 320 0 0 {name=l38 lab=bdp}
N 1380 350 1380 370 {lab=vss}
C {lab_pin.sym} 1380 370 0 1 {name=l39 lab=vss}
N 1380 320 1490 320 {lab=vss}
C {lab_pin.sym} 1490 320 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 480 0 0 {name=MBOP
L=2
W=16
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1380 450 1380 430 {lab=ctrlp}
C {lab_pin.sym} 1380 430 0 1 {name=l41 lab=ctrlp}
C {lab_pin.sym} 1340 480 0 0 {name=l42 lab=bdp}
N 1380 510 1380 530 {lab=vss}
C {lab_pin.sym} 1380 530 0 1 {name=l43 lab=vss}
N 1380 480 1490 480 {lab=vss}
C {lab_pin.sym} 1490 480 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 640 0 0 {name=MBTP
L=4
W=64
nf=32
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1380 670 1380 690 {lab=btp}
C {lab_pin.sym} 1380 690 0 1 {name=l45 lab=btp}
C {lab_pin.sym} 1340 640 0 0 {name=l46 lab=pbias}
N 1380 610 1380 590 {lab=vddh}
C {lab_pin.sym} 1380 590 0 1 {name=l47 lab=vddh}
N 1380 640 1490 640 {lab=vddh}
C {lab_pin.sym} 1490 640 0 1 {name=l48 lab=vddh}
T {reset} 1780 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 0 0 0 {name=MRP
L=0.5
W=24
nf=6
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1860 -30 1860 -50 {lab=otap}
C {lab_pin.sym} 1860 -50 0 1 {name=l49 lab=otap}
C {lab_pin.sym} 1820 0 0 0 {name=l50 lab=rst}
N 1860 30 1860 50 {lab=vcm}
C {lab_pin.sym} 1860 50 0 1 {name=l51 lab=vcm}
N 1860 0 1970 0 {lab=vss}
C {lab_pin.sym} 1970 0 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 160 0 0 {name=MRM
L=0.5
W=24
nf=6
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1860 130 1860 110 {lab=otam}
C {lab_pin.sym} 1860 110 0 1 {name=l53 lab=otam}
C {lab_pin.sym} 1820 160 0 0 {name=l54 lab=rst}
N 1860 190 1860 210 {lab=vcm}
C {lab_pin.sym} 1860 210 0 1 {name=l55 lab=vcm}
N 1860 160 1970 160 {lab=vss}
C {lab_pin.sym} 1970 160 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 320 0 0 {name=MSH
L=0.5
W=24
nf=6
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1860 290 1860 270 {lab=otap}
C {lab_pin.sym} 1860 270 0 1 {name=l57 lab=otap}
C {lab_pin.sym} 1820 320 0 0 {name=l58 lab=hlds}
N 1860 350 1860 370 {lab=otam}
C {lab_pin.sym} 1860 370 0 1 {name=l59 lab=otam}
N 1860 320 1970 320 {lab=vss}
C {lab_pin.sym} 1970 320 0 1 {name=l60 lab=vss}
T {tswitchm} 2260 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2320 0 0 0 {name=MS1M
L=0.5
W=8
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2340 -30 2340 -50 {lab=otam}
C {lab_pin.sym} 2340 -50 0 1 {name=l61 lab=otam}
C {lab_pin.sym} 2300 0 0 0 {name=l62 lab=cal}
N 2340 30 2340 50 {lab=midm}
C {lab_pin.sym} 2340 50 0 1 {name=l63 lab=midm}
N 2340 0 2450 0 {lab=vss}
C {lab_pin.sym} 2450 0 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2320 160 0 0 {name=MS2M
L=0.5
W=4
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2340 130 2340 110 {lab=holdm}
C {lab_pin.sym} 2340 110 0 1 {name=l65 lab=holdm}
C {lab_pin.sym} 2300 160 0 0 {name=l66 lab=cal}
N 2340 190 2340 210 {lab=midm}
C {lab_pin.sym} 2340 210 0 1 {name=l67 lab=midm}
N 2340 160 2450 160 {lab=vss}
C {lab_pin.sym} 2450 160 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2320 320 0 0 {name=MS3M
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2340 290 2340 270 {lab=midm}
C {lab_pin.sym} 2340 270 0 1 {name=l69 lab=midm}
C {lab_pin.sym} 2300 320 0 0 {name=l70 lab=calb}
N 2340 350 2340 370 {lab=ctrlm}
C {lab_pin.sym} 2340 370 0 1 {name=l71 lab=ctrlm}
N 2340 320 2450 320 {lab=vss}
C {lab_pin.sym} 2450 320 0 1 {name=l72 lab=vss}
T {bufferm} 2740 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=MBAM
L=1
W=40
nf=5
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2820 30 2820 50 {lab=bdm}
C {lab_pin.sym} 2820 50 0 1 {name=l73 lab=bdm}
C {lab_pin.sym} 2780 0 0 0 {name=l74 lab=holdm}
N 2820 -30 2820 -50 {lab=btm}
C {lab_pin.sym} 2820 -50 0 1 {name=l75 lab=btm}
N 2820 0 2930 0 {lab=btm}
C {lab_pin.sym} 2930 0 0 1 {name=l76 lab=btm}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 160 0 0 {name=MBBM
L=1
W=40
nf=5
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2820 190 2820 210 {lab=ctrlm}
C {lab_pin.sym} 2820 210 0 1 {name=l77 lab=ctrlm}
C {lab_pin.sym} 2780 160 0 0 {name=l78 lab=ctrlm}
N 2820 130 2820 110 {lab=btm}
C {lab_pin.sym} 2820 110 0 1 {name=l79 lab=btm}
N 2820 160 2930 160 {lab=btm}
C {lab_pin.sym} 2930 160 0 1 {name=l80 lab=btm}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 320 0 0 {name=MBNM
L=2
W=16
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2820 290 2820 270 {lab=bdm}
C {lab_pin.sym} 2820 270 0 1 {name=l81 lab=bdm}
C {lab_pin.sym} 2780 320 0 0 {name=l82 lab=bdm}
N 2820 350 2820 370 {lab=vss}
C {lab_pin.sym} 2820 370 0 1 {name=l83 lab=vss}
N 2820 320 2930 320 {lab=vss}
C {lab_pin.sym} 2930 320 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 480 0 0 {name=MBOM
L=2
W=16
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2820 450 2820 430 {lab=ctrlm}
C {lab_pin.sym} 2820 430 0 1 {name=l85 lab=ctrlm}
C {lab_pin.sym} 2780 480 0 0 {name=l86 lab=bdm}
N 2820 510 2820 530 {lab=vss}
C {lab_pin.sym} 2820 530 0 1 {name=l87 lab=vss}
N 2820 480 2930 480 {lab=vss}
C {lab_pin.sym} 2930 480 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 640 0 0 {name=MBTM
L=4
W=64
nf=32
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2820 670 2820 690 {lab=btm}
C {lab_pin.sym} 2820 690 0 1 {name=l89 lab=btm}
C {lab_pin.sym} 2780 640 0 0 {name=l90 lab=pbias}
N 2820 610 2820 590 {lab=vddh}
C {lab_pin.sym} 2820 590 0 1 {name=l91 lab=vddh}
N 2820 640 2930 640 {lab=vddh}
C {lab_pin.sym} 2930 640 0 1 {name=l92 lab=vddh}
T {shift} 3220 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 0 0 0 {name=MNIEN
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 -30 3300 -50 {lab=enb}
C {lab_pin.sym} 3300 -50 0 1 {name=l93 lab=enb}
C {lab_pin.sym} 3260 0 0 0 {name=l94 lab=cal_en}
N 3300 30 3300 50 {lab=vss}
C {lab_pin.sym} 3300 50 0 1 {name=l95 lab=vss}
N 3300 0 3410 0 {lab=vss}
C {lab_pin.sym} 3410 0 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3280 160 0 0 {name=MPIEN
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3300 190 3300 210 {lab=enb}
C {lab_pin.sym} 3300 210 0 1 {name=l97 lab=enb}
C {lab_pin.sym} 3260 160 0 0 {name=l98 lab=cal_en}
N 3300 130 3300 110 {lab=vdd}
C {lab_pin.sym} 3300 110 0 1 {name=l99 lab=vdd}
N 3300 160 3410 160 {lab=vdd}
C {lab_pin.sym} 3410 160 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3280 320 0 0 {name=MNLEN
L=0.5
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3300 290 3300 270 {lab=enhb}
C {lab_pin.sym} 3300 270 0 1 {name=l101 lab=enhb}
C {lab_pin.sym} 3260 320 0 0 {name=l102 lab=cal_en}
N 3300 350 3300 370 {lab=vss}
C {lab_pin.sym} 3300 370 0 1 {name=l103 lab=vss}
N 3300 320 3410 320 {lab=vss}
C {lab_pin.sym} 3410 320 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3280 480 0 0 {name=MNMEN
L=0.5
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3300 450 3300 430 {lab=enh}
C {lab_pin.sym} 3300 430 0 1 {name=l105 lab=enh}
C {lab_pin.sym} 3260 480 0 0 {name=l106 lab=enb}
N 3300 510 3300 530 {lab=vss}
C {lab_pin.sym} 3300 530 0 1 {name=l107 lab=vss}
N 3300 480 3410 480 {lab=vss}
C {lab_pin.sym} 3410 480 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3280 640 0 0 {name=MPLEN
L=1
W=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3300 670 3300 690 {lab=enhb}
C {lab_pin.sym} 3300 690 0 1 {name=l109 lab=enhb}
C {lab_pin.sym} 3260 640 0 0 {name=l110 lab=enh}
N 3300 610 3300 590 {lab=vddh}
C {lab_pin.sym} 3300 590 0 1 {name=l111 lab=vddh}
N 3300 640 3410 640 {lab=vddh}
C {lab_pin.sym} 3410 640 0 1 {name=l112 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3280 800 0 0 {name=MPMEN
L=1
W=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3300 830 3300 850 {lab=enh}
C {lab_pin.sym} 3300 850 0 1 {name=l113 lab=enh}
C {lab_pin.sym} 3260 800 0 0 {name=l114 lab=enhb}
N 3300 770 3300 750 {lab=vddh}
C {lab_pin.sym} 3300 750 0 1 {name=l115 lab=vddh}
N 3300 800 3410 800 {lab=vddh}
C {lab_pin.sym} 3410 800 0 1 {name=l116 lab=vddh}
C {sky130_fd_pr/nfet_01v8.sym} 3280 960 0 0 {name=MNIRS
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 930 3300 910 {lab=rsb}
C {lab_pin.sym} 3300 910 0 1 {name=l117 lab=rsb}
C {lab_pin.sym} 3260 960 0 0 {name=l118 lab=cal_rst}
N 3300 990 3300 1010 {lab=vss}
C {lab_pin.sym} 3300 1010 0 1 {name=l119 lab=vss}
N 3300 960 3410 960 {lab=vss}
C {lab_pin.sym} 3410 960 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3280 1120 0 0 {name=MPIRS
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3300 1150 3300 1170 {lab=rsb}
C {lab_pin.sym} 3300 1170 0 1 {name=l121 lab=rsb}
C {lab_pin.sym} 3260 1120 0 0 {name=l122 lab=cal_rst}
N 3300 1090 3300 1070 {lab=vdd}
C {lab_pin.sym} 3300 1070 0 1 {name=l123 lab=vdd}
N 3300 1120 3410 1120 {lab=vdd}
C {lab_pin.sym} 3410 1120 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3280 1280 0 0 {name=MNLRS
L=0.5
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3300 1250 3300 1230 {lab=rshb}
C {lab_pin.sym} 3300 1230 0 1 {name=l125 lab=rshb}
C {lab_pin.sym} 3260 1280 0 0 {name=l126 lab=cal_rst}
N 3300 1310 3300 1330 {lab=vss}
C {lab_pin.sym} 3300 1330 0 1 {name=l127 lab=vss}
N 3300 1280 3410 1280 {lab=vss}
C {lab_pin.sym} 3410 1280 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3280 1440 0 0 {name=MNMRS
L=0.5
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3300 1410 3300 1390 {lab=rsh}
C {lab_pin.sym} 3300 1390 0 1 {name=l129 lab=rsh}
C {lab_pin.sym} 3260 1440 0 0 {name=l130 lab=rsb}
N 3300 1470 3300 1490 {lab=vss}
C {lab_pin.sym} 3300 1490 0 1 {name=l131 lab=vss}
N 3300 1440 3410 1440 {lab=vss}
C {lab_pin.sym} 3410 1440 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3280 1600 0 0 {name=MPLRS
L=1
W=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3300 1630 3300 1650 {lab=rshb}
C {lab_pin.sym} 3300 1650 0 1 {name=l133 lab=rshb}
C {lab_pin.sym} 3260 1600 0 0 {name=l134 lab=rsh}
N 3300 1570 3300 1550 {lab=vddh}
C {lab_pin.sym} 3300 1550 0 1 {name=l135 lab=vddh}
N 3300 1600 3410 1600 {lab=vddh}
C {lab_pin.sym} 3410 1600 0 1 {name=l136 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3280 1760 0 0 {name=MPMRS
L=1
W=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3300 1790 3300 1810 {lab=rsh}
C {lab_pin.sym} 3300 1810 0 1 {name=l137 lab=rsh}
C {lab_pin.sym} 3260 1760 0 0 {name=l138 lab=rshb}
N 3300 1730 3300 1710 {lab=vddh}
C {lab_pin.sym} 3300 1710 0 1 {name=l139 lab=vddh}
N 3300 1760 3410 1760 {lab=vddh}
C {lab_pin.sym} 3410 1760 0 1 {name=l140 lab=vddh}
T {logic} 3700 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3760 0 0 0 {name=MNO1
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3780 -30 3780 -50 {lab=calx}
C {lab_pin.sym} 3780 -50 0 1 {name=l141 lab=calx}
C {lab_pin.sym} 3740 0 0 0 {name=l142 lab=enh}
N 3780 30 3780 50 {lab=vss}
C {lab_pin.sym} 3780 50 0 1 {name=l143 lab=vss}
N 3780 0 3890 0 {lab=vss}
C {lab_pin.sym} 3890 0 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3760 160 0 0 {name=MNO2
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3780 130 3780 110 {lab=calx}
C {lab_pin.sym} 3780 110 0 1 {name=l145 lab=calx}
C {lab_pin.sym} 3740 160 0 0 {name=l146 lab=rsh}
N 3780 190 3780 210 {lab=vss}
C {lab_pin.sym} 3780 210 0 1 {name=l147 lab=vss}
N 3780 160 3890 160 {lab=vss}
C {lab_pin.sym} 3890 160 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3760 320 0 0 {name=MPO1
L=0.5
W=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3780 350 3780 370 {lab=norm}
C {lab_pin.sym} 3780 370 0 1 {name=l149 lab=norm}
C {lab_pin.sym} 3740 320 0 0 {name=l150 lab=enh}
N 3780 290 3780 270 {lab=vddh}
C {lab_pin.sym} 3780 270 0 1 {name=l151 lab=vddh}
N 3780 320 3890 320 {lab=vddh}
C {lab_pin.sym} 3890 320 0 1 {name=l152 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3760 480 0 0 {name=MPO2
L=0.5
W=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3780 510 3780 530 {lab=calx}
C {lab_pin.sym} 3780 530 0 1 {name=l153 lab=calx}
C {lab_pin.sym} 3740 480 0 0 {name=l154 lab=rsh}
N 3780 450 3780 430 {lab=norm}
C {lab_pin.sym} 3780 430 0 1 {name=l155 lab=norm}
N 3780 480 3890 480 {lab=vddh}
C {lab_pin.sym} 3890 480 0 1 {name=l156 lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3760 640 0 0 {name=MNCAL
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3780 610 3780 590 {lab=cal}
C {lab_pin.sym} 3780 590 0 1 {name=l157 lab=cal}
C {lab_pin.sym} 3740 640 0 0 {name=l158 lab=calx}
N 3780 670 3780 690 {lab=vss}
C {lab_pin.sym} 3780 690 0 1 {name=l159 lab=vss}
N 3780 640 3890 640 {lab=vss}
C {lab_pin.sym} 3890 640 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3760 800 0 0 {name=MPCAL
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3780 830 3780 850 {lab=cal}
C {lab_pin.sym} 3780 850 0 1 {name=l161 lab=cal}
C {lab_pin.sym} 3740 800 0 0 {name=l162 lab=calx}
N 3780 770 3780 750 {lab=vddh}
C {lab_pin.sym} 3780 750 0 1 {name=l163 lab=vddh}
N 3780 800 3890 800 {lab=vddh}
C {lab_pin.sym} 3890 800 0 1 {name=l164 lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3760 960 0 0 {name=MNCLB
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3780 930 3780 910 {lab=calb}
C {lab_pin.sym} 3780 910 0 1 {name=l165 lab=calb}
C {lab_pin.sym} 3740 960 0 0 {name=l166 lab=cal}
N 3780 990 3780 1010 {lab=vss}
C {lab_pin.sym} 3780 1010 0 1 {name=l167 lab=vss}
N 3780 960 3890 960 {lab=vss}
C {lab_pin.sym} 3890 960 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3760 1120 0 0 {name=MPCLB
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3780 1150 3780 1170 {lab=calb}
C {lab_pin.sym} 3780 1170 0 1 {name=l169 lab=calb}
C {lab_pin.sym} 3740 1120 0 0 {name=l170 lab=cal}
N 3780 1090 3780 1070 {lab=vddh}
C {lab_pin.sym} 3780 1070 0 1 {name=l171 lab=vddh}
N 3780 1120 3890 1120 {lab=vddh}
C {lab_pin.sym} 3890 1120 0 1 {name=l172 lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3760 1280 0 0 {name=MNHL1
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3780 1250 3780 1230 {lab=hldx}
C {lab_pin.sym} 3780 1230 0 1 {name=l173 lab=hldx}
C {lab_pin.sym} 3740 1280 0 0 {name=l174 lab=enhb}
N 3780 1310 3780 1330 {lab=vss}
C {lab_pin.sym} 3780 1330 0 1 {name=l175 lab=vss}
N 3780 1280 3890 1280 {lab=vss}
C {lab_pin.sym} 3890 1280 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3760 1440 0 0 {name=MPHL1
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3780 1470 3780 1490 {lab=hldx}
C {lab_pin.sym} 3780 1490 0 1 {name=l177 lab=hldx}
C {lab_pin.sym} 3740 1440 0 0 {name=l178 lab=enhb}
N 3780 1410 3780 1390 {lab=vddh}
C {lab_pin.sym} 3780 1390 0 1 {name=l179 lab=vddh}
N 3780 1440 3890 1440 {lab=vddh}
C {lab_pin.sym} 3890 1440 0 1 {name=l180 lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3760 1600 0 0 {name=MNHL2
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3780 1570 3780 1550 {lab=hlds}
C {lab_pin.sym} 3780 1550 0 1 {name=l181 lab=hlds}
C {lab_pin.sym} 3740 1600 0 0 {name=l182 lab=hldx}
N 3780 1630 3780 1650 {lab=vss}
C {lab_pin.sym} 3780 1650 0 1 {name=l183 lab=vss}
N 3780 1600 3890 1600 {lab=vss}
C {lab_pin.sym} 3890 1600 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3760 1760 0 0 {name=MPHL2
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3780 1790 3780 1810 {lab=hlds}
C {lab_pin.sym} 3780 1810 0 1 {name=l185 lab=hlds}
C {lab_pin.sym} 3740 1760 0 0 {name=l186 lab=hldx}
N 3780 1730 3780 1710 {lab=vddh}
C {lab_pin.sym} 3780 1710 0 1 {name=l187 lab=vddh}
N 3780 1760 3890 1760 {lab=vddh}
C {lab_pin.sym} 3890 1760 0 1 {name=l188 lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3760 1920 0 0 {name=MNRT1
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3780 1890 3780 1870 {lab=rstx}
C {lab_pin.sym} 3780 1870 0 1 {name=l189 lab=rstx}
C {lab_pin.sym} 3740 1920 0 0 {name=l190 lab=rsh}
N 3780 1950 3780 1970 {lab=vss}
C {lab_pin.sym} 3780 1970 0 1 {name=l191 lab=vss}
N 3780 1920 3890 1920 {lab=vss}
C {lab_pin.sym} 3890 1920 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3760 2080 0 0 {name=MPRT1
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3780 2110 3780 2130 {lab=rstx}
C {lab_pin.sym} 3780 2130 0 1 {name=l193 lab=rstx}
C {lab_pin.sym} 3740 2080 0 0 {name=l194 lab=rsh}
N 3780 2050 3780 2030 {lab=vddh}
C {lab_pin.sym} 3780 2030 0 1 {name=l195 lab=vddh}
N 3780 2080 3890 2080 {lab=vddh}
C {lab_pin.sym} 3890 2080 0 1 {name=l196 lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3760 2240 0 0 {name=MNRT2
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3780 2210 3780 2190 {lab=rst}
C {lab_pin.sym} 3780 2190 0 1 {name=l197 lab=rst}
C {lab_pin.sym} 3740 2240 0 0 {name=l198 lab=rstx}
N 3780 2270 3780 2290 {lab=vss}
C {lab_pin.sym} 3780 2290 0 1 {name=l199 lab=vss}
N 3780 2240 3890 2240 {lab=vss}
C {lab_pin.sym} 3890 2240 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3760 2400 0 0 {name=MPRT2
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3780 2430 3780 2450 {lab=rst}
C {lab_pin.sym} 3780 2450 0 1 {name=l201 lab=rst}
C {lab_pin.sym} 3740 2400 0 0 {name=l202 lab=rstx}
N 3780 2370 3780 2350 {lab=vddh}
C {lab_pin.sym} 3780 2350 0 1 {name=l203 lab=vddh}
N 3780 2400 3890 2400 {lab=vddh}
C {lab_pin.sym} 3890 2400 0 1 {name=l204 lab=vddh}
T {hold} 4180 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4240 0 0 0 {name=CHP
W=24.85
L=24.85
MF=4
model=cap_mim_m3_1
spiceprefix=X
}
N 4240 -30 4240 -50 {lab=holdp}
C {lab_pin.sym} 4240 -50 0 1 {name=l205 lab=holdp}
N 4240 30 4240 50 {lab=vss}
C {lab_pin.sym} 4240 50 0 1 {name=l206 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4240 160 0 0 {name=CHM
W=24.85
L=24.85
MF=4
model=cap_mim_m3_1
spiceprefix=X
}
N 4240 130 4240 110 {lab=holdm}
C {lab_pin.sym} 4240 110 0 1 {name=l207 lab=holdm}
N 4240 190 4240 210 {lab=vss}
C {lab_pin.sym} 4240 210 0 1 {name=l208 lab=vss}
T {decap} 4660 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4720 0 0 0 {name=CDP
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 4720 -30 4720 -50 {lab=ctrlp}
C {lab_pin.sym} 4720 -50 0 1 {name=l209 lab=ctrlp}
N 4720 30 4720 50 {lab=vss}
C {lab_pin.sym} 4720 50 0 1 {name=l210 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4720 160 0 0 {name=CDM
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 4720 130 4720 110 {lab=ctrlm}
C {lab_pin.sym} 4720 110 0 1 {name=l211 lab=ctrlm}
N 4720 190 4720 210 {lab=vss}
C {lab_pin.sym} 4720 210 0 1 {name=l212 lab=vss}
T {instances} 5300 -80 0 0 0.4 0.4 {}
C {ota.sym} 5360 80 0 0 {name=XOTA}
N 5460 20 5480 20 {lab=vddh}
C {lab_pin.sym} 5480 20 0 1 {name=l213 lab=vddh}
N 5460 40 5480 40 {lab=vss}
C {lab_pin.sym} 5480 40 0 1 {name=l214 lab=vss}
N 5460 60 5480 60 {lab=otabias}
C {lab_pin.sym} 5480 60 0 1 {name=l215 lab=otabias}
N 5260 20 5240 20 {lab=vcm}
C {lab_pin.sym} 5240 20 0 0 {name=l216 lab=vcm}
N 5260 40 5240 40 {lab=inp}
C {lab_pin.sym} 5240 40 0 0 {name=l217 lab=inp}
N 5260 60 5240 60 {lab=inm}
C {lab_pin.sym} 5240 60 0 0 {name=l218 lab=inm}
N 5460 80 5480 80 {lab=otap}
C {lab_pin.sym} 5480 80 0 1 {name=l219 lab=otap}
N 5460 100 5480 100 {lab=otam}
C {lab_pin.sym} 5480 100 0 1 {name=l220 lab=otam}
