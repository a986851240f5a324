Calibration amplifier
=====================

``calamp`` integrates the strobed sample of the front end and holds the two
delay-line control voltages. It places the OTA (``ota``), a T-switch
(``tswitch``) and a hold buffer (``holdbuffer``) per side, and a level shifter
(``levelshift``) for each logic input, and holds the hold capacitors, the
bias, the reset switches and the VDDH gates itself. It runs on VDDH (3.3 V)
with nfet_g5v0d10v5 and pfet_g5v0d10v5 devices, apart from one thin-oxide
inverter per logic input.

The amplifier ``ota`` is a fully differential folded cascode. A PMOS input
pair in its own n-well (body on the tail node) folds into NMOS sinks, and
NMOS and PMOS cascodes under PMOS sources carry the folded current to outp and
outm. Sinks and sources mirror wide-swing replicas, and the main tail a
diode, each at a quarter of its group's fingers. Every reference current is
a whole number of fingers of one NMOS diode on the ibias pin, so the OTA has
a single bias input. Each output carries a fixed MIM capacitor C_o.

The common-mode feedback acts on the tail. The main tail is a fixed mirror,
and an auxiliary tail is driven by the CMFB. Two small PMOS sense pairs
compare each output with vcm, and their output-side drains meet in an NMOS
diode, which is mirrored to a PMOS diode that sets the auxiliary tail. A tail
current is common to both sides, so the CMFB adds no differential offset and
its devices are small and fast. C_o keeps the CMFB crossover below its second
pole (the tail node) when the switches are open, and the hold capacitors slow
it down when they are closed.

Each OTA output reaches its hold capacitor through a T-switch of three NMOS
devices. The outer switch connects the OTA output to the middle node, the
inner switch connects the middle node to the hold node, and while both are
open the tie switch holds the middle node at the buffer output, so the inner
switch sees only the buffer's offset. Only the inner switch touches the hold
node, on the shared middle drain of its two fingers. The hold capacitor is
5 pF of MIM (four plates per side). A PMOS-input five-transistor buffer per
side, in unity-gain feedback, drives the delay-line control input (ctrlp,
ctrlm) and its own 0.5 pF decoupling capacitor.

cal_en and cal_rst are VDD logic. Each passes a thin-oxide inverter and a
cross-coupled level shifter to VDDH. The switch gates (cal) follow cal_en OR
cal_rst, and the tie gates (calb) follow cal through one more inverter, so
the switches open before the ties close. While cal_rst is high, two reset
switches tie both OTA outputs to vcm, so the closed T-switches precharge both
hold nodes. While cal_en is low, a switch shorts the OTA outputs together, so
C_o stays at the output common mode while the OTA keeps integrating
(design review S1).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Meaning
   * - vddh, vdd, vss
     - supply
     - 3.3 V amplifier supply, 1.8 V logic supply of the two input
       inverters, ground
   * - ibias
     - in
     - reference, 10 uA into the pin (an NMOS diode)
   * - vcm
     - in
     - 0.9 V common-mode reference of the CMFB and of the reset switches
   * - inp, inm
     - in
     - OTA inputs, near 0.9 V; inp rising drives ctrlp up
   * - cal_en
     - in
     - VDD logic, high closes the T-switches
   * - cal_rst
     - in
     - VDD logic, high ties the OTA outputs and, through the closed
       T-switches, both hold nodes to vcm
   * - ctrlp, ctrlm
     - out
     - buffered hold voltages, to the delay-line control inputs

Sizing
------

``bados size calamp`` sizes the OTA and the rest of calamp from
``spec/calamp.toml``. It writes the sizes of ota, tswitch, holdbuffer and
levelshift beside ``build/sizes/calamp.toml``, which places them and holds the
predictions. The OTA is sized offset first, in this order.

1. gm from the loop. lambda = gm x G x T x K_vcdl / (C_hold + C_o) is held to
   0.03 at the smallest delay-line slope (20 ps/V, G = 4 mV/ps, T = 4 ns).
