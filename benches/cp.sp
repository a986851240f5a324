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

* both outputs forced to vdd/2 + v(sweep), ramped over the hold range
vsweep sweep 0 pwl(0 -0.2 100u 0.2)
bforce force 0 v = v(vdd)/2 + v(sweep)
vforcep outp force 0
vforcem outm force 0

xdut vdd vss ibias up upb dn dnb outp outm chargepump

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* Each sweep is a 100 us ramp in a transient run, read at 10 mV steps.
* Under the HSPICE compatibility mode that the sign-off runs, a dc sweep
* solves every point from scratch, about 15 times the work of the ramp on the
* extracted netlist. The ramp moves the currents by under 1e-5 of their value
* against one ten times slower.

* only UP on
alter vselup dc=1
alter vseldn dc=0
tran 2.5u 100u 0 2.5u
linearize
let force_v = v(force)
let up_outp = i(vforcep)
let up_outm = i(vforcem)
wrdata cp_up.dat force_v up_outp up_outm

* only DN on
alter vselup dc=0
alter vseldn dc=1
tran 2.5u 100u 0 2.5u
linearize
let force_v = v(force)
let dn_outp = i(vforcep)
let dn_outm = i(vforcem)
wrdata cp_dn.dat force_v dn_outp dn_outm

* both on
alter vselup dc=1
alter vseldn dc=1
tran 2.5u 100u 0 2.5u
linearize
let force_v = v(force)
let both_outp = i(vforcep)
let both_outm = i(vforcem)
wrdata cp_both.dat force_v both_outp both_outm

* both off, for the leakage of the clamped branches
alter vselup dc=0
alter vseldn dc=0
tran 2.5u 100u 0 2.5u
linearize
let force_v = v(force)
let off_outp = i(vforcep)
let off_outm = i(vforcem)
wrdata cp_off.dat force_v off_outp off_outm
.endc
.end
