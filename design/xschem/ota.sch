v {xschem version=3.4.7 file_version=1.2
* Written by bados schematic ota. Run it again rather than edit this file.
}
G {}
K {}
V {}
S {}
E {}
T {ota} 0 -200 0 0 0.6 0.6 {}
T {ports} -40 -80 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vddh sim_pinnumber=1}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} 0 80 0 0 {name=p3 lab=ibias sim_pinnumber=3}
C {ipin.sym} 0 120 0 0 {name=p4 lab=vcm sim_pinnumber=4}
C {ipin.sym} 0 160 0 0 {name=p5 lab=inp sim_pinnumber=5}
C {ipin.sym} 0 200 0 0 {name=p6 lab=inm sim_pinnumber=6}
C {iopin.sym} 0 240 0 0 {name=p7 lab=outp sim_pinnumber=7}
C {iopin.sym} 0 280 0 0 {name=p8 lab=outm sim_pinnumber=8}
T {pair} 340 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MP1
L=2.5
W=768
nf=96
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 420 30 420 50 {lab=fm}
C {lab_pin.sym} 420 50 0 1 {name=l1 lab=fm}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=inp}
N 420 -30 420 -50 {lab=tail}
C {lab_pin.sym} 420 -50 0 1 {name=l3 lab=tail}
N 420 0 530 0 {lab=tail}
C {lab_pin.sym} 530 0 0 1 {name=l4 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 160 0 0 {name=MP2
L=2.5
W=768
nf=96
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 420 190 420 210 {lab=fp}
C {lab_pin.sym} 420 210 0 1 {name=l5 lab=fp}
C {lab_pin.sym} 380 160 0 0 {name=l6 lab=inm}
N 420 130 420 110 {lab=tail}
C {lab_pin.sym} 420 110 0 1 {name=l7 lab=tail}
N 420 160 530 160 {lab=tail}
C {lab_pin.sym} 530 160 0 1 {name=l8 lab=tail}
T {sink} 820 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 0 0 0 {name=MN1
L=8
W=192
nf=24
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 900 -30 900 -50 {lab=fp}
C {lab_pin.sym} 900 -50 0 1 {name=l9 lab=fp}
C {lab_pin.sym} 860 0 0 0 {name=l10 lab=vbn}
N 900 30 900 50 {lab=vss}
C {lab_pin.sym} 900 50 0 1 {name=l11 lab=vss}
N 900 0 1010 0 {lab=vss}
C {lab_pin.sym} 1010 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 160 0 0 {name=MN2
L=8
W=192
nf=24
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 900 130 900 110 {lab=fm}
C {lab_pin.sym} 900 110 0 1 {name=l13 lab=fm}
C {lab_pin.sym} 860 160 0 0 {name=l14 lab=vbn}
N 900 190 900 210 {lab=vss}
C {lab_pin.sym} 900 210 0 1 {name=l15 lab=vss}
N 900 160 1010 160 {lab=vss}
C {lab_pin.sym} 1010 160 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 320 0 0 {name=MNR
L=8
W=48
nf=6
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 900 290 900 270 {lab=xr}
C {lab_pin.sym} 900 270 0 1 {name=l17 lab=xr}
C {lab_pin.sym} 860 320 0 0 {name=l18 lab=vbn}
N 900 350 900 370 {lab=vss}
C {lab_pin.sym} 900 370 0 1 {name=l19 lab=vss}
N 900 320 1010 320 {lab=vss}
C {lab_pin.sym} 1010 320 0 1 {name=l20 lab=vss}
T {ncascode} 1300 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 0 0 0 {name=MC1
L=1
W=44
nf=11
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1380 -30 1380 -50 {lab=outp}
C {lab_pin.sym} 1380 -50 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 1340 0 0 0 {name=l22 lab=vbnc}
N 1380 30 1380 50 {lab=fp}
C {lab_pin.sym} 1380 50 0 1 {name=l23 lab=fp}
N 1380 0 1490 0 {lab=vss}
C {lab_pin.sym} 1490 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 160 0 0 {name=MC2
L=1
W=44
nf=11
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1380 130 1380 110 {lab=outm}
C {lab_pin.sym} 1380 110 0 1 {name=l25 lab=outm}
C {lab_pin.sym} 1340 160 0 0 {name=l26 lab=vbnc}
N 1380 190 1380 210 {lab=fm}
C {lab_pin.sym} 1380 210 0 1 {name=l27 lab=fm}
N 1380 160 1490 160 {lab=vss}
C {lab_pin.sym} 1490 160 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 320 0 0 {name=MCR
L=1
W=24
nf=6
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1380 290 1380 270 {lab=vbn}
C {lab_pin.sym} 1380 270 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 1340 320 0 0 {name=l30 lab=vbnc}
N 1380 350 1380 370 {lab=xr}
C {lab_pin.sym} 1380 370 0 1 {name=l31 lab=xr}
N 1380 320 1490 320 {lab=vss}
C {lab_pin.sym} 1490 320 0 1 {name=l32 lab=vss}
T {source} 1780 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 0 0 0 {name=MS1
L=8
W=128
nf=16
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1860 30 1860 50 {lab=sp}
C {lab_pin.sym} 1860 50 0 1 {name=l33 lab=sp}
C {lab_pin.sym} 1820 0 0 0 {name=l34 lab=vbp}
N 1860 -30 1860 -50 {lab=vddh}
C {lab_pin.sym} 1860 -50 0 1 {name=l35 lab=vddh}
N 1860 0 1970 0 {lab=vddh}
C {lab_pin.sym} 1970 0 0 1 {name=l36 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 160 0 0 {name=MS2
L=8
W=128
nf=16
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1860 190 1860 210 {lab=sm}
C {lab_pin.sym} 1860 210 0 1 {name=l37 lab=sm}
C {lab_pin.sym} 1820 160 0 0 {name=l38 lab=vbp}
N 1860 130 1860 110 {lab=vddh}
C {lab_pin.sym} 1860 110 0 1 {name=l39 lab=vddh}
N 1860 160 1970 160 {lab=vddh}
C {lab_pin.sym} 1970 160 0 1 {name=l40 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 320 0 0 {name=MSR
L=8
W=32
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1860 350 1860 370 {lab=yr}
C {lab_pin.sym} 1860 370 0 1 {name=l41 lab=yr}
C {lab_pin.sym} 1820 320 0 0 {name=l42 lab=vbp}
N 1860 290 1860 270 {lab=vddh}
C {lab_pin.sym} 1860 270 0 1 {name=l43 lab=vddh}
N 1860 320 1970 320 {lab=vddh}
C {lab_pin.sym} 1970 320 0 1 {name=l44 lab=vddh}
T {pcascode} 2260 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2320 0 0 0 {name=MQ1
L=1
W=40
nf=10
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2340 30 2340 50 {lab=outp}
C {lab_pin.sym} 2340 50 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 2300 0 0 0 {name=l46 lab=vbpc}
N 2340 -30 2340 -50 {lab=sp}
C {lab_pin.sym} 2340 -50 0 1 {name=l47 lab=sp}
N 2340 0 2450 0 {lab=vddh}
C {lab_pin.sym} 2450 0 0 1 {name=l48 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2320 160 0 0 {name=MQ2
L=1
W=40
nf=10
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2340 190 2340 210 {lab=outm}
C {lab_pin.sym} 2340 210 0 1 {name=l49 lab=outm}
C {lab_pin.sym} 2300 160 0 0 {name=l50 lab=vbpc}
N 2340 130 2340 110 {lab=sm}
C {lab_pin.sym} 2340 110 0 1 {name=l51 lab=sm}
N 2340 160 2450 160 {lab=vddh}
C {lab_pin.sym} 2450 160 0 1 {name=l52 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2320 320 0 0 {name=MQR
L=1
W=8
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2340 350 2340 370 {lab=vbp}
C {lab_pin.sym} 2340 370 0 1 {name=l53 lab=vbp}
C {lab_pin.sym} 2300 320 0 0 {name=l54 lab=vbpc}
N 2340 290 2340 270 {lab=yr}
C {lab_pin.sym} 2340 270 0 1 {name=l55 lab=yr}
N 2340 320 2450 320 {lab=vddh}
C {lab_pin.sym} 2450 320 0 1 {name=l56 lab=vddh}
T {tail} 2740 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=MPT
L=4
W=144
nf=72
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2820 30 2820 50 {lab=tail}
C {lab_pin.sym} 2820 50 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 2780 0 0 0 {name=l58 lab=vbt}
N 2820 -30 2820 -50 {lab=vddh}
C {lab_pin.sym} 2820 -50 0 1 {name=l59 lab=vddh}
N 2820 0 2930 0 {lab=vddh}
C {lab_pin.sym} 2930 0 0 1 {name=l60 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 160 0 0 {name=MPTR
L=4
W=36
nf=18
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2820 190 2820 210 {lab=vbt}
C {lab_pin.sym} 2820 210 0 1 {name=l61 lab=vbt}
C {lab_pin.sym} 2780 160 0 0 {name=l62 lab=vbt}
N 2820 130 2820 110 {lab=vddh}
C {lab_pin.sym} 2820 110 0 1 {name=l63 lab=vddh}
N 2820 160 2930 160 {lab=vddh}
C {lab_pin.sym} 2930 160 0 1 {name=l64 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 320 0 0 {name=MPTA
L=4
W=72
nf=36
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2820 350 2820 370 {lab=ta}
C {lab_pin.sym} 2820 370 0 1 {name=l65 lab=ta}
C {lab_pin.sym} 2780 320 0 0 {name=l66 lab=vbt}
N 2820 290 2820 270 {lab=vddh}
C {lab_pin.sym} 2820 270 0 1 {name=l67 lab=vddh}
N 2820 320 2930 320 {lab=vddh}
C {lab_pin.sym} 2930 320 0 1 {name=l68 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 480 0 0 {name=MPTB
L=4
W=72
nf=36
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2820 510 2820 530 {lab=tb}
C {lab_pin.sym} 2820 530 0 1 {name=l69 lab=tb}
C {lab_pin.sym} 2780 480 0 0 {name=l70 lab=vbt}
N 2820 450 2820 430 {lab=vddh}
C {lab_pin.sym} 2820 430 0 1 {name=l71 lab=vddh}
N 2820 480 2930 480 {lab=vddh}
C {lab_pin.sym} 2930 480 0 1 {name=l72 lab=vddh}
T {cmfbp} 3220 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3280 0 0 0 {name=MPA
L=1
W=28
nf=14
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3300 30 3300 50 {lab=tail}
C {lab_pin.sym} 3300 50 0 1 {name=l73 lab=tail}
C {lab_pin.sym} 3260 0 0 0 {name=l74 lab=vcmp}
N 3300 -30 3300 -50 {lab=vddh}
C {lab_pin.sym} 3300 -50 0 1 {name=l75 lab=vddh}
N 3300 0 3410 0 {lab=vddh}
C {lab_pin.sym} 3410 0 0 1 {name=l76 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3280 160 0 0 {name=MPD
L=1
W=14
nf=7
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3300 190 3300 210 {lab=vcmp}
C {lab_pin.sym} 3300 210 0 1 {name=l77 lab=vcmp}
C {lab_pin.sym} 3260 160 0 0 {name=l78 lab=vcmp}
N 3300 130 3300 110 {lab=vddh}
C {lab_pin.sym} 3300 110 0 1 {name=l79 lab=vddh}
N 3300 160 3410 160 {lab=vddh}
C {lab_pin.sym} 3410 160 0 1 {name=l80 lab=vddh}
T {sensea} 3700 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3760 0 0 0 {name=MDA1
L=1
W=4
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3780 30 3780 50 {lab=x}
C {lab_pin.sym} 3780 50 0 1 {name=l81 lab=x}
C {lab_pin.sym} 3740 0 0 0 {name=l82 lab=outp}
N 3780 -30 3780 -50 {lab=ta}
C {lab_pin.sym} 3780 -50 0 1 {name=l83 lab=ta}
N 3780 0 3890 0 {lab=ta}
C {lab_pin.sym} 3890 0 0 1 {name=l84 lab=ta}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3760 160 0 0 {name=MDA2
L=1
W=4
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3780 190 3780 210 {lab=y}
C {lab_pin.sym} 3780 210 0 1 {name=l85 lab=y}
C {lab_pin.sym} 3740 160 0 0 {name=l86 lab=vcm}
N 3780 130 3780 110 {lab=ta}
C {lab_pin.sym} 3780 110 0 1 {name=l87 lab=ta}
N 3780 160 3890 160 {lab=ta}
C {lab_pin.sym} 3890 160 0 1 {name=l88 lab=ta}
T {senseb} 4180 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4240 0 0 0 {name=MDB1
L=1
W=4
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 4260 30 4260 50 {lab=x}
C {lab_pin.sym} 4260 50 0 1 {name=l89 lab=x}
C {lab_pin.sym} 4220 0 0 0 {name=l90 lab=outm}
N 4260 -30 4260 -50 {lab=tb}
C {lab_pin.sym} 4260 -50 0 1 {name=l91 lab=tb}
N 4260 0 4370 0 {lab=tb}
C {lab_pin.sym} 4370 0 0 1 {name=l92 lab=tb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4240 160 0 0 {name=MDB2
L=1
W=4
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 4260 190 4260 210 {lab=y}
C {lab_pin.sym} 4260 210 0 1 {name=l93 lab=y}
C {lab_pin.sym} 4220 160 0 0 {name=l94 lab=vcm}
N 4260 130 4260 110 {lab=tb}
C {lab_pin.sym} 4260 110 0 1 {name=l95 lab=tb}
N 4260 160 4370 160 {lab=tb}
C {lab_pin.sym} 4370 160 0 1 {name=l96 lab=tb}
T {cmfbn} 4660 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4720 0 0 0 {name=MX
L=1
W=6
nf=3
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 4740 -30 4740 -50 {lab=x}
C {lab_pin.sym} 4740 -50 0 1 {name=l97 lab=x}
C {lab_pin.sym} 4700 0 0 0 {name=l98 lab=x}
N 4740 30 4740 50 {lab=vss}
C {lab_pin.sym} 4740 50 0 1 {name=l99 lab=vss}
N 4740 0 4850 0 {lab=vss}
C {lab_pin.sym} 4850 0 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4720 160 0 0 {name=MY
L=1
W=6
nf=3
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 4740 130 4740 110 {lab=y}
C {lab_pin.sym} 4740 110 0 1 {name=l101 lab=y}
C {lab_pin.sym} 4700 160 0 0 {name=l102 lab=y}
N 4740 190 4740 210 {lab=vss}
C {lab_pin.sym} 4740 210 0 1 {name=l103 lab=vss}
N 4740 160 4850 160 {lab=vss}
C {lab_pin.sym} 4850 160 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4720 320 0 0 {name=MXM
L=1
W=6
nf=3
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 4740 290 4740 270 {lab=vcmp}
C {lab_pin.sym} 4740 270 0 1 {name=l105 lab=vcmp}
C {lab_pin.sym} 4700 320 0 0 {name=l106 lab=x}
N 4740 350 4740 370 {lab=vss}
C {lab_pin.sym} 4740 370 0 1 {name=l107 lab=vss}
N 4740 320 4850 320 {lab=vss}
C {lab_pin.sym} 4850 320 0 1 {name=l108 lab=vss}
T {biasn} 5140 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5200 0 0 0 {name=MNB
L=4
W=16
nf=8
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 5220 -30 5220 -50 {lab=ibias}
C {lab_pin.sym} 5220 -50 0 1 {name=l109 lab=ibias}
C {lab_pin.sym} 5180 0 0 0 {name=l110 lab=ibias}
N 5220 30 5220 50 {lab=vss}
C {lab_pin.sym} 5220 50 0 1 {name=l111 lab=vss}
N 5220 0 5330 0 {lab=vss}
C {lab_pin.sym} 5330 0 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5200 160 0 0 {name=MNBT
L=4
W=14
nf=7
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 5220 130 5220 110 {lab=vbt}
C {lab_pin.sym} 5220 110 0 1 {name=l113 lab=vbt}
C {lab_pin.sym} 5180 160 0 0 {name=l114 lab=ibias}
N 5220 190 5220 210 {lab=vss}
C {lab_pin.sym} 5220 210 0 1 {name=l115 lab=vss}
N 5220 160 5330 160 {lab=vss}
C {lab_pin.sym} 5330 160 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5200 320 0 0 {name=MNBP
L=4
W=14
nf=7
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 5220 290 5220 270 {lab=vbp}
C {lab_pin.sym} 5220 270 0 1 {name=l117 lab=vbp}
C {lab_pin.sym} 5180 320 0 0 {name=l118 lab=ibias}
N 5220 350 5220 370 {lab=vss}
C {lab_pin.sym} 5220 370 0 1 {name=l119 lab=vss}
N 5220 320 5330 320 {lab=vss}
C {lab_pin.sym} 5330 320 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5200 480 0 0 {name=MNBC
L=4
W=6
nf=3
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 5220 450 5220 430 {lab=vbpc}
C {lab_pin.sym} 5220 430 0 1 {name=l121 lab=vbpc}
C {lab_pin.sym} 5180 480 0 0 {name=l122 lab=ibias}
N 5220 510 5220 530 {lab=vss}
C {lab_pin.sym} 5220 530 0 1 {name=l123 lab=vss}
N 5220 480 5330 480 {lab=vss}
C {lab_pin.sym} 5330 480 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5200 640 0 0 {name=MNBM
L=4
W=16
nf=8
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 5220 610 5220 590 {lab=pb}
C {lab_pin.sym} 5220 590 0 1 {name=l125 lab=pb}
C {lab_pin.sym} 5180 640 0 0 {name=l126 lab=ibias}
N 5220 670 5220 690 {lab=vss}
C {lab_pin.sym} 5220 690 0 1 {name=l127 lab=vss}
N 5220 640 5330 640 {lab=vss}
C {lab_pin.sym} 5330 640 0 1 {name=l128 lab=vss}
T {biasp} 5620 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5680 0 0 0 {name=MPB
L=4
W=16
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 5700 30 5700 50 {lab=pb}
C {lab_pin.sym} 5700 50 0 1 {name=l129 lab=pb}
C {lab_pin.sym} 5660 0 0 0 {name=l130 lab=pb}
N 5700 -30 5700 -50 {lab=vddh}
C {lab_pin.sym} 5700 -50 0 1 {name=l131 lab=vddh}
N 5700 0 5810 0 {lab=vddh}
C {lab_pin.sym} 5810 0 0 1 {name=l132 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5680 160 0 0 {name=MPBN
L=4
W=28
nf=14
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 5700 190 5700 210 {lab=vbn}
C {lab_pin.sym} 5700 210 0 1 {name=l133 lab=vbn}
C {lab_pin.sym} 5660 160 0 0 {name=l134 lab=pb}
N 5700 130 5700 110 {lab=vddh}
C {lab_pin.sym} 5700 110 0 1 {name=l135 lab=vddh}
N 5700 160 5810 160 {lab=vddh}
C {lab_pin.sym} 5810 160 0 1 {name=l136 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5680 320 0 0 {name=MPBC
L=4
W=8
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 5700 350 5700 370 {lab=vbnc}
C {lab_pin.sym} 5700 370 0 1 {name=l137 lab=vbnc}
C {lab_pin.sym} 5660 320 0 0 {name=l138 lab=pb}
N 5700 290 5700 270 {lab=vddh}
C {lab_pin.sym} 5700 270 0 1 {name=l139 lab=vddh}
N 5700 320 5810 320 {lab=vddh}
C {lab_pin.sym} 5810 320 0 1 {name=l140 lab=vddh}
T {cascbias} 6100 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6160 0 0 0 {name=MBN
L=4
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 6180 -30 6180 -50 {lab=vbnc}
C {lab_pin.sym} 6180 -50 0 1 {name=l141 lab=vbnc}
C {lab_pin.sym} 6140 0 0 0 {name=l142 lab=vbnc}
N 6180 30 6180 50 {lab=vss}
C {lab_pin.sym} 6180 50 0 1 {name=l143 lab=vss}
N 6180 0 6290 0 {lab=vss}
C {lab_pin.sym} 6290 0 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6160 160 0 0 {name=MBP
L=4
W=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 6180 190 6180 210 {lab=vbpc}
C {lab_pin.sym} 6180 210 0 1 {name=l145 lab=vbpc}
C {lab_pin.sym} 6140 160 0 0 {name=l146 lab=vbpc}
N 6180 130 6180 110 {lab=vddh}
C {lab_pin.sym} 6180 110 0 1 {name=l147 lab=vddh}
N 6180 160 6290 160 {lab=vddh}
C {lab_pin.sym} 6290 160 0 1 {name=l148 lab=vddh}
T {co} 6580 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6640 0 0 0 {name=CO1
W=19.21
L=19.21
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 6640 -30 6640 -50 {lab=outp}
C {lab_pin.sym} 6640 -50 0 1 {name=l149 lab=outp}
N 6640 30 6640 50 {lab=vss}
C {lab_pin.sym} 6640 50 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6640 160 0 0 {name=CO2
W=19.21
L=19.21
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 6640 130 6640 110 {lab=outm}
C {lab_pin.sym} 6640 110 0 1 {name=l151 lab=outm}
N 6640 190 6640 210 {lab=vss}
C {lab_pin.sym} 6640 210 0 1 {name=l152 lab=vss}
