v {xschem version=3.4.7 file_version=1.2
* Written by bados schematic chargepump. Run it again rather than edit this file.
}
G {}
K {}
V {}
S {}
E {}
T {chargepump} 0 -200 0 0 0.6 0.6 {}
T {ports} -40 -80 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} 0 80 0 0 {name=p3 lab=ibias sim_pinnumber=3}
C {ipin.sym} 0 120 0 0 {name=p4 lab=up sim_pinnumber=4}
C {ipin.sym} 0 160 0 0 {name=p5 lab=upb sim_pinnumber=5}
C {ipin.sym} 0 200 0 0 {name=p6 lab=dn sim_pinnumber=6}
C {ipin.sym} 0 240 0 0 {name=p7 lab=dnb sim_pinnumber=7}
C {opin.sym} 0 280 0 0 {name=p8 lab=outp sim_pinnumber=8}
C {opin.sym} 0 320 0 0 {name=p9 lab=outm sim_pinnumber=9}
T {pmirror} 340 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPREF
L=6
W=32
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 30 420 50 {lab=par}
C {lab_pin.sym} 420 50 0 1 {name=l1 lab=par}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=ibias}
N 420 -30 420 -50 {lab=vdd}
C {lab_pin.sym} 420 -50 0 1 {name=l3 lab=vdd}
N 420 0 530 0 {lab=vdd}
C {lab_pin.sym} 530 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=MPCOPY
L=6
W=320
nf=40
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 190 420 210 {lab=pac}
C {lab_pin.sym} 420 210 0 1 {name=l5 lab=pac}
C {lab_pin.sym} 380 160 0 0 {name=l6 lab=ibias}
N 420 130 420 110 {lab=vdd}
C {lab_pin.sym} 420 110 0 1 {name=l7 lab=vdd}
N 420 160 530 160 {lab=vdd}
C {lab_pin.sym} 530 160 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=MPOUTP
L=6
W=320
nf=40
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 350 420 370 {lab=pap}
C {lab_pin.sym} 420 370 0 1 {name=l9 lab=pap}
C {lab_pin.sym} 380 320 0 0 {name=l10 lab=ibias}
N 420 290 420 270 {lab=vdd}
C {lab_pin.sym} 420 270 0 1 {name=l11 lab=vdd}
N 420 320 530 320 {lab=vdd}
C {lab_pin.sym} 530 320 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=MPOUTM
L=6
W=320
nf=40
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 510 420 530 {lab=pam}
C {lab_pin.sym} 420 530 0 1 {name=l13 lab=pam}
C {lab_pin.sym} 380 480 0 0 {name=l14 lab=ibias}
N 420 450 420 430 {lab=vdd}
C {lab_pin.sym} 420 430 0 1 {name=l15 lab=vdd}
N 420 480 530 480 {lab=vdd}
C {lab_pin.sym} 530 480 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=MPBIAS
L=6
W=32
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 420 670 420 690 {lab=vbnc}
C {lab_pin.sym} 420 690 0 1 {name=l17 lab=vbnc}
C {lab_pin.sym} 380 640 0 0 {name=l18 lab=ibias}
N 420 610 420 590 {lab=vdd}
C {lab_pin.sym} 420 590 0 1 {name=l19 lab=vdd}
N 420 640 530 640 {lab=vdd}
C {lab_pin.sym} 530 640 0 1 {name=l20 lab=vdd}
T {pswitch} 820 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=MPSWR
L=0.15
W=8
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 900 30 900 50 {lab=pxr}
C {lab_pin.sym} 900 50 0 1 {name=l21 lab=pxr}
C {lab_pin.sym} 860 0 0 0 {name=l22 lab=vss}
N 900 -30 900 -50 {lab=par}
C {lab_pin.sym} 900 -50 0 1 {name=l23 lab=par}
N 900 0 1010 0 {lab=vdd}
C {lab_pin.sym} 1010 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 160 0 0 {name=MPSWC
L=0.15
W=80
nf=20
mult=1
model=pfet_01v8
spiceprefix=X
}
N 900 190 900 210 {lab=pxc}
C {lab_pin.sym} 900 210 0 1 {name=l25 lab=pxc}
C {lab_pin.sym} 860 160 0 0 {name=l26 lab=vss}
N 900 130 900 110 {lab=pac}
C {lab_pin.sym} 900 110 0 1 {name=l27 lab=pac}
N 900 160 1010 160 {lab=vdd}
C {lab_pin.sym} 1010 160 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 320 0 0 {name=MPSWP
L=0.15
W=80
nf=20
mult=1
model=pfet_01v8
spiceprefix=X
}
N 900 350 900 370 {lab=pxp}
C {lab_pin.sym} 900 370 0 1 {name=l29 lab=pxp}
C {lab_pin.sym} 860 320 0 0 {name=l30 lab=upb}
N 900 290 900 270 {lab=pap}
C {lab_pin.sym} 900 270 0 1 {name=l31 lab=pap}
N 900 320 1010 320 {lab=vdd}
C {lab_pin.sym} 1010 320 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 480 0 0 {name=MPSWM
L=0.15
W=80
nf=20
mult=1
model=pfet_01v8
spiceprefix=X
}
N 900 510 900 530 {lab=pxm}
C {lab_pin.sym} 900 530 0 1 {name=l33 lab=pxm}
C {lab_pin.sym} 860 480 0 0 {name=l34 lab=dnb}
N 900 450 900 430 {lab=pam}
C {lab_pin.sym} 900 430 0 1 {name=l35 lab=pam}
N 900 480 1010 480 {lab=vdd}
C {lab_pin.sym} 1010 480 0 1 {name=l36 lab=vdd}
T {pcascode} 1300 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=MPCASR
L=0.5
W=16
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1380 30 1380 50 {lab=ibias}
C {lab_pin.sym} 1380 50 0 1 {name=l37 lab=ibias}
C {lab_pin.sym} 1340 0 0 0 {name=l38 lab=vbpc}
N 1380 -30 1380 -50 {lab=pxr}
C {lab_pin.sym} 1380 -50 0 1 {name=l39 lab=pxr}
N 1380 0 1490 0 {lab=vdd}
C {lab_pin.sym} 1490 0 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 160 0 0 {name=MPCASC
L=0.5
W=160
nf=20
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1380 190 1380 210 {lab=vbn}
C {lab_pin.sym} 1380 210 0 1 {name=l41 lab=vbn}
C {lab_pin.sym} 1340 160 0 0 {name=l42 lab=vbpc}
N 1380 130 1380 110 {lab=pxc}
C {lab_pin.sym} 1380 110 0 1 {name=l43 lab=pxc}
N 1380 160 1490 160 {lab=vdd}
C {lab_pin.sym} 1490 160 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 320 0 0 {name=MPCASP
L=0.5
W=160
nf=20
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1380 350 1380 370 {lab=outp}
C {lab_pin.sym} 1380 370 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 1340 320 0 0 {name=l46 lab=vbpc}
N 1380 290 1380 270 {lab=pxp}
C {lab_pin.sym} 1380 270 0 1 {name=l47 lab=pxp}
N 1380 320 1490 320 {lab=vdd}
C {lab_pin.sym} 1490 320 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 480 0 0 {name=MPCASM
L=0.5
W=160
nf=20
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1380 510 1380 530 {lab=outm}
C {lab_pin.sym} 1380 530 0 1 {name=l49 lab=outm}
C {lab_pin.sym} 1340 480 0 0 {name=l50 lab=vbpc}
N 1380 450 1380 430 {lab=pxm}
C {lab_pin.sym} 1380 430 0 1 {name=l51 lab=pxm}
N 1380 480 1490 480 {lab=vdd}
C {lab_pin.sym} 1490 480 0 1 {name=l52 lab=vdd}
T {nmirror} 1780 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 0 0 0 {name=MNREF
L=6
W=80
nf=10
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1860 -30 1860 -50 {lab=nar}
C {lab_pin.sym} 1860 -50 0 1 {name=l53 lab=nar}
C {lab_pin.sym} 1820 0 0 0 {name=l54 lab=vbn}
N 1860 30 1860 50 {lab=vss}
C {lab_pin.sym} 1860 50 0 1 {name=l55 lab=vss}
N 1860 0 1970 0 {lab=vss}
C {lab_pin.sym} 1970 0 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 160 0 0 {name=MNOUTP
L=6
W=80
nf=10
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1860 130 1860 110 {lab=nap}
C {lab_pin.sym} 1860 110 0 1 {name=l57 lab=nap}
C {lab_pin.sym} 1820 160 0 0 {name=l58 lab=vbn}
N 1860 190 1860 210 {lab=vss}
C {lab_pin.sym} 1860 210 0 1 {name=l59 lab=vss}
N 1860 160 1970 160 {lab=vss}
C {lab_pin.sym} 1970 160 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 320 0 0 {name=MNOUTM
L=6
W=80
nf=10
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1860 290 1860 270 {lab=nam}
C {lab_pin.sym} 1860 270 0 1 {name=l61 lab=nam}
C {lab_pin.sym} 1820 320 0 0 {name=l62 lab=vbn}
N 1860 350 1860 370 {lab=vss}
C {lab_pin.sym} 1860 370 0 1 {name=l63 lab=vss}
N 1860 320 1970 320 {lab=vss}
C {lab_pin.sym} 1970 320 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 480 0 0 {name=MNBIAS
L=6
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1860 450 1860 430 {lab=vbpc}
C {lab_pin.sym} 1860 430 0 1 {name=l65 lab=vbpc}
C {lab_pin.sym} 1820 480 0 0 {name=l66 lab=vbn}
N 1860 510 1860 530 {lab=vss}
C {lab_pin.sym} 1860 530 0 1 {name=l67 lab=vss}
N 1860 480 1970 480 {lab=vss}
C {lab_pin.sym} 1970 480 0 1 {name=l68 lab=vss}
T {nswitch} 2260 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 0 0 0 {name=MNSWR
L=0.15
W=12
nf=3
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2340 -30 2340 -50 {lab=nxr}
C {lab_pin.sym} 2340 -50 0 1 {name=l69 lab=nxr}
C {lab_pin.sym} 2300 0 0 0 {name=l70 lab=vdd}
N 2340 30 2340 50 {lab=nar}
C {lab_pin.sym} 2340 50 0 1 {name=l71 lab=nar}
N 2340 0 2450 0 {lab=vss}
C {lab_pin.sym} 2450 0 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2320 160 0 0 {name=MNSWP
L=0.15
W=12
nf=3
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2340 130 2340 110 {lab=nxp}
C {lab_pin.sym} 2340 110 0 1 {name=l73 lab=nxp}
C {lab_pin.sym} 2300 160 0 0 {name=l74 lab=dn}
N 2340 190 2340 210 {lab=nap}
C {lab_pin.sym} 2340 210 0 1 {name=l75 lab=nap}
N 2340 160 2450 160 {lab=vss}
C {lab_pin.sym} 2450 160 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2320 320 0 0 {name=MNSWM
L=0.15
W=12
nf=3
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2340 290 2340 270 {lab=nxm}
C {lab_pin.sym} 2340 270 0 1 {name=l77 lab=nxm}
C {lab_pin.sym} 2300 320 0 0 {name=l78 lab=up}
N 2340 350 2340 370 {lab=nam}
C {lab_pin.sym} 2340 370 0 1 {name=l79 lab=nam}
N 2340 320 2450 320 {lab=vss}
C {lab_pin.sym} 2450 320 0 1 {name=l80 lab=vss}
T {ncascode} 2740 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MNCASR
L=0.5
W=56
nf=14
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2820 -30 2820 -50 {lab=vbn}
C {lab_pin.sym} 2820 -50 0 1 {name=l81 lab=vbn}
C {lab_pin.sym} 2780 0 0 0 {name=l82 lab=vbnc}
N 2820 30 2820 50 {lab=nxr}
C {lab_pin.sym} 2820 50 0 1 {name=l83 lab=nxr}
N 2820 0 2930 0 {lab=vss}
C {lab_pin.sym} 2930 0 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 160 0 0 {name=MNCASP
L=0.5
W=56
nf=14
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2820 130 2820 110 {lab=outp}
C {lab_pin.sym} 2820 110 0 1 {name=l85 lab=outp}
C {lab_pin.sym} 2780 160 0 0 {name=l86 lab=vbnc}
N 2820 190 2820 210 {lab=nxp}
C {lab_pin.sym} 2820 210 0 1 {name=l87 lab=nxp}
N 2820 160 2930 160 {lab=vss}
C {lab_pin.sym} 2930 160 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 320 0 0 {name=MNCASM
L=0.5
W=56
nf=14
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2820 290 2820 270 {lab=outm}
C {lab_pin.sym} 2820 270 0 1 {name=l89 lab=outm}
C {lab_pin.sym} 2780 320 0 0 {name=l90 lab=vbnc}
N 2820 350 2820 370 {lab=nxm}
C {lab_pin.sym} 2820 370 0 1 {name=l91 lab=nxm}
N 2820 320 2930 320 {lab=vss}
C {lab_pin.sym} 2930 320 0 1 {name=l92 lab=vss}
T {no group} 3220 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3280 0 0 0 {name=MPCLP
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3300 30 3300 50 {lab=nxp}
C {lab_pin.sym} 3300 50 0 1 {name=l93 lab=nxp}
C {lab_pin.sym} 3260 0 0 0 {name=l94 lab=dn}
N 3300 -30 3300 -50 {lab=vcm}
C {lab_pin.sym} 3300 -50 0 1 {name=l95 lab=vcm}
N 3300 0 3410 0 {lab=vdd}
C {lab_pin.sym} 3410 0 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3280 160 0 0 {name=MPCLM
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3300 190 3300 210 {lab=nxm}
C {lab_pin.sym} 3300 210 0 1 {name=l97 lab=nxm}
C {lab_pin.sym} 3260 160 0 0 {name=l98 lab=up}
N 3300 130 3300 110 {lab=vcm}
C {lab_pin.sym} 3300 110 0 1 {name=l99 lab=vcm}
N 3300 160 3410 160 {lab=vdd}
C {lab_pin.sym} 3410 160 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3280 320 0 0 {name=MNCLP
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 290 3300 270 {lab=pxp}
C {lab_pin.sym} 3300 270 0 1 {name=l101 lab=pxp}
C {lab_pin.sym} 3260 320 0 0 {name=l102 lab=upb}
N 3300 350 3300 370 {lab=vcm}
C {lab_pin.sym} 3300 370 0 1 {name=l103 lab=vcm}
N 3300 320 3410 320 {lab=vss}
C {lab_pin.sym} 3410 320 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3280 480 0 0 {name=MNCLM
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 450 3300 430 {lab=pxm}
C {lab_pin.sym} 3300 430 0 1 {name=l105 lab=pxm}
C {lab_pin.sym} 3260 480 0 0 {name=l106 lab=dnb}
N 3300 510 3300 530 {lab=vcm}
C {lab_pin.sym} 3300 530 0 1 {name=l107 lab=vcm}
N 3300 480 3410 480 {lab=vss}
C {lab_pin.sym} 3410 480 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3280 640 0 0 {name=MNCB
L=2.05
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 610 3300 590 {lab=vbnc}
C {lab_pin.sym} 3300 590 0 1 {name=l109 lab=vbnc}
C {lab_pin.sym} 3260 640 0 0 {name=l110 lab=vbnc}
N 3300 670 3300 690 {lab=vss}
C {lab_pin.sym} 3300 690 0 1 {name=l111 lab=vss}
N 3300 640 3410 640 {lab=vss}
C {lab_pin.sym} 3410 640 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3280 800 0 0 {name=MPCB
L=0.6
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3300 830 3300 850 {lab=vbpc}
C {lab_pin.sym} 3300 850 0 1 {name=l113 lab=vbpc}
C {lab_pin.sym} 3260 800 0 0 {name=l114 lab=vbpc}
N 3300 770 3300 750 {lab=vdd}
C {lab_pin.sym} 3300 750 0 1 {name=l115 lab=vdd}
N 3300 800 3410 800 {lab=vdd}
C {lab_pin.sym} 3410 800 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3280 960 0 0 {name=MNVCM
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 930 3300 910 {lab=vcm}
C {lab_pin.sym} 3300 910 0 1 {name=l117 lab=vcm}
C {lab_pin.sym} 3260 960 0 0 {name=l118 lab=vcm}
N 3300 990 3300 1010 {lab=vss}
C {lab_pin.sym} 3300 1010 0 1 {name=l119 lab=vss}
N 3300 960 3410 960 {lab=vss}
C {lab_pin.sym} 3410 960 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3280 1120 0 0 {name=MPVCM
L=0.5
W=12
nf=12
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3300 1150 3300 1170 {lab=vcm}
C {lab_pin.sym} 3300 1170 0 1 {name=l121 lab=vcm}
C {lab_pin.sym} 3260 1120 0 0 {name=l122 lab=vcm}
N 3300 1090 3300 1070 {lab=vdd}
C {lab_pin.sym} 3300 1070 0 1 {name=l123 lab=vdd}
N 3300 1120 3410 1120 {lab=vdd}
C {lab_pin.sym} 3410 1120 0 1 {name=l124 lab=vdd}
