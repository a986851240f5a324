Design review
=============

The findings below come from readings of the plan and the specification made
before any design work. Each finding has the case that fails, its
severity, the fix that the design carries and the test or run that shows the
fix. Where that test comes with a later part of the design, the part is named
and the finding stays open in ``signoff/pending`` until the part is built.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The amplifier integrated the return-to-zero output, so the lock point
       kept the difference of the two active-capacitor reset levels. Inverter
       pairs at tt_mm gave 3.4 to 5.5 mV of reset-level sigma, which is 3.8 to
       6.2 ps at 3 sigma against the 2 ps row.
     - high
     - A differential strobe samples outp and outm at a fixed delay after the
       PFD reset, and the amplifier integrates the strobed level.
     - Comes with the sampler top cell and loop bench: the residual_skew_mc
       samples, and a deliberate-test patch that shifts one reset level by
       10 mV must move the residual by less than 0.1 ps.
   * - R2
     - Each side pumps I_CP into its own 100 fF, so the differential gain is
       2 x I_CP / C_CP. At 400 uA that is 8 mV/ps, twice the plan.
     - medium
     - I_CP is 200 uA per side, and the gain module states G = 2 x I_CP / C_CP.
       The pump is sized for 200 uA (``spec/chargepump.toml``).
     - The pump current is checked against a hand calculation in
       ``tests/test_chargepump_prediction.py`` and against the extracted
       cp bench (i_up_ua, i_dn_ua) in the pump datasheet. The gain bench at
       +-10 ps against the gain module comes with the front end.
   * - R3
     - With cal_en falling at 1.5 us and a 200 ns guard, no settling time above
       1.28 us could be printed, so a loop that settles in 2.14 us passed.
     - high
     - tcal is 2.5 us for the corner rows and 1.5 us for the samples. The final
       value is fitted as e_inf + A exp(-t/tau) over the last 0.5 us, and
       nothing is printed where the fit fails or more than 0.2 ps is left.
     - Comes with the loop bench: post-script tests on synthetic records
       (tau = 0.537 us reads about 1.98 us, 0.58 us about 2.14 us, a record
       that never settles prints nothing).
   * - R4
     - A 5 pF hold node behind an open thick-oxide switch settles at VDDH/2 in
       the operating point, where the delay line has almost no slope, so
       calibration starts late or never within tcal.
     - high
     - cal_rst ties both hold nodes and both amplifier outputs to the control
       common mode before the first calibration.
     - The droop bench starts the hold nodes at 0.4 V and 1.6 V, pulses
       cal_rst from low and prints precharge_mv at its end: at most 1.71 mV
       from vcm at every corner on the schematic (run F of :doc:`calamp`).
       The loop bench, not built yet, must show it again.
   * - R5
     - The amplifier output sees 5 pF with the switches closed and about
       0.1 pF open, so the CMFB crossover moves about 50 times and the open
       state lost its margin in the thesis design (Table 6.6).
     - medium
     - A fixed capacitor C_o on each output ahead of the switch, the CMFB
       compensated on its own through small devices.
     - cmfb_phase_margin at calibrate = 0 and 1 at every corner on the
       schematic, least 69.5 degrees open and 85.5 closed (run F of
       :doc:`calamp`), against the sizer's estimate of 64.7 and 88.4 degrees
       and a loop broken at the sense gates (68.75 degrees open at tt). The
       row on the extracted calamp waits for its layout.
   * - R6
     - The loop bench ran 15 times, 110 short runs each paid the model load,
       and the accuracy rerun at a 2 ps step could not finish in time or ran
       before signoff had written its report.
     - high
     - The stretch loop rows name the three loop corners, samples run to
       1.5 us, the accuracy rerun starts from saved node voltages and covers
       the 300 ns of windows only, and CI runs tests, build, signoff,
       comparison and accuracy check in that order with each stage timed.
     - ``.ci/run`` prints the wall time of every stage; the total must stay
       under 60 minutes on 2 cores. The comparison and accuracy stages come
       with the loop bench.
   * - R7
     - A 10 % wider device of four fingers rounds back to four fingers, a wider
       reference diode moves both currents alike, and a wider cascode moves
       the current by under 0.1 %, so a planted mirror fault could vanish.
     - medium
     - The fault cp_mirror_missized adds one finger to the DN mirror device
       that sinks from outp (ten fingers or fewer, so at least 10 %) in the
       sizing source, and its build regenerates sizes, schematic, netlist and
       layout.
     - ``tests/test_fault_cp_mirror.py`` shows that the patched netlist
       differs in that device's finger count; the ``[[fault]]`` entry of
       ``signoff/sampler.toml`` must fail spec:cp_mismatch.
   * - R8
     - With UP and DN both on, the forcing source reads only I_up - I_dn, and
       the mean in the denominator is never observed.
     - low
     - The cp bench runs each point with only UP on and with only DN on. The
       both-on point must equal their difference once the leakage of the
       switched-off, clamped branches (a fourth run with both off) is taken
       out.
     - ``tests/test_cp_post.py``: (392, 400) uA and (400, 392) uA both give
       2.02 %, a case just inside 2 %, both sweep ends and both outputs as the
       worst, and a missing current, file or point fails.
   * - R9
     - A current-starved stage gave 17 to 19 ps/V at equal 0.9 V controls and
       350 to 430 ps/V near 0.65 V, so one slope in the loop budget is wrong
       at both ends.
     - medium
     - The sizing uses the smallest slope for settling and keeps lambda below
       0.3 at the largest.
     - Comes with the delay line and loop bench: the vcdl bench prints the
       slope at both ends and the middle, and the loop settles at ss_hot and
       ff_cold.
   * - R10
     - The offset budget counted the input pair only; the folded-cascode sinks
       and sources add about 0.54 and 0.27 mV sigma.
     - medium
     - The whole amplifier offset is budgeted at 2 mV for 3 sigma and divided
       among pair, sinks and sources by their Pelgrom terms.
     - The ota_offset_mc stretch row over 30 samples at tt: sigma 0.545 mV
       against the sizer's 0.50 mV (pair 0.38, sinks 0.28, sources 0.17), so
       3 sigma is 1.64 mV within the 2 mV budget, and mean + 3 sigma is
       1.70 mV, which misses the 1.5 mV stretch row (run F of :doc:`calamp`).
       ``bados compare`` is not written yet.

