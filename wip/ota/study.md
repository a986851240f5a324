# Calibration OTA study

This study sizes the OTA of the calibration amplifier ahead of a `bados size calamp`, which does not exist yet. Its draft specification is `wip/calamp.toml`. The sizes below come from the lookup tables and the mismatch grid in `build/lut`, and every figure comes from an ngspice run of a schematic prototype with the kit's models.

## Design

The OTA is a fully differential folded cascode on pfet_g5v0d10v5 and nfet_g5v0d10v5 at VDDH. A PMOS input pair in its own well (body on the tail node) folds into NMOS sinks, and NMOS and PMOS cascodes under PMOS sources carry the folded current to the outputs. Each output carries C_o and then a T-switch to its 5 pF hold capacitor.

The tail is split in two. The main tail is a fixed mirror, and the auxiliary tail is driven by the CMFB. Two small PMOS sense pairs compare outp and outm with vcm (0.9 V), and their output-side drains meet in an NMOS diode (X). X is mirrored to a PMOS diode, which sets the auxiliary tail. When the output common mode rises, X carries less, the auxiliary tail carries less, the cascodes take more of the sink current and the outputs fall.

The CMFB acts on the tail for two reasons. A tail current is common to both sides, so its devices add no differential offset and can be small and fast (the sense devices are 2 um by 1 um). A CMFB that trims the sinks or sources with 8 uA per side at gm/ID 5 would need about 85 um2 per control device to stay under 0.1 mV of offset (A_VT of 11.5 mV um), and such a long device would bring its own slow pole. A resistive sensing network was not used because any resistor small enough to draw would load the 20 MOhm outputs.

The price is a second CMFB pole at the tail node, where the gate capacitance of both input devices sits (about 29 MHz). That pole sets C_o. The sense pairs run near gm/ID 4 to 5, so that each stays linear with its output 0.3 V from vcm (0.6 V to 1.2 V per output).

Sinks and sources are wide-swing mirrors of replicas at about one quarter of their fingers, and each cascode gate comes from one long diode finger. In the prototype five ideal current sources feed the references, and vcm is an ideal 0.9 V source.

## Sizing

`sizing.py` sizes the OTA in this order.

1. gm from the loop. With lambda = gm x G x T x K_vcdl / (C_hold + C_o) = 0.03 at 20 ps/V, 4 mV/ps and 4 ns, gm is 525 uS for C_hold + C_o = 5.6 pF.
2. Input pair. For each length, the narrowest whole number of 8 um fingers whose pair sigma (from the grid, and past its widest column of 512 um scaled from that column as 1/sqrt(W)) is within its share of the offset, and then the least tail current among the lengths whose drain capacitance is within 250 fF.
3. Sinks and sources. The gm/ID follows from headroom (7 for the sinks at a fold voltage of 0.45 V, 5 for the sources at 0.6 V of drop). The length is the shortest whose input-referred sigma, sigma_dVT x gm/gm_in, is within the group's share.
4. Cascodes. The shortest length whose gain, gm_in x (Rout_n || Rout_p), is 10 dB above 66 dB at tt.
5. CMFB. The crossover with the switches open, gm_cm / (2 pi (C_o + parasitics)), is held to 0.38 of the CMFB's second pole. The architecture's 0.58 keeps 60 degrees on two poles and 0.47 keeps 65 degrees, and the rest covers the pair well on the tail node, which the schematic lacks. This gives C_o = 0.60 pF.

The offset shares are 0.38 mV (pair), 0.30 mV (sinks) and 0.20 mV (sources) as pair sigmas at the input, 0.50 mV in all, or 1.5 mV at 3 sigma against the 2 mV budget.

