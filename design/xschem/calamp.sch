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
T {reset} 820 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 0 0 0 {name=MRP
L=0.5
W=24
nf=6
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 900 -30 900 -50 {lab=otap}
C {lab_pin.sym} 900 -50 0 1 {name=l17 lab=otap}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=rst}
N 900 30 900 50 {lab=vcm}
C {lab_pin.sym} 900 50 0 1 {name=l19 lab=vcm}
N 900 0 1010 0 {lab=vss}
C {lab_pin.sym} 1010 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 160 0 0 {name=MRM
L=0.5
W=24
nf=6
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 900 130 900 110 {lab=otam}
C {lab_pin.sym} 900 110 0 1 {name=l21 lab=otam}
C {lab_pin.sym} 860 160 0 0 {name=l22 lab=rst}
N 900 190 900 210 {lab=vcm}
C {lab_pin.sym} 900 210 0 1 {name=l23 lab=vcm}
N 900 160 1010 160 {lab=vss}
C {lab_pin.sym} 1010 160 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 320 0 0 {name=MSH
L=0.5
W=24
nf=6
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 900 290 900 270 {lab=otap}
C {lab_pin.sym} 900 270 0 1 {name=l25 lab=otap}
C {lab_pin.sym} 860 320 0 0 {name=l26 lab=hlds}
N 900 350 900 370 {lab=otam}
C {lab_pin.sym} 900 370 0 1 {name=l27 lab=otam}
N 900 320 1010 320 {lab=vss}
C {lab_pin.sym} 1010 320 0 1 {name=l28 lab=vss}
T {logic} 1300 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 0 0 0 {name=MNO1
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1380 -30 1380 -50 {lab=calx}
C {lab_pin.sym} 1380 -50 0 1 {name=l29 lab=calx}
C {lab_pin.sym} 1340 0 0 0 {name=l30 lab=enh}
N 1380 30 1380 50 {lab=vss}
C {lab_pin.sym} 1380 50 0 1 {name=l31 lab=vss}
N 1380 0 1490 0 {lab=vss}
C {lab_pin.sym} 1490 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 160 0 0 {name=MNO2
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1380 130 1380 110 {lab=calx}
C {lab_pin.sym} 1380 110 0 1 {name=l33 lab=calx}
C {lab_pin.sym} 1340 160 0 0 {name=l34 lab=rsh}
N 1380 190 1380 210 {lab=vss}
C {lab_pin.sym} 1380 210 0 1 {name=l35 lab=vss}
N 1380 160 1490 160 {lab=vss}
C {lab_pin.sym} 1490 160 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 320 0 0 {name=MPO1
L=0.5
W=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1380 350 1380 370 {lab=norm}
C {lab_pin.sym} 1380 370 0 1 {name=l37 lab=norm}
C {lab_pin.sym} 1340 320 0 0 {name=l38 lab=enh}
N 1380 290 1380 270 {lab=vddh}
C {lab_pin.sym} 1380 270 0 1 {name=l39 lab=vddh}
N 1380 320 1490 320 {lab=vddh}
C {lab_pin.sym} 1490 320 0 1 {name=l40 lab=vddh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 480 0 0 {name=MPO2
L=0.5
W=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1380 510 1380 530 {lab=calx}
C {lab_pin.sym} 1380 530 0 1 {name=l41 lab=calx}
C {lab_pin.sym} 1340 480 0 0 {name=l42 lab=rsh}
N 1380 450 1380 430 {lab=norm}
C {lab_pin.sym} 1380 430 0 1 {name=l43 lab=norm}
N 1380 480 1490 480 {lab=vddh}
C {lab_pin.sym} 1490 480 0 1 {name=l44 lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 640 0 0 {name=MNCAL
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1380 610 1380 590 {lab=cal}
C {lab_pin.sym} 1380 590 0 1 {name=l45 lab=cal}
C {lab_pin.sym} 1340 640 0 0 {name=l46 lab=calx}
N 1380 670 1380 690 {lab=vss}
C {lab_pin.sym} 1380 690 0 1 {name=l47 lab=vss}
N 1380 640 1490 640 {lab=vss}
C {lab_pin.sym} 1490 640 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 800 0 0 {name=MPCAL
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1380 830 1380 850 {lab=cal}
C {lab_pin.sym} 1380 850 0 1 {name=l49 lab=cal}
C {lab_pin.sym} 1340 800 0 0 {name=l50 lab=calx}
N 1380 770 1380 750 {lab=vddh}
C {lab_pin.sym} 1380 750 0 1 {name=l51 lab=vddh}
N 1380 800 1490 800 {lab=vddh}
C {lab_pin.sym} 1490 800 0 1 {name=l52 lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 960 0 0 {name=MNCLB
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1380 930 1380 910 {lab=calb}
C {lab_pin.sym} 1380 910 0 1 {name=l53 lab=calb}
C {lab_pin.sym} 1340 960 0 0 {name=l54 lab=cal}
N 1380 990 1380 1010 {lab=vss}
C {lab_pin.sym} 1380 1010 0 1 {name=l55 lab=vss}
N 1380 960 1490 960 {lab=vss}
C {lab_pin.sym} 1490 960 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 1120 0 0 {name=MPCLB
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1380 1150 1380 1170 {lab=calb}
C {lab_pin.sym} 1380 1170 0 1 {name=l57 lab=calb}
C {lab_pin.sym} 1340 1120 0 0 {name=l58 lab=cal}
N 1380 1090 1380 1070 {lab=vddh}
C {lab_pin.sym} 1380 1070 0 1 {name=l59 lab=vddh}
N 1380 1120 1490 1120 {lab=vddh}
C {lab_pin.sym} 1490 1120 0 1 {name=l60 lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 1280 0 0 {name=MNHL1
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1380 1250 1380 1230 {lab=hldx}
C {lab_pin.sym} 1380 1230 0 1 {name=l61 lab=hldx}
C {lab_pin.sym} 1340 1280 0 0 {name=l62 lab=enhb}
N 1380 1310 1380 1330 {lab=vss}
C {lab_pin.sym} 1380 1330 0 1 {name=l63 lab=vss}
N 1380 1280 1490 1280 {lab=vss}
C {lab_pin.sym} 1490 1280 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 1440 0 0 {name=MPHL1
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1380 1470 1380 1490 {lab=hldx}
C {lab_pin.sym} 1380 1490 0 1 {name=l65 lab=hldx}
C {lab_pin.sym} 1340 1440 0 0 {name=l66 lab=enhb}
N 1380 1410 1380 1390 {lab=vddh}
C {lab_pin.sym} 1380 1390 0 1 {name=l67 lab=vddh}
N 1380 1440 1490 1440 {lab=vddh}
C {lab_pin.sym} 1490 1440 0 1 {name=l68 lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 1600 0 0 {name=MNHL2
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1380 1570 1380 1550 {lab=hlds}
C {lab_pin.sym} 1380 1550 0 1 {name=l69 lab=hlds}
C {lab_pin.sym} 1340 1600 0 0 {name=l70 lab=hldx}
N 1380 1630 1380 1650 {lab=vss}
C {lab_pin.sym} 1380 1650 0 1 {name=l71 lab=vss}
N 1380 1600 1490 1600 {lab=vss}
C {lab_pin.sym} 1490 1600 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 1760 0 0 {name=MPHL2
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1380 1790 1380 1810 {lab=hlds}
C {lab_pin.sym} 1380 1810 0 1 {name=l73 lab=hlds}
C {lab_pin.sym} 1340 1760 0 0 {name=l74 lab=hldx}
N 1380 1730 1380 1710 {lab=vddh}
C {lab_pin.sym} 1380 1710 0 1 {name=l75 lab=vddh}
N 1380 1760 1490 1760 {lab=vddh}
C {lab_pin.sym} 1490 1760 0 1 {name=l76 lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 1920 0 0 {name=MNRT1
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1380 1890 1380 1870 {lab=rstx}
C {lab_pin.sym} 1380 1870 0 1 {name=l77 lab=rstx}
C {lab_pin.sym} 1340 1920 0 0 {name=l78 lab=rsh}
N 1380 1950 1380 1970 {lab=vss}
C {lab_pin.sym} 1380 1970 0 1 {name=l79 lab=vss}
N 1380 1920 1490 1920 {lab=vss}
C {lab_pin.sym} 1490 1920 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 2080 0 0 {name=MPRT1
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1380 2110 1380 2130 {lab=rstx}
C {lab_pin.sym} 1380 2130 0 1 {name=l81 lab=rstx}
C {lab_pin.sym} 1340 2080 0 0 {name=l82 lab=rsh}
N 1380 2050 1380 2030 {lab=vddh}
C {lab_pin.sym} 1380 2030 0 1 {name=l83 lab=vddh}
N 1380 2080 1490 2080 {lab=vddh}
C {lab_pin.sym} 1490 2080 0 1 {name=l84 lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 2240 0 0 {name=MNRT2
L=0.5
W=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1380 2210 1380 2190 {lab=rst}
C {lab_pin.sym} 1380 2190 0 1 {name=l85 lab=rst}
C {lab_pin.sym} 1340 2240 0 0 {name=l86 lab=rstx}
N 1380 2270 1380 2290 {lab=vss}
C {lab_pin.sym} 1380 2290 0 1 {name=l87 lab=vss}
N 1380 2240 1490 2240 {lab=vss}
C {lab_pin.sym} 1490 2240 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 2400 0 0 {name=MPRT2
L=0.5
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1380 2430 1380 2450 {lab=rst}
C {lab_pin.sym} 1380 2450 0 1 {name=l89 lab=rst}
C {lab_pin.sym} 1340 2400 0 0 {name=l90 lab=rstx}
N 1380 2370 1380 2350 {lab=vddh}
C {lab_pin.sym} 1380 2350 0 1 {name=l91 lab=vddh}
N 1380 2400 1490 2400 {lab=vddh}
C {lab_pin.sym} 1490 2400 0 1 {name=l92 lab=vddh}
T {hold} 1780 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 0 0 0 {name=CHP
W=24.85
L=24.85
MF=4
model=cap_mim_m3_1
spiceprefix=X
}
N 1840 -30 1840 -50 {lab=holdp}
C {lab_pin.sym} 1840 -50 0 1 {name=l93 lab=holdp}
N 1840 30 1840 50 {lab=vss}
C {lab_pin.sym} 1840 50 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 160 0 0 {name=CHM
W=24.85
L=24.85
MF=4
model=cap_mim_m3_1
spiceprefix=X
}
N 1840 130 1840 110 {lab=holdm}
C {lab_pin.sym} 1840 110 0 1 {name=l95 lab=holdm}
N 1840 190 1840 210 {lab=vss}
C {lab_pin.sym} 1840 210 0 1 {name=l96 lab=vss}
T {instances} 2420 -80 0 0 0.4 0.4 {}
C {ota.sym} 2480 80 0 0 {name=XOTA}
N 2580 20 2600 20 {lab=vddh}
C {lab_pin.sym} 2600 20 0 1 {name=l97 lab=vddh}
N 2580 40 2600 40 {lab=vss}
C {lab_pin.sym} 2600 40 0 1 {name=l98 lab=vss}
N 2580 60 2600 60 {lab=otabias}
C {lab_pin.sym} 2600 60 0 1 {name=l99 lab=otabias}
N 2380 20 2360 20 {lab=vcm}
C {lab_pin.sym} 2360 20 0 0 {name=l100 lab=vcm}
N 2380 40 2360 40 {lab=inp}
C {lab_pin.sym} 2360 40 0 0 {name=l101 lab=inp}
N 2380 60 2360 60 {lab=inm}
C {lab_pin.sym} 2360 60 0 0 {name=l102 lab=inm}
N 2580 80 2600 80 {lab=otap}
C {lab_pin.sym} 2600 80 0 1 {name=l103 lab=otap}
N 2580 100 2600 100 {lab=otam}
C {lab_pin.sym} 2600 100 0 1 {name=l104 lab=otam}
C {tswitch.sym} 2480 340 0 0 {name=XTSP}
N 2580 300 2600 300 {lab=vss}
C {lab_pin.sym} 2600 300 0 1 {name=l105 lab=vss}
N 2380 300 2360 300 {lab=cal}
C {lab_pin.sym} 2360 300 0 0 {name=l106 lab=cal}
N 2380 320 2360 320 {lab=calb}
C {lab_pin.sym} 2360 320 0 0 {name=l107 lab=calb}
N 2580 320 2600 320 {lab=otap}
C {lab_pin.sym} 2600 320 0 1 {name=l108 lab=otap}
N 2580 340 2600 340 {lab=holdp}
C {lab_pin.sym} 2600 340 0 1 {name=l109 lab=holdp}
N 2580 360 2600 360 {lab=ctrlp}
C {lab_pin.sym} 2600 360 0 1 {name=l110 lab=ctrlp}
C {holdbuffer.sym} 2480 600 0 0 {name=XBUFP}
N 2580 560 2600 560 {lab=vddh}
C {lab_pin.sym} 2600 560 0 1 {name=l111 lab=vddh}
N 2580 580 2600 580 {lab=vss}
C {lab_pin.sym} 2600 580 0 1 {name=l112 lab=vss}
N 2380 560 2360 560 {lab=pbias}
C {lab_pin.sym} 2360 560 0 0 {name=l113 lab=pbias}
N 2380 580 2360 580 {lab=holdp}
C {lab_pin.sym} 2360 580 0 0 {name=l114 lab=holdp}
N 2580 600 2600 600 {lab=ctrlp}
C {lab_pin.sym} 2600 600 0 1 {name=l115 lab=ctrlp}
C {tswitch.sym} 2480 840 0 0 {name=XTSM}
N 2580 800 2600 800 {lab=vss}
C {lab_pin.sym} 2600 800 0 1 {name=l116 lab=vss}
N 2380 800 2360 800 {lab=cal}
C {lab_pin.sym} 2360 800 0 0 {name=l117 lab=cal}
N 2380 820 2360 820 {lab=calb}
C {lab_pin.sym} 2360 820 0 0 {name=l118 lab=calb}
N 2580 820 2600 820 {lab=otam}
C {lab_pin.sym} 2600 820 0 1 {name=l119 lab=otam}
N 2580 840 2600 840 {lab=holdm}
C {lab_pin.sym} 2600 840 0 1 {name=l120 lab=holdm}
N 2580 860 2600 860 {lab=ctrlm}
C {lab_pin.sym} 2600 860 0 1 {name=l121 lab=ctrlm}
C {holdbuffer.sym} 2480 1100 0 0 {name=XBUFM}
N 2580 1060 2600 1060 {lab=vddh}
C {lab_pin.sym} 2600 1060 0 1 {name=l122 lab=vddh}
N 2580 1080 2600 1080 {lab=vss}
C {lab_pin.sym} 2600 1080 0 1 {name=l123 lab=vss}
N 2380 1060 2360 1060 {lab=pbias}
C {lab_pin.sym} 2360 1060 0 0 {name=l124 lab=pbias}
N 2380 1080 2360 1080 {lab=holdm}
C {lab_pin.sym} 2360 1080 0 0 {name=l125 lab=holdm}
N 2580 1100 2600 1100 {lab=ctrlm}
C {lab_pin.sym} 2600 1100 0 1 {name=l126 lab=ctrlm}
C {levelshift.sym} 2480 1360 0 0 {name=XLSEN}
N 2580 1300 2600 1300 {lab=vdd}
C {lab_pin.sym} 2600 1300 0 1 {name=l127 lab=vdd}
N 2580 1320 2600 1320 {lab=vddh}
C {lab_pin.sym} 2600 1320 0 1 {name=l128 lab=vddh}
N 2580 1340 2600 1340 {lab=vss}
C {lab_pin.sym} 2600 1340 0 1 {name=l129 lab=vss}
N 2380 1300 2360 1300 {lab=cal_en}
C {lab_pin.sym} 2360 1300 0 0 {name=l130 lab=cal_en}
N 2580 1360 2600 1360 {lab=enh}
C {lab_pin.sym} 2600 1360 0 1 {name=l131 lab=enh}
N 2580 1380 2600 1380 {lab=enhb}
C {lab_pin.sym} 2600 1380 0 1 {name=l132 lab=enhb}
C {levelshift.sym} 2480 1640 0 0 {name=XLSRS}
N 2580 1580 2600 1580 {lab=vdd}
C {lab_pin.sym} 2600 1580 0 1 {name=l133 lab=vdd}
N 2580 1600 2600 1600 {lab=vddh}
C {lab_pin.sym} 2600 1600 0 1 {name=l134 lab=vddh}
N 2580 1620 2600 1620 {lab=vss}
C {lab_pin.sym} 2600 1620 0 1 {name=l135 lab=vss}
N 2380 1580 2360 1580 {lab=cal_rst}
C {lab_pin.sym} 2360 1580 0 0 {name=l136 lab=cal_rst}
N 2580 1640 2600 1640 {lab=rsh}
C {lab_pin.sym} 2600 1640 0 1 {name=l137 lab=rsh}
N 2580 1660 2600 1660 {lab=rshb}
C {lab_pin.sym} 2600 1660 0 1 {name=l138 lab=rshb}