Findings on the built charge pump
---------------------------------

A pulse study of the first pump, which passed its DC bench, and a second
reading of the changed plan found the cases below. The steered pump carries
the fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - The first pump delivered 146 fC for a 40 ps UP pulse and 42 fC at zero
       width, because a switched-off mirror drain swung to its rail and
       emptied through the cascode when the switch closed. Its DC bench could
       not see it.
     - high
     - Mirrors and cascodes always on, each current steered between its
       output and a dump node, bias nodes decoupled.
     - The pulse part of the cp bench: pulse_ua 197.9 to 202.5 uA and
       pulse_mismatch_pct at most 1.71 % over the corners after extraction
       (run C of :doc:`chargepump`).
   * - R12
     - An opposite-type steering partner has 0.81 V of gate drive with
       0.81 V of back bias at ss_hot.
     - high
     - Each current is steered by a pair of one type on the pulse and its
       complement, whose local drivers make before they break.
     - The cp bench at ss_hot: 1.71 % (run C).
   * - R13
     - A dump node at a fixed vcm made the cascode drain step on every edge,
       up to 19 % of pulse mismatch at the top of the hold range.
     - high
     - One dump node per output, held at the output's level by a buffer of
       its own and decoupled by about 32 pF; the NMOS cascode is sized for
       headroom at ss_hot.
     - The cp bench at the bottom, middle and top of the hold range at every
       corner (run C).
   * - R14
     - The pulse figure moved with the time step.
     - medium
     - The pulse part runs at a maximum step of 1 ps and reltol 1e-4.
     - ``tests/test_cp_pulse_step.py`` holds the middle train at 0.5 ps and at
       1 ps within 0.2 points.
   * - R15
     - Twelve open-ended trains at a 1 ps step cost 9 to 27 core-minutes.
     - medium
     - Three trains of six periods, UP and DN pulsing together, the first two
       periods dropped, on the merged extraction (P6).
     - Run C's spec stage took 237 s on 8 cores, and its fault stage 87 s;
       ``.ci/run`` prints the sign-off stage time.
   * - R16
     - MNOUTP's and MNREF's centroids sat about 2 um either side of the NMOS
       group's centre, and dnb and pxp coupled to outp far more than to outm.
     - medium
     - Every matched device centred on its group, a mirror-symmetric
       floorplan, output trunks between rails.
     - The centroid test of ``tests/test_layout.py`` (every offset 0.000 um),
       and the coupling table of :doc:`chargepump`.