| Device | Type | W (um) | L (um) | Fingers | Current (uA) |
|---|---|---|---|---|---|
| mp1, mp2 input pair | pfet | 768 | 2.5 | 96 | 31.2 |
| mn1, mn2 sinks | nfet | 144 | 8 | 18 | 62.3 |
| ms1, ms2 sources | pfet | 96 | 8 | 12 | 31.2 |
| mc1, mc2 NMOS cascodes | nfet | 40 | 1 | 10 | 31.2 |
| mq1, mq2 PMOS cascodes | pfet | 36 | 1 | 9 | 31.2 |
| mt main tail | pfet | 64 | 2 | 32 | 31.2 |
| ma auxiliary tail | pfet | 24 | 1 | 12 | 31.2 |
| mda1, mda2, mdb1, mdb2 sense pairs | pfet | 2 | 1 | 1 | 7.8 |
| mta, mtb sense tails | pfet | 32 | 2 | 16 | 15.6 |
| mx, my, mxm X and Y diodes, X mirror | nfet | 6 | 1 | 3 | 15.6 |
| mpd PMOS diode | pfet | 12 | 1 | 6 | 15.6 |
| mnr, mcr sink replica and its cascode | nfet | 32, 8 | 8, 1 | 4, 2 | 13.9 |
| msr, mqr source replica and its cascode | pfet | 24, 8 | 8, 1 | 3, 2 | 7.8 |
| mtr tail reference | pfet | 16 | 2 | 8 | 7.8 |
| mbn, mbp cascode gate diodes | nfet, pfet | 1 | 4 | 1 | 5.0, 3.7 |
| C_o on each output | | | | | 0.60 pF |
| T-switch gates, each of three per side | nfet, pfet | 8, 16 | 0.5 | 2, 4 | |

The OTA draws about 211 uA from VDDH (sizing estimate, references included). Each input carries 2.9 pF of gate capacitance.

## Results

The benches break the differential loop (outputs to the opposite inputs) and the CMFB loop (outputs to the sense gates) for AC only, with a 1 GH inductor and a 1 F capacitor. The loop gain is read in the loop's own sense, so the DC gain carries a sign. Each output has the T-switch (two series gates and a shunt to the buffer output), 5 pF, 50 fF of buffer input and an ideal buffer. The switches are closed unless the table says open. The decks load the kit's `sky130.lib.spice` under $PDK_ROOT (/opt/pdk) with the HSPICE compatibility mode that the project's runs use, one thread each. The run is `run_v4`.

| Corner | DC gain (dB) | PM (deg) | UGBW (MHz) | CMFB PM closed (deg, at MHz) | CMFB PM open (deg, at MHz) | Output CM (V) | Fold node (V) | gm (uS) |
|---|---|---|---|---|---|---|---|---|
| tt | 81.1 | 93.0 | 15.2 | 87.8 at 0.91 | 70.6 at 7.0 | 0.923 | 0.450 | 519 |
| ss_hot | 75.0 | 101.3 | 13.7 | 89.0 at 0.74 | 71.6 at 5.8 | 0.909 | 0.574 | 426 |
| ff_cold | 83.2 | 88.0 | 17.1 | 86.5 at 1.11 | 69.3 at 8.0 | 0.938 | 0.366 | 602 |
| sf | 81.1 | 91.9 | 15.0 | 87.8 at 0.90 | 70.8 at 7.0 | 0.916 | 0.458 | 514 |
| fs | 81.1 | 94.3 | 15.5 | 87.8 at 0.92 | 70.4 at 7.0 | 0.930 | 0.443 | 523 |

The gain holds over the control range and the input common mode.

| Corner | Gain at vod +-0.3 V (dB) | Gain at vod +-0.6 V (dB) | Gain at input CM 0.7 V and 1.1 V (dB) | lambda at 20 ps/V | lambda at 430 ps/V |
|---|---|---|---|---|---|
| tt | 80.7 | 79.9 | 81.3, 80.9 | 0.029 | 0.63 |
| ss_hot | 75.0 | 76.9 | 75.5, 74.2 | 0.024 | 0.52 |
| ff_cold | 82.9 | 82.2 | 83.3, 83.0 | 0.034 | 0.73 |
| sf | 80.7 | 79.9 | 81.3, 80.8 | 0.029 | 0.63 |
| fs | 80.7 | 79.9 | 81.3, 80.9 | 0.030 | 0.64 |

Lambda uses the pair's gm from each corner's operating point and C_hold + C_o + 50 fF.

Over mismatch (tt_mm, 120 samples in four draws of 30 copies, seeds 11 to 14) the offset has a mean of 0.06 mV and a sigma of 0.555 mV, so mean +- 3 sigma spans -1.61 mV to +1.73 mV. The DC gain is 81.2 dB with a sigma of 0.77 dB (78.9 dB at mean - 3 sigma). A least-squares fit of each sample's offset to its drawn VT shifts leaves 2 uV unexplained and splits the sigma as follows.

