* Hold buffer loop gain in the calibration amplifier, both sides at three hold levels

* supplies and references
vddh vddh 0 {vddh}
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.9
bref vddh ibias i = 10u*tanh(max(v(vddh, ibias), 0)/0.05)

* T-switches closed
vcal cal_en 0 {vdd}
vrst cal_rst 0 0

* delay-line control inputs
xloadp vss ctrlp vss vss sky130_fd_pr__nfet_01v8 L=1 W=40 nf=10
xloadm vss ctrlm vss vss sky130_fd_pr__nfet_01v8 L=1 W=40 nf=10

* The OTA in unity-gain feedback at DC sets the hold nodes, otap - otam equal to
* v(shiftp) - v(shiftm), and drives them open-loop for AC.
esensep sensep 0 xdut.otap 0 1
esensem sensem 0 xdut.otam 0 1
vshiftp shiftp sensem 0
vshiftm shiftm sensep 0
lbackp shiftp inp 1g
lbackm shiftm inm 1g
cinjp inp injp 1
cinjm inm injm 1
vinjp injp 0 dc 0 ac 0.5
vinjm injm 0 dc 0 ac -0.5

xdut vddh vdd vss ibias vcm inp inm cal_en cal_rst ctrlp ctrlm calamp

.control
set num_threads=1
option numdgt=9

* The buffer's feedback is a wire inside the cell, so the loop gain is read from
* its closed-loop gain H = v(ctrl)/v(hold) as T = H/(1 - H). On the first
* calamp netlist at tt this read the margin 2.0 degrees above a break at the
* feedback gate. Each run holds one side near 0.6 V, 0.9 V or 1.2 V and the
* other at twice the output common mode less that.
* A failed measure leaves its -1e9 degrees in place, and no margin is printed.

* both sides at 0.9 V
alter vshiftp dc=0
alter vshiftm dc=0
ac dec 100 1k 10g
let hold_p = v(ctrlp)/v(xdut.holdp)
let loop_p = hold_p/(1 - hold_p)
let loop_p_db = db(loop_p)
let loop_p_deg = 57.29577951*cph(loop_p)
let hold_m = v(ctrlm)/v(xdut.holdm)
let loop_m = hold_m/(1 - hold_m)
let loop_m_db = db(loop_m)
let loop_m_deg = 57.29577951*cph(loop_m)
let unity_p09_deg = -1e9
let unity_m09_deg = -1e9
meas ac unity_p09_hz when loop_p_db=0 fall=1
meas ac unity_p09_deg find loop_p_deg at=unity_p09_hz
meas ac unity_m09_hz when loop_m_db=0 fall=1
meas ac unity_m09_deg find loop_m_deg at=unity_m09_hz
let margin_p = 180 + unity_p09_deg
let margin_m = 180 + unity_m09_deg
set margin_p09 = "$&margin_p"
set margin_m09 = "$&margin_m"

* holdp at 1.2 V, holdm at 0.6 V
alter vshiftp dc=0.3
alter vshiftm dc=-0.3
ac dec 100 1k 10g
let hold_p = v(ctrlp)/v(xdut.holdp)
let loop_p = hold_p/(1 - hold_p)
let loop_p_db = db(loop_p)
let loop_p_deg = 57.29577951*cph(loop_p)
let hold_m = v(ctrlm)/v(xdut.holdm)
let loop_m = hold_m/(1 - hold_m)
let loop_m_db = db(loop_m)
let loop_m_deg = 57.29577951*cph(loop_m)
let unity_p12_deg = -1e9
let unity_m06_deg = -1e9
meas ac unity_p12_hz when loop_p_db=0 fall=1
meas ac unity_p12_deg find loop_p_deg at=unity_p12_hz
meas ac unity_m06_hz when loop_m_db=0 fall=1
meas ac unity_m06_deg find loop_m_deg at=unity_m06_hz
let margin_p = 180 + unity_p12_deg
let margin_m = 180 + unity_m06_deg
set margin_p12 = "$&margin_p"
set margin_m06 = "$&margin_m"

* holdp at 0.6 V, holdm at 1.2 V
alter vshiftp dc=-0.3
alter vshiftm dc=0.3
ac dec 100 1k 10g
let hold_p = v(ctrlp)/v(xdut.holdp)
let loop_p = hold_p/(1 - hold_p)
let loop_p_db = db(loop_p)
let loop_p_deg = 57.29577951*cph(loop_p)
let hold_m = v(ctrlm)/v(xdut.holdm)
let loop_m = hold_m/(1 - hold_m)
let loop_m_db = db(loop_m)
let loop_m_deg = 57.29577951*cph(loop_m)
let unity_p06_deg = -1e9
let unity_m12_deg = -1e9
meas ac unity_p06_hz when loop_p_db=0 fall=1
meas ac unity_p06_deg find loop_p_deg at=unity_p06_hz
meas ac unity_m12_hz when loop_m_db=0 fall=1
meas ac unity_m12_deg find loop_m_deg at=unity_m12_hz
let margin_p = 180 + unity_p06_deg
let margin_m = 180 + unity_m12_deg
set margin_p06 = "$&margin_p"
set margin_m12 = "$&margin_m"

* least margin of both sides and all levels
let margins = vector(6)
let margins[0] = $margin_p06
let margins[1] = $margin_p09
let margins[2] = $margin_p12
let margins[3] = $margin_m06
let margins[4] = $margin_m09
let margins[5] = $margin_m12
let least = vecmin(margins)
if least > -1e6
  let pm_deg = least
  print pm_deg
else
  echo pm_deg is not measured: a loop gain has no unity-gain crossing
end
.endc
.end
