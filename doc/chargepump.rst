Charge pump
===========

``chargepump`` is the differential charge pump of the delay-sampling front
end, after thesis section 4.4. An UP pulse sources I_CP into outp and sinks
I_CP from outm, and a DN pulse does the reverse, so the held differential
output moves by 2 x I_CP x t / C_CP for a pulse of length t.

Every current flows all the time. Each of the four currents (the source and
the sink of each output) comes from a long mirror device under an always-on
cascode, and a pair of switches of one type, on the same source, steers it
either into its output or into that output's dump node. The pair's gates are
driven from the pulse and from its complement, each by an inverter of its own
inside the pump, whose side that turns a switch on is twice as strong as the
other, so that one switch of a pair is on before the other turns off. The
dump node of each output is held at the output's level by a small unity-gain
buffer and decoupled by about 32 pF, so the cascode drain sees nearly the same
voltage in both positions of the pair, and no large node is ever switched. The
cascode gates are decoupled by 2 pF each, and the mirror gates carry their own
gate capacitance (about 34 pF on the PMOS mirror and 10 pF on the NMOS mirror
in an operating point of the schematic netlist at tt, run for this datasheet).

The ibias pin is the reference: a PMOS diode under a cascode, from which an
external sink draws 20 uA. A PMOS copy at ten times the reference current
feeds the NMOS reference, whose devices match the NMOS outputs. The cascode
gates come from one-finger diodes. The PMOS cascode bias takes its current
from the NMOS mirror, which in turn is fed through the PMOS cascodes, so a
three-device start-up circuit pulls vbpc down while vbn is low.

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
       sits near 0.43 V at tt
   * - up, upb
     - in
     - UP pulse and its complement: source into outp, sink from outm; each
       drives two inverters, 64 um of NMOS and 112 um of PMOS gate at
       L 0.15 um
   * - dn, dnb
     - in
     - DN pulse and its complement: source into outm, sink from outp; each
       drives two inverters, 64 um of NMOS and 112 um of PMOS gate at
       L 0.15 um
   * - outp, outm
     - out
     - pump outputs, held by the active capacitor within VDD/2 +- 0.2 V

Sizing
------

``bados size chargepump`` sizes the pump from ``spec/chargepump.toml``, offset
first, from the lookup tables at tt and at ss_hot.

- Mirrors: the mismatch between UP and DN current at one output comes from
  the PMOS output and copy and the NMOS output and reference. The tool keeps
  the smallest matched area whose sigma, sqrt(2 sigma_n^2 + 2 sigma_p^2) with
  sigma_x = sqrt((gm/ID x sigma_dVT)^2 + sigma_dbeta^2) / sqrt(2), stays
  within 0.5 % at 3 sigma, with the NMOS output at ten fingers or fewer. The
  pair sigmas sigma_dVT and sigma_dbeta are read off the mismatch grid at the
  device's own W and L (see the README, Mismatch).
- Cascodes: the shortest length that holds the current within 0.1 % over the
  0.4 V hold range, at a set gm/ID (15 for NMOS, 9 for PMOS).
- Steering switches: the fewest fingers that pass I_CP with 60 mV across the
  switch at the end of the hold range nearer the switch's rail, at ss_hot on
  1.62 V.
- Cascode bias diodes and the finger count of the sink that feeds the PMOS
  diode: the choice that keeps the worse of the mirror and cascode margins
  above VDSAT largest over tt and ss_hot, each at the end of the hold range
  nearer its rail.
- Drivers: the NMOS and PMOS widths that swing the switch gate with 40 fF of
  wiring in 20 ps, the turning-on side then doubled.
- Dump decoupling: a pulse that lands on one side moves the dump node by
  I t / C, and the steering node carries its own capacitance times that step
  into the output when it switches over. The decoupling is the steering-node
  capacitance over 0.25 %, as NMOS capacitors of 8 x 8 um fingers.
- No device is wider than 1000 um, the widest bin of the kit's models.

The sizes below follow from the tool's refined lookup tables and from its
mismatch data at each device's own size.