Findings from the charge pump work
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The PMOS reference fed by an NMOS copy leaves the copy's cascode in
       triode: the PMOS mirror needs about 1.35 V of gate drive, so its gate,
       which the copy's cascode drain shares, sits near 0.45 V at tt and
       0.36 V at ss_hot. The copy then carries 12 % less current at ss_hot.
     - high
     - The ibias pin is the PMOS reference, and a PMOS copy feeds the NMOS
       reference, whose gate sits near 0.9 V, inside the window of the PMOS
       copy's cascode at every corner.
     - The cp bench at ss_hot (cp_mismatch).
   * - P2
     - In the first pump a switched-off branch had its cascode source clamped
       to vcm, and where the output lay more than a threshold from the
       cascode gate the cascode conducted between vcm and the output, up to
       1.5 uA at ss_hot.
     - low
     - Gone with the steered pump, which has no clamp: every current flows
       into its output or its dump node.
     - leak_ua of the cp bench, 0.0003 uA at ss_hot (run C of
       :doc:`chargepump`).
   * - P3
     - The PMOS cascode bias takes its current from the NMOS mirror, which is
       fed through the PMOS cascodes, so the bias has a state with no
       current. One mismatch sample at tt found it: the UP-only run read no
       source current.
     - high
     - A start-up detector pulls vbpc down while vbn is low.
     - ``tests/test_chargepump_prediction.py`` ramps the supply from 0 V at
       tt, ss and ff and finds the bias at its operating point; the 30
       samples of run C all measure.
   * - P4
     - At ss_hot the sink of the PMOS cascode bias, an NMOS mirror finger
       whose drain is vbpc, sits at about 0.15 V, under its VDSAT, and carries
       too little current, so the PMOS mirror had 53 mV less drain voltage
       than predicted.
     - medium
     - The tool reads that sink's current at its own drain voltage and sizes
       its finger count with the diode (one finger).
     - The hot-corner operating-point test of
       ``tests/test_chargepump_prediction.py``, within 40 mV.
   * - P5
     - A capacitance of a few femtofarads from a control input or gate net of
       the UP family to a gate net of the DN family moves the gate edges only
       when UP and DN edges coincide, which changes the charge of the period
       and reads as 2.4 to 9 % of pulse mismatch after extraction.
     - high
     - The layout keeps the two families' routing apart, below 0.07 fF
       between them.
     - The family tests of ``tests/test_layout.py``; run C's pulse mismatch.
   * - P6
     - With one device per finger the extracted pump of an earlier layout
       had 516 devices (the present layout has 598 channels, dummies
       included), and a cp run with its three pulse trains took about
       15 CPU-minutes, far past the CI budget for 40 runs.
     - medium
     - ``bados pex`` merges the parallel fingers of each device, as the
       schematic writes them (nf, whole width), and keeps every capacitor;
       the sign-off simulates that netlist.
     - ``tests/test_pex.py`` holds the merged and the per-finger netlists to
       the same currents within 0.02 %.

Findings of the second review
-----------------------------

A second reading of the plan and the specification found the cases below.
Nothing was simulated for them, because each lies in a part that is not built
yet. The rule that each part must follow is stated in :doc:`sampler`, and the
case stays in the reason of the matching row of ``signoff/pending`` until the
part and its bench show it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Rule for the part
     - Test or run
   * - S1
     - After the first calibration cal_en falls, but the amplifier keeps
       integrating the strobed sample and drives its outputs, and so C_o, to a
       rail. The next calibration without cal_rst shares that charge with the
       hold capacitor (5 pF against 2 pF moves 0.65 V to about 0.46 V), which
       can stop path A, and with it the PFD reset and the strobe, for good.
     - high
     - While cal_en is low, C_o is held at the output common mode, for example
       by shorting the two amplifier outputs.
     - Comes with the loop bench: a second calibration without cal_rst.
   * - S2
     - Each input device of the amplifier has about 1000 um2 of thick-oxide
       gate, 1 to 5 pF. A 100 fF strobe capacitor that shares its charge with
       it corrects about a tenth of each step and adds a pole that the loop
       budget omits.
     - high
     - The strobe drives the amplifier through a matched buffer per side,
       whose offset is counted in the residual budget, and the front-end
       benches carry the amplifier's input capacitance.
     - Comes with the strobe and the front-end benches.
   * - S3
     - The inputs are AC-coupled sines, but no cell sets their DC level. A
       bench that feeds each limiter from a source on 0.9 V passes, while a
       coupling capacitor on a bare inverter gate leaves its level to leakage.
     - medium
     - Each limiter biases its own input near its switching threshold, for
       example through a large feedback element across its first inverter.
     - Comes with the limiter and the loop bench, which drives the inputs
       through coupling capacitors.
   * - S4
     - cal_rst is VDD logic but switches thick-oxide nodes at 0.9 V. At ss_hot
       a 1.62 V NMOS gate gives 0.72 V of gate drive, below its threshold with
       body effect, so 5 pF cannot be precharged in 20 ns. A bench that starts
       with cal_rst high hides it.
     - high
     - cal_rst is level-shifted to VDDH like cal_en.
     - Comes with the calibration amplifier and loop bench: the hold nodes
       start away from 0.9 V and unequal, and cal_rst is pulsed from low.
   * - S5
     - With range_sel high the delay line has about three times the slope, so
       lambda reaches about 0.9 where the first range has 0.3, and injection
       and droop count three times as many picoseconds.
     - high
     - With range_sel high the amplifier's transconductance drops to about a
       third, the second range has its own residual budget, and a loop run
       uses it.
     - Comes with the second delay range and the loop bench.
