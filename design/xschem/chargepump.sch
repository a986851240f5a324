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
C {iopin.sym} 0 280 0 0 {name=p8 lab=outp sim_pinnumber=8}
C {iopin.sym} 0 320 0 0 {name=p9 lab=outm sim_pinnumber=9}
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
T {pcascode} 820 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=MPCASR
L=0.5
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 900 30 900 50 {lab=ibias}
C {lab_pin.sym} 900 50 0 1 {name=l21 lab=ibias}
C {lab_pin.sym} 860 0 0 0 {name=l22 lab=vbpc}
N 900 -30 900 -50 {lab=par}
C {lab_pin.sym} 900 -50 0 1 {name=l23 lab=par}
N 900 0 1010 0 {lab=vdd}
C {lab_pin.sym} 1010 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 160 0 0 {name=MPCASC
L=0.5
W=80
nf=10
mult=1
model=pfet_01v8
spiceprefix=X
}
N 900 190 900 210 {lab=vbn}
C {lab_pin.sym} 900 210 0 1 {name=l25 lab=vbn}
C {lab_pin.sym} 860 160 0 0 {name=l26 lab=vbpc}
N 900 130 900 110 {lab=pac}
C {lab_pin.sym} 900 110 0 1 {name=l27 lab=pac}
N 900 160 1010 160 {lab=vdd}
C {lab_pin.sym} 1010 160 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 320 0 0 {name=MPCASP
L=0.5
W=80
nf=10
mult=1
model=pfet_01v8
spiceprefix=X
}
N 900 350 900 370 {lab=pxp}
C {lab_pin.sym} 900 370 0 1 {name=l29 lab=pxp}
C {lab_pin.sym} 860 320 0 0 {name=l30 lab=vbpc}
N 900 290 900 270 {lab=pap}
C {lab_pin.sym} 900 270 0 1 {name=l31 lab=pap}
N 900 320 1010 320 {lab=vdd}
C {lab_pin.sym} 1010 320 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 480 0 0 {name=MPCASM
L=0.5
W=80
nf=10
mult=1
model=pfet_01v8
spiceprefix=X
}
N 900 510 900 530 {lab=pxm}
C {lab_pin.sym} 900 530 0 1 {name=l33 lab=pxm}
C {lab_pin.sym} 860 480 0 0 {name=l34 lab=vbpc}
N 900 450 900 430 {lab=pam}
C {lab_pin.sym} 900 430 0 1 {name=l35 lab=pam}
N 900 480 1010 480 {lab=vdd}
C {lab_pin.sym} 1010 480 0 1 {name=l36 lab=vdd}
T {psteer} 1300 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=MPSWP
L=0.15
W=44
nf=11
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1380 30 1380 50 {lab=outp}
C {lab_pin.sym} 1380 50 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 1340 0 0 0 {name=l38 lab=gsp}
N 1380 -30 1380 -50 {lab=pxp}
C {lab_pin.sym} 1380 -50 0 1 {name=l39 lab=pxp}
N 1380 0 1490 0 {lab=vdd}
C {lab_pin.sym} 1490 0 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 160 0 0 {name=MPDMP
L=0.15
W=44
nf=11
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1380 190 1380 210 {lab=dmp}
C {lab_pin.sym} 1380 210 0 1 {name=l41 lab=dmp}
C {lab_pin.sym} 1340 160 0 0 {name=l42 lab=gdp}
N 1380 130 1380 110 {lab=pxp}
C {lab_pin.sym} 1380 110 0 1 {name=l43 lab=pxp}
N 1380 160 1490 160 {lab=vdd}
C {lab_pin.sym} 1490 160 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 320 0 0 {name=MPSWM
L=0.15
W=44
nf=11
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1380 350 1380 370 {lab=outm}
C {lab_pin.sym} 1380 370 0 1 {name=l45 lab=outm}
C {lab_pin.sym} 1340 320 0 0 {name=l46 lab=gsm}
N 1380 290 1380 270 {lab=pxm}
C {lab_pin.sym} 1380 270 0 1 {name=l47 lab=pxm}
N 1380 320 1490 320 {lab=vdd}
C {lab_pin.sym} 1490 320 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 480 0 0 {name=MPDMM
L=0.15
W=44
nf=11
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1380 510 1380 530 {lab=dmm}
C {lab_pin.sym} 1380 530 0 1 {name=l49 lab=dmm}
C {lab_pin.sym} 1340 480 0 0 {name=l50 lab=gdm}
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
T {ncascode} 2260 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 0 0 0 {name=MNCASR
L=0.35
W=48
nf=12
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2340 -30 2340 -50 {lab=vbn}
C {lab_pin.sym} 2340 -50 0 1 {name=l65 lab=vbn}
C {lab_pin.sym} 2300 0 0 0 {name=l66 lab=vbnc}
N 2340 30 2340 50 {lab=nar}
C {lab_pin.sym} 2340 50 0 1 {name=l67 lab=nar}
N 2340 0 2450 0 {lab=vss}
C {lab_pin.sym} 2450 0 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2320 160 0 0 {name=MNCASP
L=0.35
W=48
nf=12
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2340 130 2340 110 {lab=nxp}
C {lab_pin.sym} 2340 110 0 1 {name=l69 lab=nxp}
C {lab_pin.sym} 2300 160 0 0 {name=l70 lab=vbnc}
N 2340 190 2340 210 {lab=nap}
C {lab_pin.sym} 2340 210 0 1 {name=l71 lab=nap}
N 2340 160 2450 160 {lab=vss}
C {lab_pin.sym} 2450 160 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2320 320 0 0 {name=MNCASM
L=0.35
W=48
nf=12
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2340 290 2340 270 {lab=nxm}
C {lab_pin.sym} 2340 270 0 1 {name=l73 lab=nxm}
C {lab_pin.sym} 2300 320 0 0 {name=l74 lab=vbnc}
N 2340 350 2340 370 {lab=nam}
C {lab_pin.sym} 2340 370 0 1 {name=l75 lab=nam}
N 2340 320 2450 320 {lab=vss}
C {lab_pin.sym} 2450 320 0 1 {name=l76 lab=vss}
T {nsteer} 2740 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MNSWP
L=0.15
W=12
nf=3
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2820 -30 2820 -50 {lab=outp}
C {lab_pin.sym} 2820 -50 0 1 {name=l77 lab=outp}
C {lab_pin.sym} 2780 0 0 0 {name=l78 lab=hsp}
N 2820 30 2820 50 {lab=nxp}
C {lab_pin.sym} 2820 50 0 1 {name=l79 lab=nxp}
N 2820 0 2930 0 {lab=vss}
C {lab_pin.sym} 2930 0 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 160 0 0 {name=MNDMP
L=0.15
W=12
nf=3
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2820 130 2820 110 {lab=dmp}
C {lab_pin.sym} 2820 110 0 1 {name=l81 lab=dmp}
C {lab_pin.sym} 2780 160 0 0 {name=l82 lab=hdp}
N 2820 190 2820 210 {lab=nxp}
C {lab_pin.sym} 2820 210 0 1 {name=l83 lab=nxp}
N 2820 160 2930 160 {lab=vss}
C {lab_pin.sym} 2930 160 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 320 0 0 {name=MNSWM
L=0.15
W=12
nf=3
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2820 290 2820 270 {lab=outm}
C {lab_pin.sym} 2820 270 0 1 {name=l85 lab=outm}
C {lab_pin.sym} 2780 320 0 0 {name=l86 lab=hsm}
N 2820 350 2820 370 {lab=nxm}
C {lab_pin.sym} 2820 370 0 1 {name=l87 lab=nxm}
N 2820 320 2930 320 {lab=vss}
C {lab_pin.sym} 2930 320 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 480 0 0 {name=MNDMM
L=0.15
W=12
nf=3
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2820 450 2820 430 {lab=dmm}
C {lab_pin.sym} 2820 430 0 1 {name=l89 lab=dmm}
C {lab_pin.sym} 2780 480 0 0 {name=l90 lab=hdm}
N 2820 510 2820 530 {lab=nxm}
C {lab_pin.sym} 2820 530 0 1 {name=l91 lab=nxm}
N 2820 480 2930 480 {lab=vss}
C {lab_pin.sym} 2930 480 0 1 {name=l92 lab=vss}
T {no group} 3220 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 0 0 0 {name=MNBIAS
L=6
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 -30 3300 -50 {lab=vbpc}
C {lab_pin.sym} 3300 -50 0 1 {name=l93 lab=vbpc}
C {lab_pin.sym} 3260 0 0 0 {name=l94 lab=vbn}
N 3300 30 3300 50 {lab=vss}
C {lab_pin.sym} 3300 50 0 1 {name=l95 lab=vss}
N 3300 0 3410 0 {lab=vss}
C {lab_pin.sym} 3410 0 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3280 160 0 0 {name=MNTAILP
L=6
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 130 3300 110 {lab=btp}
C {lab_pin.sym} 3300 110 0 1 {name=l97 lab=btp}
C {lab_pin.sym} 3260 160 0 0 {name=l98 lab=vbn}
N 3300 190 3300 210 {lab=vss}
C {lab_pin.sym} 3300 210 0 1 {name=l99 lab=vss}
N 3300 160 3410 160 {lab=vss}
C {lab_pin.sym} 3410 160 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3280 320 0 0 {name=MNTAILM
L=6
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 290 3300 270 {lab=btm}
C {lab_pin.sym} 3300 270 0 1 {name=l101 lab=btm}
C {lab_pin.sym} 3260 320 0 0 {name=l102 lab=vbn}
N 3300 350 3300 370 {lab=vss}
C {lab_pin.sym} 3300 370 0 1 {name=l103 lab=vss}
N 3300 320 3410 320 {lab=vss}
C {lab_pin.sym} 3410 320 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3280 480 0 0 {name=MNDRVSP
L=0.15
W=48
nf=6
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 450 3300 430 {lab=gsp}
C {lab_pin.sym} 3300 430 0 1 {name=l105 lab=gsp}
C {lab_pin.sym} 3260 480 0 0 {name=l106 lab=up}
N 3300 510 3300 530 {lab=vss}
C {lab_pin.sym} 3300 530 0 1 {name=l107 lab=vss}
N 3300 480 3410 480 {lab=vss}
C {lab_pin.sym} 3410 480 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3280 640 0 0 {name=MPDRVSP
L=0.15
W=48
nf=6
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3300 670 3300 690 {lab=gsp}
C {lab_pin.sym} 3300 690 0 1 {name=l109 lab=gsp}
C {lab_pin.sym} 3260 640 0 0 {name=l110 lab=up}
N 3300 610 3300 590 {lab=vdd}
C {lab_pin.sym} 3300 590 0 1 {name=l111 lab=vdd}
N 3300 640 3410 640 {lab=vdd}
C {lab_pin.sym} 3410 640 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3280 800 0 0 {name=MNDRVDP
L=0.15
W=48
nf=6
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 770 3300 750 {lab=gdp}
C {lab_pin.sym} 3300 750 0 1 {name=l113 lab=gdp}
C {lab_pin.sym} 3260 800 0 0 {name=l114 lab=upb}
N 3300 830 3300 850 {lab=vss}
C {lab_pin.sym} 3300 850 0 1 {name=l115 lab=vss}
N 3300 800 3410 800 {lab=vss}
C {lab_pin.sym} 3410 800 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3280 960 0 0 {name=MPDRVDP
L=0.15
W=48
nf=6
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3300 990 3300 1010 {lab=gdp}
C {lab_pin.sym} 3300 1010 0 1 {name=l117 lab=gdp}
C {lab_pin.sym} 3260 960 0 0 {name=l118 lab=upb}
N 3300 930 3300 910 {lab=vdd}
C {lab_pin.sym} 3300 910 0 1 {name=l119 lab=vdd}
N 3300 960 3410 960 {lab=vdd}
C {lab_pin.sym} 3410 960 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3280 1120 0 0 {name=MNDRVSM
L=0.15
W=48
nf=6
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 1090 3300 1070 {lab=gsm}
C {lab_pin.sym} 3300 1070 0 1 {name=l121 lab=gsm}
C {lab_pin.sym} 3260 1120 0 0 {name=l122 lab=dn}
N 3300 1150 3300 1170 {lab=vss}
C {lab_pin.sym} 3300 1170 0 1 {name=l123 lab=vss}
N 3300 1120 3410 1120 {lab=vss}
C {lab_pin.sym} 3410 1120 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3280 1280 0 0 {name=MPDRVSM
L=0.15
W=48
nf=6
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3300 1310 3300 1330 {lab=gsm}
C {lab_pin.sym} 3300 1330 0 1 {name=l125 lab=gsm}
C {lab_pin.sym} 3260 1280 0 0 {name=l126 lab=dn}
N 3300 1250 3300 1230 {lab=vdd}
C {lab_pin.sym} 3300 1230 0 1 {name=l127 lab=vdd}
N 3300 1280 3410 1280 {lab=vdd}
C {lab_pin.sym} 3410 1280 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3280 1440 0 0 {name=MNDRVDM
L=0.15
W=48
nf=6
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 1410 3300 1390 {lab=gdm}
C {lab_pin.sym} 3300 1390 0 1 {name=l129 lab=gdm}
C {lab_pin.sym} 3260 1440 0 0 {name=l130 lab=dnb}
N 3300 1470 3300 1490 {lab=vss}
C {lab_pin.sym} 3300 1490 0 1 {name=l131 lab=vss}
N 3300 1440 3410 1440 {lab=vss}
C {lab_pin.sym} 3410 1440 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3280 1600 0 0 {name=MPDRVDM
L=0.15
W=48
nf=6
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3300 1630 3300 1650 {lab=gdm}
C {lab_pin.sym} 3300 1650 0 1 {name=l133 lab=gdm}
C {lab_pin.sym} 3260 1600 0 0 {name=l134 lab=dnb}
N 3300 1570 3300 1550 {lab=vdd}
C {lab_pin.sym} 3300 1550 0 1 {name=l135 lab=vdd}
N 3300 1600 3410 1600 {lab=vdd}
C {lab_pin.sym} 3410 1600 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3280 1760 0 0 {name=MNDRVHSP
L=0.15
W=16
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 1730 3300 1710 {lab=hsp}
C {lab_pin.sym} 3300 1710 0 1 {name=l137 lab=hsp}
C {lab_pin.sym} 3260 1760 0 0 {name=l138 lab=dnb}
N 3300 1790 3300 1810 {lab=vss}
C {lab_pin.sym} 3300 1810 0 1 {name=l139 lab=vss}
N 3300 1760 3410 1760 {lab=vss}
C {lab_pin.sym} 3410 1760 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3280 1920 0 0 {name=MPDRVHSP
L=0.15
W=64
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3300 1950 3300 1970 {lab=hsp}
C {lab_pin.sym} 3300 1970 0 1 {name=l141 lab=hsp}
C {lab_pin.sym} 3260 1920 0 0 {name=l142 lab=dnb}
N 3300 1890 3300 1870 {lab=vdd}
C {lab_pin.sym} 3300 1870 0 1 {name=l143 lab=vdd}
N 3300 1920 3410 1920 {lab=vdd}
C {lab_pin.sym} 3410 1920 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3280 2080 0 0 {name=MNDRVHDP
L=0.15
W=16
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 2050 3300 2030 {lab=hdp}
C {lab_pin.sym} 3300 2030 0 1 {name=l145 lab=hdp}
C {lab_pin.sym} 3260 2080 0 0 {name=l146 lab=dn}
N 3300 2110 3300 2130 {lab=vss}
C {lab_pin.sym} 3300 2130 0 1 {name=l147 lab=vss}
N 3300 2080 3410 2080 {lab=vss}
C {lab_pin.sym} 3410 2080 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3280 2240 0 0 {name=MPDRVHDP
L=0.15
W=64
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3300 2270 3300 2290 {lab=hdp}
C {lab_pin.sym} 3300 2290 0 1 {name=l149 lab=hdp}
C {lab_pin.sym} 3260 2240 0 0 {name=l150 lab=dn}
N 3300 2210 3300 2190 {lab=vdd}
C {lab_pin.sym} 3300 2190 0 1 {name=l151 lab=vdd}
N 3300 2240 3410 2240 {lab=vdd}
C {lab_pin.sym} 3410 2240 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3280 2400 0 0 {name=MNDRVHSM
L=0.15
W=16
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 2370 3300 2350 {lab=hsm}
C {lab_pin.sym} 3300 2350 0 1 {name=l153 lab=hsm}
C {lab_pin.sym} 3260 2400 0 0 {name=l154 lab=upb}
N 3300 2430 3300 2450 {lab=vss}
C {lab_pin.sym} 3300 2450 0 1 {name=l155 lab=vss}
N 3300 2400 3410 2400 {lab=vss}
C {lab_pin.sym} 3410 2400 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3280 2560 0 0 {name=MPDRVHSM
L=0.15
W=64
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3300 2590 3300 2610 {lab=hsm}
C {lab_pin.sym} 3300 2610 0 1 {name=l157 lab=hsm}
C {lab_pin.sym} 3260 2560 0 0 {name=l158 lab=upb}
N 3300 2530 3300 2510 {lab=vdd}
C {lab_pin.sym} 3300 2510 0 1 {name=l159 lab=vdd}
N 3300 2560 3410 2560 {lab=vdd}
C {lab_pin.sym} 3410 2560 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3280 2720 0 0 {name=MNDRVHDM
L=0.15
W=16
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 2690 3300 2670 {lab=hdm}
C {lab_pin.sym} 3300 2670 0 1 {name=l161 lab=hdm}
C {lab_pin.sym} 3260 2720 0 0 {name=l162 lab=up}
N 3300 2750 3300 2770 {lab=vss}
C {lab_pin.sym} 3300 2770 0 1 {name=l163 lab=vss}
N 3300 2720 3410 2720 {lab=vss}
C {lab_pin.sym} 3410 2720 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3280 2880 0 0 {name=MPDRVHDM
L=0.15
W=64
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3300 2910 3300 2930 {lab=hdm}
C {lab_pin.sym} 3300 2930 0 1 {name=l165 lab=hdm}
C {lab_pin.sym} 3260 2880 0 0 {name=l166 lab=up}
N 3300 2850 3300 2830 {lab=vdd}
C {lab_pin.sym} 3300 2830 0 1 {name=l167 lab=vdd}
N 3300 2880 3410 2880 {lab=vdd}
C {lab_pin.sym} 3410 2880 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3280 3040 0 0 {name=MNBINP
L=0.5
W=8
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 3010 3300 2990 {lab=bxp}
C {lab_pin.sym} 3300 2990 0 1 {name=l169 lab=bxp}
C {lab_pin.sym} 3260 3040 0 0 {name=l170 lab=outp}
N 3300 3070 3300 3090 {lab=btp}
C {lab_pin.sym} 3300 3090 0 1 {name=l171 lab=btp}
N 3300 3040 3410 3040 {lab=vss}
C {lab_pin.sym} 3410 3040 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3280 3200 0 0 {name=MNBFBP
L=0.5
W=8
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 3170 3300 3150 {lab=dmp}
C {lab_pin.sym} 3300 3150 0 1 {name=l173 lab=dmp}
C {lab_pin.sym} 3260 3200 0 0 {name=l174 lab=dmp}
N 3300 3230 3300 3250 {lab=btp}
C {lab_pin.sym} 3300 3250 0 1 {name=l175 lab=btp}
N 3300 3200 3410 3200 {lab=vss}
C {lab_pin.sym} 3410 3200 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3280 3360 0 0 {name=MPBLDP
L=0.5
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3300 3390 3300 3410 {lab=bxp}
C {lab_pin.sym} 3300 3410 0 1 {name=l177 lab=bxp}
C {lab_pin.sym} 3260 3360 0 0 {name=l178 lab=bxp}
N 3300 3330 3300 3310 {lab=vdd}
C {lab_pin.sym} 3300 3310 0 1 {name=l179 lab=vdd}
N 3300 3360 3410 3360 {lab=vdd}
C {lab_pin.sym} 3410 3360 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3280 3520 0 0 {name=MPBLOP
L=0.5
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3300 3550 3300 3570 {lab=dmp}
C {lab_pin.sym} 3300 3570 0 1 {name=l181 lab=dmp}
C {lab_pin.sym} 3260 3520 0 0 {name=l182 lab=bxp}
N 3300 3490 3300 3470 {lab=vdd}
C {lab_pin.sym} 3300 3470 0 1 {name=l183 lab=vdd}
N 3300 3520 3410 3520 {lab=vdd}
C {lab_pin.sym} 3410 3520 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3280 3680 0 0 {name=MNCDP
L=8
W=560
nf=70
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 3650 3300 3630 {lab=vss}
C {lab_pin.sym} 3300 3630 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 3260 3680 0 0 {name=l186 lab=dmp}
N 3300 3710 3300 3730 {lab=vss}
C {lab_pin.sym} 3300 3730 0 1 {name=l187 lab=vss}
N 3300 3680 3410 3680 {lab=vss}
C {lab_pin.sym} 3410 3680 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3280 3840 0 0 {name=MNBINM
L=0.5
W=8
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 3810 3300 3790 {lab=bxm}
C {lab_pin.sym} 3300 3790 0 1 {name=l189 lab=bxm}
C {lab_pin.sym} 3260 3840 0 0 {name=l190 lab=outm}
N 3300 3870 3300 3890 {lab=btm}
C {lab_pin.sym} 3300 3890 0 1 {name=l191 lab=btm}
N 3300 3840 3410 3840 {lab=vss}
C {lab_pin.sym} 3410 3840 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3280 4000 0 0 {name=MNBFBM
L=0.5
W=8
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 3970 3300 3950 {lab=dmm}
C {lab_pin.sym} 3300 3950 0 1 {name=l193 lab=dmm}
C {lab_pin.sym} 3260 4000 0 0 {name=l194 lab=dmm}
N 3300 4030 3300 4050 {lab=btm}
C {lab_pin.sym} 3300 4050 0 1 {name=l195 lab=btm}
N 3300 4000 3410 4000 {lab=vss}
C {lab_pin.sym} 3410 4000 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3280 4160 0 0 {name=MPBLDM
L=0.5
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3300 4190 3300 4210 {lab=bxm}
C {lab_pin.sym} 3300 4210 0 1 {name=l197 lab=bxm}
C {lab_pin.sym} 3260 4160 0 0 {name=l198 lab=bxm}
N 3300 4130 3300 4110 {lab=vdd}
C {lab_pin.sym} 3300 4110 0 1 {name=l199 lab=vdd}
N 3300 4160 3410 4160 {lab=vdd}
C {lab_pin.sym} 3410 4160 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3280 4320 0 0 {name=MPBLOM
L=0.5
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3300 4350 3300 4370 {lab=dmm}
C {lab_pin.sym} 3300 4370 0 1 {name=l201 lab=dmm}
C {lab_pin.sym} 3260 4320 0 0 {name=l202 lab=bxm}
N 3300 4290 3300 4270 {lab=vdd}
C {lab_pin.sym} 3300 4270 0 1 {name=l203 lab=vdd}
N 3300 4320 3410 4320 {lab=vdd}
C {lab_pin.sym} 3410 4320 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3280 4480 0 0 {name=MNCDM
L=8
W=560
nf=70
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 4450 3300 4430 {lab=vss}
C {lab_pin.sym} 3300 4430 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 3260 4480 0 0 {name=l206 lab=dmm}
N 3300 4510 3300 4530 {lab=vss}
C {lab_pin.sym} 3300 4530 0 1 {name=l207 lab=vss}
N 3300 4480 3410 4480 {lab=vss}
C {lab_pin.sym} 3410 4480 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3280 4640 0 0 {name=MNCB
L=1.55
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 4610 3300 4590 {lab=vbnc}
C {lab_pin.sym} 3300 4590 0 1 {name=l209 lab=vbnc}
C {lab_pin.sym} 3260 4640 0 0 {name=l210 lab=vbnc}
N 3300 4670 3300 4690 {lab=vss}
C {lab_pin.sym} 3300 4690 0 1 {name=l211 lab=vss}
N 3300 4640 3410 4640 {lab=vss}
C {lab_pin.sym} 3410 4640 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3280 4800 0 0 {name=MPCB
L=0.8
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3300 4830 3300 4850 {lab=vbpc}
C {lab_pin.sym} 3300 4850 0 1 {name=l213 lab=vbpc}
C {lab_pin.sym} 3260 4800 0 0 {name=l214 lab=vbpc}
N 3300 4770 3300 4750 {lab=vdd}
C {lab_pin.sym} 3300 4750 0 1 {name=l215 lab=vdd}
N 3300 4800 3410 4800 {lab=vdd}
C {lab_pin.sym} 3410 4800 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3280 4960 0 0 {name=MNCBC
L=8
W=40
nf=5
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 4930 3300 4910 {lab=vss}
C {lab_pin.sym} 3300 4910 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 3260 4960 0 0 {name=l218 lab=vbnc}
N 3300 4990 3300 5010 {lab=vss}
C {lab_pin.sym} 3300 5010 0 1 {name=l219 lab=vss}
N 3300 4960 3410 4960 {lab=vss}
C {lab_pin.sym} 3410 4960 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3280 5120 0 0 {name=MPCBC
L=8
W=40
nf=5
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3300 5150 3300 5170 {lab=vdd}
C {lab_pin.sym} 3300 5170 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 3260 5120 0 0 {name=l222 lab=vbpc}
N 3300 5090 3300 5070 {lab=vdd}
C {lab_pin.sym} 3300 5070 0 1 {name=l223 lab=vdd}
N 3300 5120 3410 5120 {lab=vdd}
C {lab_pin.sym} 3410 5120 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3280 5280 0 0 {name=MPSUP
L=8
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3300 5310 3300 5330 {lab=sup}
C {lab_pin.sym} 3300 5330 0 1 {name=l225 lab=sup}
C {lab_pin.sym} 3260 5280 0 0 {name=l226 lab=vss}
N 3300 5250 3300 5230 {lab=vdd}
C {lab_pin.sym} 3300 5230 0 1 {name=l227 lab=vdd}
N 3300 5280 3410 5280 {lab=vdd}
C {lab_pin.sym} 3410 5280 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3280 5440 0 0 {name=MNSUD
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 5410 3300 5390 {lab=sup}
C {lab_pin.sym} 3300 5390 0 1 {name=l229 lab=sup}
C {lab_pin.sym} 3260 5440 0 0 {name=l230 lab=vbn}
N 3300 5470 3300 5490 {lab=vss}
C {lab_pin.sym} 3300 5490 0 1 {name=l231 lab=vss}
N 3300 5440 3410 5440 {lab=vss}
C {lab_pin.sym} 3410 5440 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3280 5600 0 0 {name=MNSUK
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3300 5570 3300 5550 {lab=vbpc}
C {lab_pin.sym} 3300 5550 0 1 {name=l233 lab=vbpc}
C {lab_pin.sym} 3260 5600 0 0 {name=l234 lab=sup}
N 3300 5630 3300 5650 {lab=vss}
C {lab_pin.sym} 3300 5650 0 1 {name=l235 lab=vss}
N 3300 5600 3410 5600 {lab=vss}
C {lab_pin.sym} 3410 5600 0 1 {name=l236 lab=vss}