.. list-table:: Devices, as sized (design/sizes/chargepump.toml holds them all)
   :header-rows: 1

   * - Device
     - Fingers
     - Finger width (um)
     - L (um)
     - Role
   * - MPREF; MPCOPY, MPOUTP, MPOUTM
     - 4; 40 each
     - 8
     - 6
     - PMOS reference diode; copy to the NMOS reference, sources
   * - MNREF, MNOUTP, MNOUTM
     - 10 each
     - 8
     - 6
     - NMOS reference, sinks
   * - MPCASP, MPCASM, MPCASC; MPCASR
     - 10 each; 1
     - 8
     - 0.5
     - PMOS cascodes
   * - MNCASP, MNCASM, MNCASR
     - 12 each
     - 4
     - 0.35
     - NMOS cascodes
   * - MPSWP, MPDMP, MPSWM, MPDMM
     - 11 each
     - 4
     - 0.15
     - PMOS steering pairs
   * - MNSWP, MNDMP, MNSWM, MNDMM
     - 3 each
     - 4
     - 0.15
     - NMOS steering pairs
   * - drivers of the PMOS switches
     - 6 NMOS, 6 PMOS
     - 8
     - 0.15
     - eight inverters in all
   * - drivers of the NMOS switches
     - 2 NMOS, 8 PMOS
     - 8
     - 0.15
     -
   * - MNBINP/M, MNBFBP/M; MPBLDP/M, MPBLOP/M
     - 2; 1
     - 4
     - 0.5
     - dump buffers, tails MNTAILP/M of one mirror finger
   * - MNCDP, MNCDM
     - 70 each
     - 8
     - 8
     - dump decoupling
   * - MPBIAS; MNBIAS
     - 4; 1
     - 8
     - 6
     - currents of the NMOS and of the PMOS cascode bias
   * - MNCB; MPCB
     - 1 each
     - 1
     - 1.55; 0.8
     - NMOS and PMOS cascode bias diodes

Predictions and hand calculations
---------------------------------

Every prediction of the sizes file is held by a test against a hand
calculation or a second simulation of the schematic netlist
(``tests/test_chargepump_prediction.py``). The simulated values below are
the ones that those tests printed.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Figure
     - Hand calculation
     - Tool
     - Simulated
   * - I_CP at tt
     - 20 uA x 40/4 x 10/10 = 200 uA
     - 200 uA
     - 199.82 and 199.80 uA, source and sink, extracted (run C)
   * - sigma of (I_up - I_dn)/I at one output
     - 0.156 % with the kit's mismatch constants
     - 0.156 %
     - 0.139 % over 30 pump instances at tt_mm on the schematic netlist
   * - NMOS mirror drain, tt / ss_hot at 0.61 V
     -
     - 0.313 / 0.406 V
     - 0.326 / 0.412 V at the operating point of the schematic
   * - PMOS mirror source-drain, tt / ss_hot at 1.01 V
     -
     - 0.346 / 0.337 V
     - 0.352 / 0.332 V at the operating point of the schematic
   * - steering-node capacitance
     -
     - 78 fF
     - 82 fF, the devices' own capacitances at the operating point
   * - dump decoupling
     - 70 x 8 x 8 um x 7 fF/um2 = 31 pF
     - 31.5 pF
     - 33.3 pF at the operating point
   * - switch-gate edges, turning on
     -
     - 9.9 ps (PMOS), 14.0 ps (NMOS)
     - 13.2 and 19.4 ps (10 to 90 % over 0.8) on one UP edge of 40 ps
   * - dump-buffer tail and input gm
     - one mirror finger, 20 uA in saturation
     - 17.0 uA, 161 uS
     - 17.2 uA, 166 uS (the tail sits below its VDSAT)

The worst headroom margin that the tool predicts is negative: on the PMOS
side at ss_hot, at the top of the hold range, the worse of the mirror's and
the cascode's margins above VDSAT is -8 mV (pmos_headroom_margin_hot, which is
the worst_headroom_margin of the sizes file). The NMOS side at ss_hot, at the
bottom of the range, keeps +3 mV. The sign-off rows pass at both ends (see
Results after extraction).

The charge of one pulse: at tt with both outputs held at 0.9 V, the sixth
period (UP 200 ps, DN 100 ps) put 17.64 fC into outp and the fifth (both at
100 ps) took 2.44 fC out of it, so 100 ps more of UP moved 20.08 fC. The hand
calculation is I_CP x 100 ps = 20.0 fC at half swing, 0.4 % below (run C, the
middle train at tt).

Results after extraction
------------------------

Run C is ``make`` on the present design, on 2026-12-20 on 8 cores. Its
sign-off step (``signoff run signoff/sampler.toml``) simulates the project's
extraction (``bados pex``: Magic's coupling capacitance with the fingers of
each device merged) and left its figures in
``build/signoff/sampler/report.json``.

