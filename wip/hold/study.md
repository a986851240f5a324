# Calibration hold path study

This study sizes the hold path of the calibration amplifier, which carries each OTA output to its delay-line control input. The path per side is the T-switch, the 5 pF hold capacitor, the hold buffer and its decoupling capacitor, and one level shifter serves both sides. The sizes come from the lookup tables and the mismatch grid in `build/lut`, and every figure comes from an ngspice run of a schematic prototype with the kit's models. The OTA itself is in `wip/ota/study.md`.

## Design

Each OTA output (with its C_o of 0.6 pF) passes the outer switch S1 to the middle node and the inner switch S2 to the hold node. The hold node carries the hold capacitor and the + input of the buffer. While the switches are open, the tie switch S3 connects the middle node to the buffer output, so S2 sees only the buffer offset from drain to source. The buffer drives the delay-line control input and the decap.

All three switches are nfet_g5v0d10v5 with their bodies on vss. The hold range is 0.6 V to 1.2 V, where an NMOS with its gate at VDDH has at least 1.77 V of VGS (ss_hot). A pfet_g5v0d10v5 with its gate at 0 V would not conduct there. Its on-resistance from the tables is at least 360 kOhm um at 1.2 V (ss_hot) and 3 MOhm um at tt, against 4.6 to 8.3 kOhm um for the NMOS at ss_hot. A complementary switch would therefore add only a p+ diffusion in an n-well at VDDH and its gate overlap to the hold node.

Only S2 touches the hold node, so its size sets the droop and the charge injection. It has two fingers of 2 um, and the hold node is their shared middle drain (0.58 um2, 4.58 um perimeter of which 4 um face the gate). Note that a single 4 um finger has the same drain area but 8.58 um of perimeter, and it leaked 2.8 times as much in `run_v2`. The layout must keep the hold node on the middle diffusion. S1 is 8 um wide so that the series on-resistance stays low, and its injection goes to the middle node and the OTA output.

The level shifter is a cross-coupled pair (pfet 1/1) with nfet 4/0.5 pull-downs, driven by cal_en and by its inverse from a thin-oxide inverter at VDD. Node b falls fast when cal_en falls, and node a then rises slowly. The switch gates (cal) follow b and the tie gate (calb) follows a, each through two VDDH inverters (nfet 2/0.5, pfet 4/0.5), so the switches open before the tie closes.

The buffer is a PMOS-input five-transistor amplifier in unity-gain feedback. Its output is its only high-impedance node, so the decap and the delay-line gate are its compensation and a larger load only raises the margin. The mirror's pole and zero cost at most about 20 degrees. A two-stage Miller amplifier would lose margin as the load grows, and its extra gain is not needed because the buffer's gain error and offset are inside the loop. The pair sits in its own well with the body on the tail node, so the hold node carries gates only.

The bandwidth target is about 38 MHz at ss_hot, about three times the loop crossover at lambda 0.3 (0.3 / (2 pi x 4 ns), 12 MHz). The decap is 0.5 pF, so the load is about 0.8 pF and the delay-line load can vary between 0.1 pF and 0.6 pF without changing the margin much.

| Device | Type | W (um) | L (um) | Fingers | Current (uA) or value |
|---|---|---|---|---|---|
| S1 outer switch | nfet | 8 | 0.5 | 2 | |
| S2 inner switch, hold on the middle drain | nfet | 4 | 0.5 | 2 | |
| S3 tie switch | nfet | 2 | 0.5 | 1 | |
| buffer pair mpa, mpb | pfet | 40 | 1 | 5 | 20 each |
| buffer mirror mna, mnb | nfet | 16 | 2 | 4 | 20 each |
| buffer tail mt | pfet | 40 | 1 | 5 | 40 |
| tail reference diode mr | pfet | 10 | 1 | 1 | 10 |
| shifter pull-downs | nfet | 4 | 0.5 | 1 | |
| shifter cross-coupled pair | pfet | 1 | 1 | 1 | |
| gate drivers, two per output | nfet, pfet | 2, 4 | 0.5 | 1 | |
| input inverter at VDD | nfet_01v8, pfet_01v8 | 1, 2 | 0.15 | 1 | |
| hold capacitor, per side | cap_mim_m3_1 | 24.85 | 24.85 | 4 plates | 5.000 pF |
| decap, per side | cap_mim_m3_1 | 15.66 | 15.66 | 1 plate | 0.500 pF |

