* Charge pump up and down currents over the hold range

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref ibias 0 20u

* pump controls, scaled to the supply by the selects
vselup selup 0 0
vseldn seldn 0 0
bup up 0 v = v(vdd)*v(selup)
bupb upb 0 v = v(vdd)*(1-v(selup))
bdn dn 0 v = v(vdd)*v(seldn)
bdnb dnb 0 v = v(vdd)*(1-v(seldn))

* both outputs forced to vdd/2 + v(sweep)
vsweep sweep 0 0
bforce force 0 v = v(vdd)/2 + v(sweep)
vforcep outp force 0
vforcem outm force 0

xdut vdd vss ibias up upb dn dnb outp outm chargepump

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* Help each sweep point converge from the last one. Under the HSPICE
* compatibility mode that the sign-off runs, the extracted netlist took about
* sixty Newton iterations a point and fell back to gmin stepping; the shunts
* add at most 0.1 nA a node.
option itl1=300 itl2=200 gmin=1e-10 rshunt=1e10

* only UP on
alter vselup dc=1
alter vseldn dc=0
dc vsweep -0.2 0.2 0.01
let force_v = v(force)
let up_outp = i(vforcep)
let up_outm = i(vforcem)
wrdata cp_up.dat force_v up_outp up_outm

* only DN on
alter vselup dc=0
alter vseldn dc=1
dc vsweep -0.2 0.2 0.01
let force_v = v(force)
let dn_outp = i(vforcep)
let dn_outm = i(vforcem)
wrdata cp_dn.dat force_v dn_outp dn_outm

* both on
alter vselup dc=1
alter vseldn dc=1
dc vsweep -0.2 0.2 0.01
let force_v = v(force)
let both_outp = i(vforcep)
let both_outm = i(vforcem)
wrdata cp_both.dat force_v both_outp both_outm

* both off, for the leakage of the clamped branches
alter vselup dc=0
alter vseldn dc=0
dc vsweep -0.2 0.2 0.01
let force_v = v(force)
let off_outp = i(vforcep)
let off_outm = i(vforcem)
wrdata cp_off.dat force_v off_outp off_outm
.endc
.end
