* Behavioural calamp with known loop gains, for the ota and buffer bench tests
* Each loop gain is gain/((1 + s/(2 pi p1))(1 + s/(2 pi p2))). The decks' parameters
* (diff_*, cm_*, buf_p_*, buf_m_*) come from the test's header.

.subckt calamp vddh vdd vss ibias vcm inp inm cal_en cal_rst ctrlp ctrlm

* bias pin load
rbias ibias vss 10k

* differential path with input offset diff_offset; cal_en low shorts otap to otam
bvid vid vss v = v(inp) - v(inm) + {diff_offset}
gd1 vss d1 vid vss {1m*sgn(diff_gain)}
rd1 d1 vss {abs(diff_gain)*1k}
cd1 d1 vss {1/(2*3.14159265358979*diff_p1*abs(diff_gain)*1k)}
ed2 d2x vss d1 vss 1
rd2 d2x d2 1k
cd2 d2 vss {1/(2*3.14159265358979*diff_p2*1k)}
bclosed closed vss v = v(cal_en) > 0.5*v(vdd) ? 1 : 0
botap otap vss v = v(ocm) + 0.5*v(d2)*v(closed)
botam otam vss v = v(ocm) - 0.5*v(d2)*v(closed)

* common-mode loop: ocm = G (vcm - ocm)
bcerr cerr vss v = v(vcm) - v(ocm)
gc1 vss c1 cerr vss 1m
rc1 c1 vss {cm_gain*1k}
cc1 c1 vss {1/(2*3.14159265358979*cm_p1*cm_gain*1k)}
ec2 c2x vss c1 vss 1
rc2 c2x ocm 1k
cc2 ocm vss {1/(2*3.14159265358979*cm_p2*1k)}

* hold nodes behind the switch resistance
rholdp otap holdp 1k
choldp holdp vss 5p
rholdm otam holdm 1k
choldm holdm vss 5p

* Hold buffers: ctrl = T (hold - ctrl). The gain follows the hold level through
* a 1 GOhm, 1 F low-pass, which carries the level and no AC signal.
rlevelp holdp levelp 1g
clevelp levelp vss 1
bbp1 vss bp1 i = 1m*{buf_p_gain}*(1 + {buf_p_slope}*(v(levelp) - 0.9) + {buf_p_curve}*(v(levelp) - 0.9)*(v(levelp) - 0.9))*(v(holdp) - v(ctrlp))
rbp1 bp1 vss 1k
cbp1 bp1 vss {1/(2*3.14159265358979*buf_p_p1*1k)}
ebp2 bp2x vss bp1 vss 1
rbp2 bp2x bp2 1k
cbp2 bp2 vss {1/(2*3.14159265358979*buf_p_p2*1k)}
ebp ctrlp vss bp2 vss 1

rlevelm holdm levelm 1g
clevelm levelm vss 1
bbm1 vss bm1 i = 1m*{buf_m_gain}*(1 + {buf_m_slope}*(v(levelm) - 0.9) + {buf_m_curve}*(v(levelm) - 0.9)*(v(levelm) - 0.9))*(v(holdm) - v(ctrlm))
rbm1 bm1 vss 1k
cbm1 bm1 vss {1/(2*3.14159265358979*buf_m_p1*1k)}
ebm2 bm2x vss bm1 vss 1
rbm2 bm2x bm2 1k
cbm2 bm2 vss {1/(2*3.14159265358979*buf_m_p2*1k)}
ebm ctrlm vss bm2 vss 1

.ends calamp

* delay-line load stand-in
.subckt sky130_fd_pr__nfet_01v8 d g s b L=1 W=1 nf=1
cgate g s 0.3p
.ends sky130_fd_pr__nfet_01v8