The MIM values use the kit's model, 2 fF/um2 times (w + 0.15 um) x (l + 0.15 um). Four plates per side let the eight plates of both sides sit in one common-centroid array, and every side stays under the 30 um plate limit of the project's MIM template. The hold node should be the top plate, with the met3 bottom plate on vss.

Each buffer draws 40 uA from VDDH, plus 10 uA for its reference, which both buffers can share. The series on-resistance of S1 and S2 is 0.66 kOhm to 0.87 kOhm at ff_cold and 1.75 kOhm to 3.20 kOhm at ss_hot (tables, hold at 0.6 V to 1.2 V). With 5 pF this puts a zero in the OTA loop at 10 MHz or more, which raises the OTA's phase margin (see below). The buffer offset from the grid is 2.9 mV sigma (pair 2.6 mV, mirror 1.4 mV).

## Results

The decks load the kit's `sky130.lib.spice` under $PDK_ROOT (/opt/pdk) with the HSPICE compatibility mode that the project's runs use, one thread each. The delay-line load is a thin-oxide nfet_01v8 gate (W 40, L 1, with source, drain and body on vss), which reads 227 fF to 302 fF over the hold range and the corners. The buffer bias is an ideal 10 uA into the reference diode. The run is `run_v3`.

### Buffer loop gain

The loop is broken at the feedback gate for AC only, with a 1 GH inductor from the output and a 1 F capacitor from the AC source. Each corner runs the hold levels 0.6, 0.9 and 1.2 V and three loads (delay-line gate of W 12, 40 and 80, about 0.1, 0.3 and 0.6 pF), each beside the 0.5 pF decap. Every range below spans the three hold levels.

| Corner | PM, 0.3 pF load (deg) | PM, 0.1 pF (deg) | PM, 0.6 pF (deg) | UGBW, 0.3 pF (MHz) | DC gain (dB) | Offset (mV) | Tail (uA) |
|---|---|---|---|---|---|---|---|
| tt | 80.9 to 81.2 | 78.5 to 78.6 | 83.1 to 83.5 | 45.2 to 49.2 | 38.8 to 41.2 | -1.60 to +4.71 | 40.3 to 42.2 |
| ss_hot | 80.9 to 81.1 | 78.3 to 78.6 | 83.1 to 83.4 | 36.7 to 39.8 | 36.6 to 39.3 | -2.40 to +5.42 | 39.4 to 41.6 |
| ff_cold | 81.1 to 81.4 | 78.7 to 78.8 | 83.2 to 83.7 | 54.1 to 58.9 | 40.2 to 42.4 | -1.25 to +4.21 | 41.4 to 43.1 |
| sf | 81.0 to 81.2 | 78.5 to 78.6 | 83.1 to 83.5 | 44.7 to 48.3 | 39.1 to 41.7 | -1.99 to +3.78 | 39.9 to 41.9 |
| fs | 80.9 to 81.2 | 78.5 to 78.6 | 83.0 to 83.5 | 45.7 to 50.1 | 38.4 to 40.8 | -1.18 to +5.87 | 40.7 to 42.6 |

The offset is systematic. The mirror diode sits near 1 V while the output follows the hold level, and the offset is largest at 0.6 V.

### Droop

