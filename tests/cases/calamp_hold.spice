* Behavioural calamp with known hold leakage, for the droop bench tests
* Each hold node loses leak_p or leak_m (A) into 5 pF while the switches are open.
* Each buffer output adds pedestal (V) once the switches open and step_m (V) on
* ctrlm from step_at (s). The decks' parameters come from the test's header.

.subckt calamp vddh vdd vss ibias vcm inp inm cal_en cal_rst ctrlp ctrlm

* bias pin load
rbias ibias vss 10k

* switch states, closed while cal_en or cal_rst is high, with 1 ns edges
bclosedlogic closedlogic vss v = v(cal_en) + v(cal_rst) > 0.5*v(vdd) ? 1 : 0
rclosed closedlogic closed 1k
cclosed closed vss 1p
bresetlogic resetlogic vss v = v(cal_rst) > 0.5*v(vdd) ? 1 : 0
rreset resetlogic reset 1k
creset reset vss 1p

* OTA: 1 mS into C_o with 80 dB of gain, otam mirrored about vcm, reset to vcm
gota vss otap inp inm 1m
rota otap vcm 10meg
cotap otap vss 0.6p
brst otap vss i = 1m*v(reset)*(v(otap) - v(vcm))
botam otam vss v = 2*v(vcm) - v(otap)

* T-switches and hold capacitors with their leakage
bswp otap holdp i = 1m*v(closed)*(v(otap) - v(holdp))
choldp holdp vss 5p
ileakp holdp vss {leak_p}
bswm otam holdm i = 1m*v(closed)*(v(otam) - v(holdm))
choldm holdm vss 5p
ileakm holdm vss {leak_m}

* buffers
bctrlp ctrlp vss v = v(holdp) + {pedestal}*(1 - v(closed))
bctrlm ctrlm vss v = v(holdm) + {pedestal}*(1 - v(closed)) + {step_m}*0.5*(1 + tanh((time - {step_at})/1n))

.ends calamp

* delay-line load stand-in
.subckt sky130_fd_pr__nfet_01v8 d g s b L=1 W=1 nf=1
cgate g s 0.3p
.ends sky130_fd_pr__nfet_01v8