2. Input pair. For each length, the fewest 8 um fingers whose pair sigma of
   delta VT, read off the mismatch grid, is within the pair's share of the
   offset (0.38 mV). Past the grid's widest column (512 um) the tool scales
   that column as 1/sqrt(W). Among the lengths whose drain capacitance stays
   within 250 fF it keeps the one that needs the least current for the gm,
   and rounds the current up to a whole number of bias fingers times four.
3. Sinks and sources. gm/ID follows from their headroom (7 for the sinks at a
   fold node of 0.45 V, 5 for the sources at 0.6 V of drop). The length is
   the shortest whose sigma referred to the input, sigma_dVT x gm / gm_in, is
   within the group's share (0.30 mV for the sinks, 0.20 mV for the sources).
   The three shares add to 1.57 mV at 3 sigma, under the 2 mV budget, and
   the rest covers groups that read above their fit.
4. Cascodes. The shortest length whose gain, gm_in x (Rout_n || Rout_p), is
   10 dB above the 66 dB target at tt.
5. Tails and CMFB. The main and auxiliary tails carry the pair current
   between them at gm/ID 8. The sense devices run at gm/ID 5, so that each
   stays linear with its output 0.3 V from vcm. C_o holds the open-state CMFB
   crossover to 0.38 of the CMFB's second pole, in whole steps of 0.05 pF,
   and the loop is sized again with that C_o until both settle.
6. Bias. Every reference is a whole number of fingers of the ibias diode
   (1.25 uA each), and each replica has a quarter of its group's fingers, so
   the main tail, the sources and the sinks carry the pair current, the pair
   current and twice the pair current.

The T-switch, hold capacitor and buffer are set in the specification from
the hold-path study and checked by the tool. The reset switches and the hold
short are sized so that the OTA's whole output current moves an output by at
most 10 mV at ss_hot. The tool then predicts the figures below from its
tables: the loop gains of the OTA and the CMFB as small-signal models with
the switch resistance and the hold capacitor, the buffer's loop gain at the
least and the largest delay-line load, and the droop from the junction
leakage of the inner switch's hold-side drain, which it runs in ngspice at
ss_hot for each held level.

.. list-table:: OTA devices, as sized (design/sizes/ota.toml holds them all)
   :header-rows: 1

   * - Device
     - Fingers
     - Finger width (um)
     - L (um)
     - Role
   * - MP1, MP2
     - 96 each
     - 8
     - 2.5
     - input pair, 35 uA each
   * - MN1, MN2; MNR
     - 24 each; 6
     - 8
     - 8
     - sinks, 70 uA each; replica
   * - MS1, MS2; MSR
     - 16 each; 4
     - 8
     - 8
     - sources, 35 uA each; replica
   * - MC1, MC2; MCR
     - 11 each; 6
     - 4
     - 1
     - NMOS cascodes; replica cascode
   * - MQ1, MQ2; MQR
     - 10 each; 2
     - 4
     - 1
     - PMOS cascodes; replica cascode
   * - MPT; MPTR; MPTA, MPTB
     - 72; 18; 36 each
     - 2
     - 4
     - main tail; its reference diode; sense tails
   * - MPA; MPD
     - 14; 7
     - 2
     - 1
     - auxiliary tail; CMFB PMOS diode
   * - MDA1, MDA2, MDB1, MDB2
     - 2 each
     - 2
     - 1
     - sense pairs
   * - MX, MY, MXM
     - 3 each
     - 2
     - 1
     - CMFB NMOS diodes and mirror
   * - MNB and its copies; MPB and its copies
     - 3 to 8; 4 to 14
     - 2
     - 4
     - bias tree
   * - CO1, CO2
     - 1 plate each
     - 19.21 x 19.21
     -
     - C_o, 0.75 pF each