Each corner deck holds every level on two sides, one whose OTA output moves to VDDH after opening and one whose output moves to 0 V, as an OTA that integrates with the loop open would do. The OTA stand-in is a source behind 1 kOhm with C_o on the output node. The operating point has the OTA node, the middle node and the hold node at 0.9 V with the switches closed, as cal_rst leaves them. The source then moves to the held level between 0.2 us and 0.4 us, cal_en falls at 2 us, and the OTA node moves to its rail between 2.1 us and 2.6 us. The droop is the largest absolute change of the buffer output from 3 us to 103 us, read from the saved waveform. The pedestal is the change of the buffer output from 10 ns before opening to 3 us.

| Corner | Droop 0.6 V (uV) | 0.9 V (uV) | 1.2 V (uV) | Pedestal 0.6 V (mV) | 0.9 V (mV) | 1.2 V (mV) |
|---|---|---|---|---|---|---|
| tt | 0.02 | 0.02 | 0.03 | -2.86 | -2.42 | -2.00 |
| ss_hot | 161.90 | 163.10 | 163.62 | -2.35 | -1.93 | -1.54 |
| ff_cold | 0.01 | 0.02 | 0.02 | -3.49 | -3.01 | -2.55 |
| sf | 0.02 | 0.02 | 0.03 | -3.04 | -2.58 | -2.15 |
| fs | 0.02 | 0.02 | 0.03 | -2.70 | -2.26 | -1.85 |

Both OTA directions read the same droop within 0.013 uV, so the T-switch isolates the hold node from the railing OTA. At ss_hot the buffer output falls in a straight line (within 0.5 nV of a fitted line), which is about 8.2 pA of junction leakage from the S2 drain at 125 C. The largest droop is 164 uV at ss_hot, 55 % of the 0.3 mV target and 16 % of the hold_droop row. The switches open 0.23 ns to 0.72 ns before the tie closes.

The same deck also holds an alternative with the body of S2 on the middle node, in its own p-well over deep n-well. The hold-side junction then sees only the buffer offset, and the droop depends on that offset. Two more copies of it move the offset with a current drawn from or fed into the mirror diode.

| ss_hot, S2 body on the middle node | 0.6 V (uV) | 0.9 V (uV) | 1.2 V (uV) |
|---|---|---|---|
| buffer as designed (offset +5.47, +0.84, -2.39 mV) | 25.94 | 3.76 | 10.24 |
| offset +15.72, +11.35, +8.39 mV | 86.20 | 58.69 | 41.74 |
| offset -4.76, -9.66, -13.16 mV | 19.64 | 37.49 | 48.96 |

At the other corners this alternative reads 0.01 uV or less. It is six times lower at the designed offset, but it needs a deep n-well per side and ties the droop to the buffer offset, so it is kept as the fallback if the extracted diffusion leaks more than the schematic.

### Numerical leakage of the simulator

The droop decks run with `method=gear gmin=1e-15 abstol=1e-14 vntol=1e-9 reltol=1e-5` and a maximum step of 50 ns. The following were run to judge them.

| Check | Result |
|---|---|
| a reference copy per level without switches, its hold node charged by a behavioural source whose current is exactly zero once open | no change at the print resolution (1 nV) at every corner and level |
| the same decks with `abstol=1e-15 vntol=1e-10 reltol=1e-6` and a 10 ns step (`droop_fine`) | every copy within 0.001 uV of the tight run |
| the same decks with ngspice's defaults under gear (gmin 1e-12) and a 200 ns step (`droop_default`) | the body-on-vss copies read 11.7, 17.7 and 23.7 uV more at 0.6, 0.9 and 1.2 V, which is 1 pS of junction gmin times the held level |

A droop bench with the default gmin therefore overstates the droop by up to 24 uV (8 % of the target). Early versions of the deck with trapezoidal integration and abstol of 1e-13 or less stopped at the opening edge with a time step too small, so the decks use gear.

### OTA loop with this T-switch

The OTA bench of `wip/ota/study.md` (sizes_v4) was run again with this T-switch and these plates in place of its complementary switches (`ota_v3`). The buffer there is still the ideal stand-in with 50 fF.

