Charge pump
===========

``chargepump`` is the differential charge pump of the delay-sampling front
end, after thesis section 4.4. An UP pulse sources I_CP into outp and sinks
I_CP from outm, and a DN pulse does the reverse, so the held differential
output moves by 2 x I_CP x t / C_CP for a pulse of length t. The pump is
source-switched and cascoded. Each current source is a long mirror device
whose source stays on its rail, a switch between its drain and the cascode,
and the cascode to the output. While the switch is open, a clamp of the
opposite type ties the cascode source to vcm, which a self-biased inverter
makes, so that the cascode turns off at once and keeps no charge for the
hold.

The ibias pin is the reference: a PMOS diode through a replica switch and
cascode, into which an external sink draws 20 uA. A PMOS copy at ten times the
reference current feeds the NMOS reference, whose devices match the NMOS
outputs. Both references carry always-on replicas of the output switches, so
every mirror device works at the drain voltage of its outputs. The cascode
gates come from one-finger diodes fed by two more mirror fingers.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Meaning
   * - vdd, vss
     - supply
     - 1.8 V core supply and ground
   * - ibias
     - in
     - reference, 20 uA drawn out of the pin by an external sink; the pin
       sits near 0.45 V at tt and 0.36 V at ss_hot
   * - up, upb
     - in
     - UP pulse and its complement: source into outp, sink from outm
   * - dn, dnb
     - in
     - DN pulse and its complement: source into outm, sink from outp
   * - outp, outm
     - out
     - pump outputs, held by the active capacitor within VDD/2 +- 0.2 V

Sizing
------

``bados size chargepump`` sizes the pump from ``spec/chargepump.toml``, offset
first. The mismatch between UP and DN current at one output comes from four
devices: the PMOS output and the PMOS copy, the NMOS output and the NMOS
reference; the ibias diode is common to both and drops out. For each mirror
length in the lookup tables, and for PMOS finger counts in steps of ten, the
tool finds the gate voltage for the pump current, gm/ID and VDSAT, and the
relative current sigma gm/ID x A_VT / sqrt(2 W L) with the fitted pair
coefficient A_VT. It keeps the smallest matched area whose sigma, sqrt(2
sigma_n^2 + 2 sigma_p^2), stays within 0.5 % at 3 sigma and whose VDSAT stays
under 0.32 V at tt, which leaves the hold range at ss_hot. The NMOS output
keeps ten fingers or fewer. The cascode length is the shortest that holds the
current within 0.1 % over the 0.4 V hold range, from gm, gmbs and gds of the
tables.

.. list-table:: Matched devices, as sized
   :header-rows: 1

   * - Device
     - Fingers
     - Finger width (um)
     - L (um)
     - Role
   * - MPREF
     - 4
     - 8
     - 6
     - reference diode on ibias
   * - MPCOPY, MPOUTP, MPOUTM
     - 40
     - 8
     - 6
     - copy to the NMOS reference, UP source into outp, DN source into outm
   * - MNREF, MNOUTP, MNOUTM
     - 10
     - 8
     - 6
     - NMOS reference, DN sink from outp, UP sink from outm

The whole list is in ``design/sizes/chargepump.toml``.

Predictions and hand calculations
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Figure
     - Hand calculation
     - Tool
     - Simulated
   * - I_CP at tt
     - 20 uA x 40/4 x 10/10 = 200 uA
     - 200 uA
     - 199.87 uA source and 199.88 uA sink at outp = 0.9 V, extracted
       netlist (cp bench, run A)
   * - sigma of (I_up - I_dn)/I at one output
     - 0.153 % with the kit's own mismatch constants
     - 0.166 %
     - 0.174 % over 30 pump instances on the schematic netlist at tt_mm
       (``tests/test_chargepump_prediction.py``)
   * - mismatch at 3 sigma
     -
     - 0.50 %
     - mean + 3 sigma of mismatch_pct over 30 extracted samples: 0.63 %
       (run A); this figure is the worst of both outputs over the sweep,
       with the systematic part included, so it lies above the pure 3 sigma

The hand calculation of sigma uses the kit's matching constants (3.356 and
5.856 mV um per device, times sqrt 2 for a pair) where the tool uses the
fitted A_VT of 5.21 and 8.83 mV um; the test allows 25 % between them.

Results after extraction
------------------------

Run A is the sign-off stage of ``.ci/run`` (``signoff run
signoff/sampler.toml``) on a clean clone with an empty HOME and two cores, on
2026-12-19. It simulates the extracted netlist with its wiring capacitance and
left its figures in ``build/signoff/sampler/report.json``.

.. list-table:: cp bench, extracted netlist (run A)
   :header-rows: 1

   * - Corner
     - mismatch_pct
     - Worst at (V)
     - i_up_ua
     - i_dn_ua
     - leak_ua
   * - tt
     - 0.11
     - 1.10
     - 199.87
     - 199.88
     - 0.08
   * - ss_hot
     - 1.26
     - 0.61
     - 199.63
     - 199.52
     - 1.52
   * - ff_cold
     - 0.11
     - 1.19
     - 199.89
     - 199.97
     - 0.00
   * - sf
     - 0.13
     - 1.10
     - 199.83
     - 199.86
     - 0.07
   * - fs
     - 0.10
     - 1.10
     - 199.88
     - 199.87
     - 0.08

The binding rows are met: cp_mismatch at most 2 % at every corner (worst
1.26 % at ss_hot) and cp_mismatch_mc at most 2 % as mean + 3 sigma of 30
samples (0.63 %). The stretch row cp_mismatch_skewed (1 %) is missed at
ss_hot. There the NMOS mirror needs about 0.47 V of drain voltage, so at the
bottom of the hold range (0.61 V) the sink cascode is near triode, and the
clamped NMOS cascode of the open branch conducts from vcm into the output
(leak_ua).

The fault cp_mirror_missized, one finger more on MNOUTP, gives 9.5 to 10.1 %
at the five corners, so spec:cp_mismatch fails as it must.

Layout
------

The cell is 109.4 x 193.2 um (21,204 um2). The PMOS mirror group is eleven
rows of common-centroid pairs, the NMOS mirror group three; both have dummy
fingers at every row end and their own guard ring. Extraction adds 2,820 fF
of wiring capacitance in all, about 55 fF on outp and 48 fF on outm, which the
front end must count beside C_CP.

Limits of this characterisation
-------------------------------

The cp bench is static: each output is forced by a 100 us ramp over the hold
range. Switching speed, charge injection and clock feedthrough of the pump
are not simulated yet; they come with the front-end gain bench.