.. list-table:: Hold path, buffer and logic (design/sizes/tswitch.toml, holdbuffer.toml, levelshift.toml, calamp.toml)
   :header-rows: 1

   * - Device
     - Fingers
     - Finger width (um)
     - L (um)
     - Role
   * - tswitch MS1; MS2; MS3
     - 2; 2; 1
     - 4; 2; 2
     - 0.5
     - outer, inner and tie switch (NMOS, body on vss)
   * - holdbuffer MBA, MBB
     - 5 each
     - 8
     - 1
     - buffer pair, in its own n-well on the tail node
   * - holdbuffer MBN, MBO
     - 4 each
     - 4
     - 2
     - buffer mirror
   * - holdbuffer MBT
     - 32
     - 2
     - 4
     - buffer tail, 40 uA from the PMOS bias diode of calamp
   * - holdbuffer CD
     - 1 plate
     - 15.66 x 15.66
     -
     - output decoupling, 0.50 pF
   * - calamp MRP, MRM; MSH
     - 6
     - 4
     - 0.5
     - reset switches to vcm; hold short of the OTA outputs
   * - calamp CHP, CHM
     - 4 plates each
     - 24.85 x 24.85
     -
     - hold capacitors, 5.00 pF each

Figures on the schematic
------------------------

Run F is ``signoff run signoff/sampler.toml`` of commit 928181f on 6 cores,
on 2026-12-20. calamp has no layout yet, so its rows are held on its
schematic netlist (``build/netlist/calamp.spice``), and each row waits for
the extracted calamp in ``signoff/pending``. The benches load each control
output with a thin-oxide nfet_01v8 gate of 40 x 1 um (about 0.25 pF) in
place of the delay line, and feed ibias from an ideal 10 uA source.

.. list-table:: ota bench (run F)
   :header-rows: 1

   * - Corner
     - dc_gain_db
     - pm_deg
     - ugbw_mhz
     - cmfb_pm_deg, switches closed
     - cmfb_pm_deg, switches open
   * - tt
     - 81.30
     - 103.4
     - 20.6
     - 87.8
     - 71.8
   * - ss_hot
     - 74.44
     - 111.2
     - 24.9
     - 90.3
     - 74.4
   * - ff_cold
     - 83.60
     - 93.9
     - 24.4
     - 85.5
     - 69.5
   * - sf
     - 81.40
     - 101.9
     - 19.6
     - 87.8
     - 71.9
   * - fs
     - 81.17
     - 105.0
     - 22.0
     - 87.9
     - 71.7

The limits are 60 dB and 60 degrees. The bench reads dc_gain_db with both
outputs at 0.9 V, the middle of the hold range, so these figures do not show
the gain at its ends. Over 30 mismatch samples at tt the offset has a mean of
0.07 mV and a sigma of 0.545 mV, so mean +- 3 sigma spans -1.57 mV to
+1.70 mV, which misses the 1.5 mV stretch row ota_offset_mc, and the DC gain
has a mean of 81.2 dB and a sigma of 0.83 dB (78.7 dB at mean - 3 sigma).
An earlier run of the OTA with 2 um tails and calamp as one flat cell (run D,
commit 6242240) drew other samples and read an offset sigma of 0.583 mV
(-1.91 mV to +1.59 mV).

.. list-table:: buffer and droop benches (run F)
   :header-rows: 1

   * - Corner
     - buffer pm_deg
     - droop_mv at vhold 0.6, 0.9, 1.2 V
     - precharge_mv at 0.6, 0.9, 1.2 V
   * - tt
     - 82.9
     - 2.7e-5, 2.1e-5, 2.7e-5
     - 1.23, 0.05, 1.22
   * - ss_hot
     - 83.1
     - 0.146, 0.145, 0.146
     - 1.71, 0.02, 1.71
   * - ff_cold
     - 82.6
     - 2.8e-5, 2.1e-5, 2.7e-5
     - 0.99, 0.07, 0.98
   * - sf
     - 82.9
     - 2.7e-5, 2.1e-5, 2.7e-5
     - 1.13, 0.04, 1.13
   * - fs
     - 82.9
     - 2.7e-5, 2.1e-5, 2.7e-5
     - 1.33, 0.06, 1.32