| Corner | Diff. PM (deg) | UGBW (MHz) | CMFB PM closed (deg) | CMFB PM open (deg) |
|---|---|---|---|---|
| tt | 101.4 | 17.0 | 88.4 | 70.4 |
| ss_hot | 111.7 | 19.6 | 89.9 | 71.4 |
| ff_cold | 94.3 | 18.1 | 87.0 | 69.2 |
| sf | 99.7 | 16.4 | 88.4 | 70.7 |
| fs | 103.4 | 17.9 | 88.4 | 70.3 |

The differential margin is 6 to 11 degrees higher than in the OTA study and the UGBW up to 6 MHz higher, because the switch resistance puts a zero near 10 MHz to 20 MHz. The CMFB margin rises by 0.5 to 0.9 degrees with the switches closed and falls by 0.1 to 0.2 degrees with them open.

## Runs

The scripts are in `wip/hold` (the run folders were not kept in the repository). Run them from a scratch folder with `PYTHONPATH=$REPO $REPO/build/venv/bin/python (REPO being the repository root)`, and they write their runs there.

| File | Content |
|---|---|
| sizing.py | the sizing, whose run `sizing.py $REPO/wip/hold/v3.json sizes_v3.json` wrote the sizes above |
| gen.py | the cells and the loop and droop decks of each corner (`gen.py sizes_v3.json run_v3 tt,ss_hot,ff_cold,sf,fs tight,fine,default`) |
| run.py | runs the decks two at a time on cores 2 to 7 and writes `results.json` (`run.py run_v3 tt,ss_hot,ff_cold,sf,fs loop,droop_tight,droop_fine,droop_default`) |
| otacheck.py | the OTA benches of wip/ota with this T-switch (`otacheck.py sizes_v3.json ota_v3`) |
| v1.json, v2.json, v3.json, v3_well.json | the choices of each iteration |
| run_v1 | S2 of 8 um in two fingers: 302 uV to 305 uV at ss_hot, pedestal -4.79 mV to -3.17 mV |
| run_v2 | S2 of 4 um in one finger: 452 uV to 457 uV at ss_hot |
| ota_v3_well | the OTA benches with the body of S2 on the middle node (PM 93.4 to 109.4 degrees) |

## Open problems

- The pedestal depends on the held level by 0.81 mV (ss_hot) to 0.94 mV (ff_cold) between 0.6 V and 1.2 V, because the channel charge of S2 follows its gate overdrive. Sides held 0.6 V apart therefore open with up to 0.94 mV of differential error, against the 0.5 mV of the skew budget, while sides held 0.3 V apart stay within it by the same slope. Halving S2 from run_v1 halved it. A half-size dummy on the hold node or a further split of the resistance towards S1 would reduce it. The mismatch of the pedestal between the sides was not run.
- The kit's models of both thick-oxide devices have igcmod = 0 and igbmod = 0, so no run contains gate current, and the buffer's share of the droop budget is not measured.
- The junction leakage is the kit's one model at every process corner. The diffusion follows the project's 0.29 um extent, so the droop must be read again on the extracted layout.
- The kit's ss and ff sections load the nominal MIM parameters, while the limits file names high capacitance at ss_hot and low at ff_cold. The droop scales as 1/C, so nominal capacitance is the larger droop at ss_hot.
- Only the falling edge of cal_en was simulated. The order on the rising edge (tie opens before the switches close) and the cal_rst path were not. For cal_rst, a reset switch from each OTA output to the common mode, together with cal_rst ORed into the shifter input, precharges the hold node through the closed T-switch and adds no diffusion to it.
- The OTA check ran with the outputs at 0.9 V. At 1.2 V the series resistance is largest and the zero lowest, and the OTA margin there was not run.
- Inside the loop the buffer adds about 18 degrees of lag at 12 MHz (lambda 0.3) at ss_hot as a single pole, and more where lambda reaches 0.73 (calamp_study). The loop bench must show it.
- The kickback of the delay line's starved stages onto the control node, with 0.5 pF of decap, was not studied.
- The buffer was not run over mismatch. Its offset matters to the droop only in the body-on-middle alternative.