.. list-table:: cp bench, extracted netlist (run C)
   :header-rows: 1

   * - Corner
     - mismatch_pct (DC)
     - pulse_mismatch_pct
     - pulse worst at (V)
     - pulse_ua (four)
     - fixed_fc
     - settling_pct
   * - tt
     - 0.12
     - 0.61
     - 1.10, outm
     - 200.73 to 201.83
     - -3.22
     - 0.18
   * - ss_hot
     - 0.43
     - 1.71
     - 0.61, outm
     - 197.88 to 202.47
     - -3.46
     - 0.25
   * - ff_cold
     - 0.15
     - 0.40
     - 1.19, outp
     - 200.68 to 201.49
     - -3.17
     - 0.19
   * - sf
     - 0.11
     - 0.62
     - 1.10, outm
     - 201.24 to 202.49
     - -3.41
     - 0.19
   * - fs
     - 0.14
     - 0.62
     - 1.10, outm
     - 200.45 to 201.65
     - -3.05
     - 0.17

Over 30 mismatch samples at tt, mean + 3 sigma is 0.59 % for the DC mismatch
and 1.26 % for the pulse mismatch. The largest single samples are 0.62 % (DC)
and 1.05 % (pulse). All four binding rows are met (cp_mismatch and
cp_pulse_mismatch at most 2 % at every corner, cp_mismatch_mc and
cp_pulse_mismatch_mc at most 2 % as mean + 3 sigma), and the stretch rows
cp_mismatch_skewed (1 %) and cp_pulse_current (180 to 220 uA) are met. The
fault cp_mirror_missized, one finger more on MNOUTP, gives 9.29 to 9.46 % at
the five corners, so spec:cp_mismatch fails as it must.

At ss_hot the worst DC and pulse figures lie at the bottom of the hold range
(0.61 V), on the NMOS side. At the top of the range (1.01 V), where the tool
predicts the negative PMOS margin, run C measured 0.17 % of DC mismatch and at
most 0.48 % of pulse mismatch.

The pulse currents in the table lie 0.4 to 1.5 % above the DC current at the
middle of the hold range, except the two sinks at ss_hot at the bottom of the
range, which lie 0.5 and 0.7 % below it. The fixed charge, taken at the
level where it is largest, is -3.05 to -3.46 fC per period. It is the same in
every period, so it shifts the loop's lock point and is removed by
calibration. The settling figure is the change of the charge per period from
the third period to the sixth, whose widths are equal.

The dump buffers hold each dump node within 18 mV of its output over the
hold range at every corner (the operating points at the start of the cp
bench's runs with UP and DN off, on the extracted netlist; the largest,
+17 mV, is at ss_hot at 0.61 V, where the tail has little drain voltage).
Between pulses a buffer restores its dump node with a time constant of about
196 ns (31.5 pF over 161 uS), so a 100 ps pulse that lands on one side leaves
a step of 0.63 mV that decays over many periods.

Layout
------

The cell is 295.5 x 125.4 um (37,061 um2). The floorplan is mirror-symmetric
about a vertical axis, with the outp side on the left. The matched mirror
groups are common-centroid with every device centred on its group's centre,
the output trunks lie between a vdd and a vss trunk, and the routing of the
UP and DN families is kept apart (see the README, Layout technology).
Extraction adds 3,939 fF of wiring in all, 36.2 fF on each output.

.. list-table:: Extracted coupling to each output, fF (run C's netlist)
   :header-rows: 1

   * - Net
     - to outp
     - to outm
   * - up, dn
     - 0.30, 0.04
     - 0.13, 0.20
   * - upb, dnb
     - 0.15, 0.03
     - 0.03, 0.15
   * - gsp, gsm (PMOS switch gates)
     - 0.80, 0
     - 0, 0.80
   * - gdp, gdm
     - 0.10, 0
     - 0, 0.10
   * - hsp, hsm (NMOS switch gates)
     - 0.19, 0
     - 0, 0.19
   * - hdp, hdm
     - 0.00, 0
     - 0, 0.00
   * - pxp, pxm (PMOS steering nodes)
     - 7.33, 0
     - 0, 7.33
   * - nxp, nxm (NMOS steering nodes)
     - 2.40, 0
     - 0, 2.40
   * - outm to outp
     - 0.004
     -

Every gate and steering node couples to its own output only, and equally on
both sides. The gate figures are the switch's own gate poly beside its drain
contacts. The control inputs couple unequally by up to 0.16 fF, because each
input's trunk runs in the bus on one side and beside the axis on the other.

Limits of this characterisation
-------------------------------

The pulse bench drives the pump from ideal 40 ps ramps. The phase detector's
own edges, into that gate load, come with the front end.
The reference in the bench is a sink that loses its current near ground, as a
transistor does, and the start-up of the bias is shown by a supply ramp on the
schematic netlist at tt, ss and ff (``tests/test_chargepump_prediction.py``),
not after extraction.
