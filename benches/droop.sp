* Hold droop of the calibration amplifier over 100 us with the switches open

.param vhold=0.9

* The default gmin of 1e-12 leaks 1 pS from every junction and overstates the
* droop by up to 24 uV. Trapezoidal integration stopped at the opening edge with
* a time step too small at these tolerances, so the bench uses gear.
.options method=gear gmin=1e-15 abstol=1e-14 vntol=1e-9 reltol=1e-5

* supplies and references
vddh vddh 0 {vddh}
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.9
bref vddh ibias i = 10u*tanh(max(v(vddh, ibias), 0)/0.05)

* hold nodes start away from vcm and unequal, cal_rst rises at 0.1 us and
* precharges them to vcm until 0.5 us, calibration runs from 0.4 us, opens at 3 us
.ic v(xdut.holdp)=0.4 v(xdut.holdm)=1.6
vrst cal_rst 0 pwl(0 0 0.1u 0 0.1001u {vdd} 0.5u {vdd} 0.5001u 0)
vcal cal_en 0 pwl(0 0 0.4u 0 0.4001u {vdd} 3u {vdd} 3.0001u 0)

* delay-line control inputs
xloadp vss ctrlp vss vss sky130_fd_pr__nfet_01v8 L=1 W=40 nf=10
xloadm vss ctrlm vss vss sky130_fd_pr__nfet_01v8 L=1 W=40 nf=10

* servo on the OTA inputs, inp - inm = 0.1 (vhold - v(ctrlp)), so that the OTA
* integrates ctrlp to vhold and ctrlm to about 1.8 V less vhold
bservop inp 0 v = 0.9 + 0.05*({vhold} - v(ctrlp))
bservom inm 0 v = 0.9 - 0.05*({vhold} - v(ctrlp))

xdut vddh vdd vss ibias vcm inp inm cal_en cal_rst ctrlp ctrlm calamp

.control
set num_threads=1
option numdgt=9
tran 50n 104u 0 50n

* precharge error at the end of cal_rst, as the loop bench will need it
meas tran hold_p_rst find v(xdut.holdp) at=0.49u
meas tran hold_m_rst find v(xdut.holdm) at=0.49u
meas tran vcm_rst find v(vcm) at=0.49u
let precharge_mv = 1000*max(abs(hold_p_rst - vcm_rst), abs(hold_m_rst - vcm_rst))
print precharge_mv

* largest change of either buffer output over the 100 us from 1 us after opening
* The measure commands keep seven digits, 0.1 uV at 1.2 V, so the window is read
* from the waveform on the 50 ns grid, where points 80 to 2080 are 4 us to 104 us.
* Check the end of the raw run first: linearize fills a short run up to 104 us.
if time[length(time) - 1] < 104u - 1n
  echo droop_mv is not measured: the transient stopped early
else
  linearize v(ctrlp) v(ctrlm)
  if abs(length(time) - 2081) + abs(time[80] - 4u)/1n + abs(time[2080] - 104u)/1n > 0.5
    echo droop_mv is not measured: the linearized grid misses 4 us or 104 us
  else
    let window_p = v(ctrlp)[80,2080]
    let window_m = v(ctrlm)[80,2080]
    let held_p = window_p[0]
    let held_m = window_m[0]
    print held_p held_m
    let droops = vector(2)
    let droops[0] = vecmax(abs(window_p - held_p))
    let droops[1] = vecmax(abs(window_m - held_m))
    let droop_mv = 1000*vecmax(droops)
    print droop_mv
  end
end
.endc
.end
