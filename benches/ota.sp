* Calibration OTA loop gain, CMFB loop gain and offset in the calibration amplifier

.param calibrate=1

* supplies and references
vddh vddh 0 {vddh}
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 dc 0.9 ac 0
* 10 uA into the bias diode, fading as the pin nears vddh so that no operating-point
* search can drive the pin far above the supply
bref vddh ibias i = 10u*tanh(max(v(vddh, ibias), 0)/0.05)

* cal_en at vdd closes the T-switches, at 0 opens them
vcal cal_en 0 {calibrate*vdd}
vrst cal_rst 0 0

* delay-line control inputs
xloadp vss ctrlp vss vss sky130_fd_pr__nfet_01v8 L=1 W=40 nf=10
xloadm vss ctrlm vss vss sky130_fd_pr__nfet_01v8 L=1 W=40 nf=10

* unity-gain differential loop, each output to the opposite input, closed at DC
* through 1 GH and broken for AC by injection through 1 F
esensep sensep 0 xdut.otap 0 1
esensem sensem 0 xdut.otam 0 1
lbackp sensem inp 1g
lbackm sensep inm 1g
cinjp inp injp 1
cinjm inm injm 1
vinjp injp 0 dc 0 ac 0.5
vinjm injm 0 dc 0 ac -0.5

xdut vddh vdd vss ibias vcm inp inm cal_en cal_rst ctrlp ctrlm calamp

.control
set num_threads=1
option numdgt=9

* The cell shorts otap to otam while cal_en is low (design review S1), so the
* differential loop has no unity-gain crossing there. Its measures would fail
* and void the calibrate = 0 run of the CMFB row, so that run prints only the
* CMFB figure. Rows without 'at' are judged on the default run alone.
op
if v(cal_en) > v(vdd)/2
  set closed = 1
  let offset_mv = 1000*(v(xdut.otap) - v(xdut.otam))
  print offset_mv
else
  set closed = 0
end

* differential loop gain, signed so that positive feedback at DC reads negative
* A loop of the positive-feedback sign reads minus its gain's size in dB, so that
* a latched loop whose gain is far below unity cannot read as a large positive
* figure. The margin is measured only on a loop that starts above unity with the
* negative-feedback sign, so that swapped inputs fail the gain row without an
* ngspice error.
if $closed = 1
  ac dec 100 0.1 10g
  let loop = (v(sensep) - v(sensem))/(v(inp) - v(inm))
  let loop_dc_db = db(loop[0])
  if real(loop[0]) > 0
    let dc_gain_db = loop_dc_db
  else
    let dc_gain_db = -abs(loop_dc_db)
  end
  print dc_gain_db
  if dc_gain_db > 0
    let loop_db = db(loop)
    let loop_deg = 57.29577951*cph(loop)
    meas ac loop_unity_hz when loop_db=0 fall=1
    meas ac loop_unity_deg find loop_deg at=loop_unity_hz
    let pm_deg = 180 + loop_unity_deg
    let ugbw_mhz = loop_unity_hz/1e6
    print pm_deg
    print ugbw_mhz
  else
    echo pm_deg is not measured: the loop gain at DC is below unity or positive feedback
  end
end

* CMFB loop. It closes inside the cell, where no bench can break it, so it is
* read from the closed-loop response H of the output common mode to vcm. The
* sense pairs compare each output with vcm, so vcm enters the loop where the
* fed-back common mode does, and the loop gain is T = H/(1 - H). On the OTA of
* the first calamp netlist (tt and ff_cold) this read the margin 0.5 to 1.9
* degrees above a break at the sense gates, and the DC loop gain 30 dB below it.
alter vinjp ac=0
alter vinjm ac=0
alter vcm ac=1
ac dec 100 0.1 10g
let common = 0.5*(v(sensep) + v(sensem))/v(vcm)
let cmfb = common/(1 - common)
if real(cmfb[0]) > 1
  let cmfb_db = db(cmfb)
  let cmfb_deg = 57.29577951*cph(cmfb)
  meas ac cmfb_unity_hz when cmfb_db=0 fall=1
  meas ac cmfb_unity_deg find cmfb_deg at=cmfb_unity_hz
  let cmfb_pm_deg = 180 + cmfb_unity_deg
  print cmfb_pm_deg
else
  echo cmfb_pm_deg is not measured: the CMFB loop gain at DC is below unity or positive feedback
end
.endc
.end
