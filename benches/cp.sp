* Charge pump up and down currents over the hold range, steady and on pulses

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
* The reference sink loses its current as the pin nears ground, as a transistor sink
* does. An ideal source lets an operating-point search drive ibias far below ground,
* from where ngspice's fallback settles on a wrong bias.
bref ibias 0 i = 20u*tanh(max(v(ibias), 0)/0.05)

* pump controls, scaled to the supply by the selects and the pulse trains
vselup selup 0 0
vseldn seldn 0 0
vtrainup trainup 0 pwl(0 0 100u 0)
vtraindn traindn 0 pwl(0 0 100u 0)
bup up 0 v = v(vdd)*(v(selup) + v(trainup))
bupb upb 0 v = v(vdd)*(1 - v(selup) - v(trainup))
bdn dn 0 v = v(vdd)*(v(seldn) + v(traindn))
bdnb dnb 0 v = v(vdd)*(1 - v(seldn) - v(traindn))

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

* The trains idle at zero in the sweeps above and are loaded here, so that their
* corners set no breakpoints in the sweeps. Each holds six 4 ns periods whose UP
* and DN pulses both end at the reset, 1.2 ns + 4 ns k, with widths (UP, DN) at
* half swing of (200, 100), (100, 200), (200, 100), (100, 200), (100, 100) and
* (200, 100) ps over 40 ps edges.

* pulse trains on, selects off
alter vselup dc=0
alter vseldn dc=0
alter @vtrainup[pwl] = [ 0 0 0.98n 0 1.02n 1 1.18n 1 1.22n 0
+ 5.08n 0 5.12n 1 5.18n 1 5.22n 0
+ 8.98n 0 9.02n 1 9.18n 1 9.22n 0
+ 13.08n 0 13.12n 1 13.18n 1 13.22n 0
+ 17.08n 0 17.12n 1 17.18n 1 17.22n 0
+ 20.98n 0 21.02n 1 21.18n 1 21.22n 0 ]
alter @vtraindn[pwl] = [ 0 0 1.08n 0 1.12n 1 1.18n 1 1.22n 0
+ 4.98n 0 5.02n 1 5.18n 1 5.22n 0
+ 9.08n 0 9.12n 1 9.18n 1 9.22n 0
+ 12.98n 0 13.02n 1 13.18n 1 13.22n 0
+ 17.08n 0 17.12n 1 17.18n 1 17.22n 0
+ 21.08n 0 21.12n 1 21.18n 1 21.22n 0 ]
option reltol=1e-4

* train at the bottom of the hold range
alter @vsweep[pwl] = [ 0 -0.2 25n -0.2 ]
tran 1p 25n 0 1p
let outp_current = i(vforcep)
let outm_current = i(vforcem)
let up_volts = v(up)
let dn_volts = v(dn)
let vdd_volts = v(vdd)
wrdata cp_pulse0.dat outp_current outm_current up_volts dn_volts vdd_volts

* train at the middle of the hold range
alter @vsweep[pwl] = [ 0 0 25n 0 ]
tran 1p 25n 0 1p
let outp_current = i(vforcep)
let outm_current = i(vforcem)
let up_volts = v(up)
let dn_volts = v(dn)
let vdd_volts = v(vdd)
wrdata cp_pulse1.dat outp_current outm_current up_volts dn_volts vdd_volts

* train at the top of the hold range
alter @vsweep[pwl] = [ 0 0.2 25n 0.2 ]
tran 1p 25n 0 1p
let outp_current = i(vforcep)
let outm_current = i(vforcem)
let up_volts = v(up)
let dn_volts = v(dn)
let vdd_volts = v(vdd)
wrdata cp_pulse2.dat outp_current outm_current up_volts dn_volts vdd_volts
.endc
.end