The droop limit is 1 mV, and the design target 0.3 mV at ss_hot. At
ss_hot the held voltage falls in a straight line, from the junction leakage
of the inner switch's hold-side drain at 125 C. precharge_mv is the largest
distance of a hold node from vcm at the end of cal_rst, after both started at
0.4 V and 1.6 V with cal_rst low.

Each figure against the sizer's prediction (design/sizes/calamp.toml):

.. list-table:: predictions and run F
   :header-rows: 1

   * - Figure
     - Predicted
     - Run F
   * - OTA DC gain at tt; least over the corners
     - 81.2 dB; 74.7 dB
     - 81.3 dB; 74.4 dB (ss_hot)
   * - OTA phase margin at tt; least
     - 113.0 deg; 106.1 deg
     - 103.4 deg; 94.0 deg (ff_cold)
   * - OTA unity-gain frequency at tt
     - 18.9 MHz
     - 20.6 MHz
   * - CMFB margin at tt, closed and open
     - 89.3 and 66.5 deg
     - 87.8 and 71.8 deg
   * - CMFB margin open, least
     - 64.7 deg
     - 69.5 deg (ff_cold)
   * - offset sigma at tt
     - 0.50 mV (pair 0.38, sinks 0.28, sources 0.17)
     - 0.545 mV over 30 samples
   * - buffer margin
     - 80.9 deg at 0.1 pF of load, 84.7 deg at 0.6 pF
     - 82.6 to 83.1 deg at about 0.25 pF
   * - droop at ss_hot
     - 0.166 mV (8.3 pA on 5 pF)
     - 0.146 mV

The tool's OTA margin is about 10 degrees high, because its model of the
loop has the fold pole and the switch zero but none of the smaller poles, and
its open-state CMFB margin about 5 degrees low. The CMFB figure of the bench
is itself read as T = H/(1 - H) from the response of the output common mode
to vcm, because that loop closes inside the cell where no bench can break it.
In a scratch run at tt with a copy of the netlist whose sense gates were
broken out for AC, the break read 68.75 degrees open and 80.8 degrees closed
where T = H/(1 - H) read 70.5 and 80.9, so the bench's open-state figure is
about 1.7 degrees high. The buffer bench reads its loop the same way, from
the hold node to ctrlp and ctrlm, and read 2.0 degrees above a break at the
feedback gate in the same kind of check.

Known weak points
-----------------

- The offset misses the 1.5 mV stretch row. The sizing holds the whole
  offset to the 2 mV budget, and the samples read the whole sigma 9 %
  (run F) and 16 % (run D) above the tool's, where 30 samples give a sigma
  to about 13 %.
  About 1.3 times the area of each group would be needed for 1.5 mV, and
  each input already carries 2.9 pF of gate.
- lambda is 0.031 at the smallest delay-line slope (20 ps/V) and 0.67 at the
  largest (430 ps/V), so it cannot also stay under 0.3 there (design review
  R9). The loop bench must show where the loop settles.
- The output common mode moves with the differential output. With one
  control held at 0.6 V the other settles at up to 1.25 V (ff_cold), above
  the 1.2 V end of the hold range, and with both near 0.9 V the common mode
  sits up to 9 mV high (ff_cold). Tails of 4 um in place of 2 um brought the
  first from 1.32 V down (run D against run F). Trials in scratch runs, not
  kept: sense devices at gm/ID 3.5 and L 2 um with 2 um tails gave 1.26 V
  but 19 mV of static error, and sense devices at L 2 um with 4 um tails
  gave 1.248 V.
- The gain is least at ss_hot, where the fold node sits highest, and there it
  falls below the 60 dB row with one control output at 0.6 or 1.2 V.
- The benches probe otap, otam, holdp and holdm, so the calamp layout must
  label these nets in its top cell.
- The thick-oxide models have no gate current, so the buffer's share of the
  droop is not simulated, and the junction leakage is one model at every
  process corner.
- The T-switch pedestal and its mismatch between the sides were studied with
  an ideal OTA (wip/hold/study.md) but are not a row.