| Group | Sigma at the input (mV) | Predicted by the sizing (mV) |
|---|---|---|
| pair | 0.387 | 0.378 |
| sinks | 0.313 | 0.284 |
| sources | 0.193 | 0.173 |
| NMOS cascodes | 0.017 | |
| PMOS cascodes | 0.003 | |
| whole OTA | 0.555 | 0.504 |

Transients at tt (`run_v4/tran`) show that the CMFB settles the output common mode to 0.922 V within 3 us from both 0 V and 2.9 V on the outputs, with every other node starting at 0 V. A 160 mV differential input step (40 ps of skew) slews the differential output at 9.96 V/us, and the common mode stays between 0.910 V and 0.930 V meanwhile.

With the input pair's gates exchanged (`run_v4_swapped`, tt) the bench reads a DC gain of -81.1 dB, so the ota_inputs_swapped fault fails the gain row.

## Runs

The scripts are in `wip/ota` (the run folders were not kept in the repository). Run them from the repository root with `PYTHONPATH=$PWD build/venv/bin/python`.

| File | Content |
|---|---|
| sizing.py | the sizing, whose run `sizing.py v4.json sizes_v4.json` wrote the sizes above (log in sizing_v4.log) |
| gen.py | the OTA netlist (`run_v4/ota.spice`), the five corner benches and the mismatch deck, written by `gen.py sizes_v4.json run_v4` |
| run.py | runs the benches, three at a time on cores 2 to 7, and writes `results.json` (`run.py run_v4 > run_v4/summary.txt`) |
| tran.py | start-up and slewing transients at tt (`tran.py sizes_v4.json run_v4`) |
| explore*.py, biascheck.py | device surveys and the fold-voltage tracking of the cascode bias |
| run_v1, run_v2 | earlier iterations (pair sigma 0.42 mV and C_o 0.40 pF, then 0.38 mV and 0.50 pF) |
| run_v4_well | run_v4 with 1 pF from the tail node to ground, an estimate of the pair well |

## Open problems

- Lambda cannot hold both of its targets. The delay-line slope varies about 21 times (20 ps/V to 430 ps/V, design review R9), and lambda 0.03 at the smallest slope gives 0.52 to 0.73 at the largest. Lambda stays under 0.3 only up to 176 ps/V at ff_cold. The lock range, the slope spread or the 0.3 limit must change, or gm must track the slope.
- Each input carries 2.9 pF of gate capacitance, which the strobe's hold capacitors must drive without losing its 1 mV budget.
- With the switches open, the differential loop in unity-gain feedback has a phase margin of -17 to -20 degrees at 142 to 165 MHz. That loop never closes in the sampler, because the OTA integrates the strobed sample, but the ota bench must read pm_deg with the switches closed. The phase reaches -120 degrees near 30 MHz, where the loop gain is still about 4, so 60 degrees in the open state would need roughly four times the C_o (about 2.6 pF).
- The fold node moves from 0.366 V (ff_cold) to 0.574 V (ss_hot), because the cascode gate diode runs in strong inversion at a fixed current while the cascode runs near weak inversion. At ss_hot an output at 0.6 V leaves about 30 mV across the NMOS cascode. The gain still read 76.9 dB there, but extraction leaves little margin. A cascode bias that tracks the sink's saturation voltage would fix it.
- The offset meets the 2 mV budget (3 sigma 1.67 mV) but not the stretch row ota_offset_mc (mean +- 3 sigma within 1.5 mV). About 0.44 mV of sigma would be needed, for example shares of 0.33, 0.25 and 0.15 mV, at about 1.3 times the area of each group. Note that the mismatch run read each group 2 % to 12 % above the sizing's prediction, so the shares need that margin too.
- The pair well capacitance is not in the schematic. With 1 pF on the tail node the open-state CMFB margin falls by 2.2 to 2.3 degrees (67.1 degrees at ff_cold in run_v4_well), so the extracted layout must be checked.
- The references are ideal current sources and vcm is an ideal source. Distribution from the single ibias pin, the origin of vcm, the level shifter, the real hold buffers and MIM capacitors are not designed here.
- The CMFB break at the sense gates removes their few femtofarads from the outputs (under 2 % of C_o).
- Mismatch was run at tt only.
