# scarlet_cone datasheet

scarlet_cone is a logarithmic photoreceiver front end for the photodiodes of a wearable fNIRS headband, on SKY130 (sky130A) at 1.8 V. It holds the photodiode at a fixed voltage and gives an output that rises by a fixed step for every decade of photocurrent, so a given fractional change in absorbed near-infrared light gives the same output step at any brightness. Two ranges cover 1 nA to 1 uA: range L from 1 nA to 100 nA and range H from 10 nA to 1 uA. The output drives a 2 pF sampling capacitor of the channel's ADC.

A subthreshold nfet_01v8 holds the photodiode node PD and carries the photocurrent from VDD. An inverting common-source amplifier drives its gate VG, so VG rises by n*Ut for each e-fold of current and the input pole is sped up by about 1 + kappa*A. RANGE selects one feedback transistor (range L) or ten in parallel (range H), and switches the amplifier's bias with them, so that the two ranges give the same OUT at the same current density. On range H a 0.69 pF lead capacitor from Mfb_H's gate to PD holds the phase margin at 1 uA. A source follower in an isolated p-well buffers VG into the load.

## Pins

| Pin | Type | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and photodiode anode |
| PD | analog input | photodiode cathode, held near the loop amplifier's trip voltage (0.41 to 0.53 V over the corners) |
| RANGE | digital input | low selects range L, high selects range H; static during a measurement |
| OUT | analog output | log voltage into a 2 pF load |

## Operating conditions

| Parameter | Condition |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Photocurrent | 1 nA to 100 nA on range L, 10 nA to 1 uA on range H |
| Photodiode | 10 pF, dark current up to 20 pA at 70 C |
| Load | 2 pF MIM capacitor on OUT |
| Supply ramp | 20 us |

The five corners of every figure below are tt (1.80 V, 27 C), slow_cold (ss, 1.62 V, 0 C, high resistors and capacitors), slow_hot (ss, 1.62 V, 70 C, high), fast_cold (ff, 1.98 V, 0 C, low) and fast_hot (ff, 1.98 V, 70 C, low).

## Block diagram

```
                          RANGE ─────┬────────────────────────────┐
                                     ▼                            ▼
 photodiode ──► PD ──► loop_amp (CS, gain -A) ──► VG ──┬──► feedback (Mfb_L | Mfb_H, C_c)
                ▲             ▲                        │           │
                │             │ VBP                    │           │ source
                │         bias_ref ───── VBN ──┐       ▼           │
                │                              └───► follower ──► OUT ──► 2 pF
                └──────────────────────────────────────────────────┘
```

| Block | Contents |
|---|---|
| bias_ref | weak-inversion beta multiplier, about 1 uA at tt (0.81 to 1.31 uA over the corners), with a start-up leg |
| loop_amp | five nfet_01v8 input units and ten pfet_01v8 load units; one input and two loads on range L, all on range H |
| feedback | Mfb_L and the ten-unit Mfb_H, transmission gates in their gate paths, the 0.69 pF lead capacitor C_c on its own plate node |
| follower | nfet_01v8_lvt follower with its body on OUT, 5 uA sink |
| pd_sink | latched 140 to 280 nA sink on PD, on only after power-up while VG is near ground |

## Operation

OUT follows ln(I) with a slope of 73 to 91 mV per decade over the corners and a conformity error of at most 2.02 mV on each range. The slope is proportional to absolute temperature, as the subthreshold law makes it, so a reading is meant to be taken as a ratio of two currents (a change in absorption) rather than as an absolute current. The two ranges overlap between 10 nA and 100 nA, and at the same current their outputs differ by about one decade's step, so a range change should be followed by a fresh baseline.

The input pole moves with the photocurrent, so the bandwidth scales with the light on each range. At 10 nA on range L it is 75 to 144 kHz over the corners.

RANGE may be changed at any time. The lead capacitor's plate rests near VG while range L is in use, so a change moves it by tens of mV rather than by VG. After a change OUT settles within 1 mV in 4.0 to 29.2 us at 10 nA and in 1.7 to 3.1 us at 100 nA, and PD rises at most 13.1 mV above its hold point (function bench of the run below, five corners).

At power-up the feedback transistor charges PD past its hold point before the amplifier is biased. The pd_sink cell then pulls a VBN-mirrored 140 to 280 nA from PD until VG is back near its operating level, so that the loop, and not the photocurrent, finishes the recovery. The sink is off in normal operation and leaks at most 1.47 pA at fast_hot. OUT is within 1 mV of its final value 38 to 92 us after the start of a 20 us supply ramp, at 1 nA on range L and 10 nA on range H, at every corner (`make powerup`, design notes). The reference itself is within 5% of its final current 14.9 to 19.3 us after the start of the ramp (row startup).

## Results

Every figure in this table comes from the `signoff run signoff/scarlet_cone.toml` that `make datasheet` makes for this revision. CI makes the same run under the release bars, and its values were identical. The transistor rows simulate loop_amp and feedback from their extracted layouts (capacitance only) and bias_ref, follower and pd_sink from their schematics with junction areas and estimated wire loads, which signoff labels "met on the schematic". model_agreement compares the Verilog-A model with the same transistors. Rows with a lower and an upper limit show the span of their values at each corner, the others the worst value. The mismatch rows use 30 fixed-seed samples at tt.

<!-- GENERATED RESULTS: tools/spec_table.tcl writes the table below -->
| Row | Limit | Unit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Verdict |
|---|---|---|---|---|---|---|---|---|
| function_tt | at least 55, at most 115 | mV | 77.91 to 82.24 | tt only | tt only | tt only | tt only | met on the schematic |
| function | at least 55, at most 115 | mV | 77.91 to 82.24 | 70.97 to 75.21 | 87.69 to 93.07 | 71.01 to 75.28 | 86.89 to 92.93 | met on the schematic |
| conformity_l | at most 8 | mV | 1.68 | 1.65 | 1.93 | 1.66 | 2.02 | met on the schematic |
| conformity_h | at most 8 | mV | 1.64 | 1.62 | 1.73 | 1.63 | 1.80 | met on the schematic |
| slope_l | at least 55, at most 115 | mV/decade | 79.77 | 72.79 | 90.08 | 72.85 | 89.57 | met on the schematic |
| slope_h | at least 55, at most 115 | mV/decade | 79.85 | 72.86 | 90.54 | 72.92 | 90.30 | met on the schematic |
| conformity_l_mismatch | at most 8 | mV | 1.68 | tt only | tt only | tt only | tt only | met on the schematic |
| conformity_h_mismatch | at most 8 | mV | 1.65 | tt only | tt only | tt only | tt only | met on the schematic |
| slope_l_mismatch | at least 55, at most 115 | mV/decade | 79.75 to 79.79 | tt only | tt only | tt only | tt only | met on the schematic |
| slope_h_mismatch | at least 55, at most 115 | mV/decade | 79.84 to 79.87 | tt only | tt only | tt only | tt only | met on the schematic |
| bandwidth | at least 20 | kHz | 117.4 | 143.9 | 94.80 | 121.3 | 74.92 | met on the schematic |
| bandwidth_stretch | at least 60 | kHz | 117.4 | 143.9 | 94.80 | 121.3 | 74.92 | met on the schematic (stretch) |
| overshoot_l_bottom | at most 30 | % | 0 | 0 | 0.00286 | 0 | 0.00864 | met on the schematic |
| overshoot_l_top | at most 30 | % | 12.64 | 20.54 | 11.53 | 8.97 | 0.766 | met on the schematic |
| overshoot_h_bottom | at most 30 | % | 0.607 | 0.505 | 1.18 | 0.361 | 1.00 | met on the schematic |
| overshoot_h_top | at most 30 | % | 9.87 | 13.02 | 9.05 | 9.29 | 4.29 | met on the schematic |
| stability_l | at least 45 | deg | 58.39 | 49.22 | 59.96 | 63.30 | 78.68 | met on the schematic |
| stability_h | at least 45 | deg | 59.52 | 54.75 | 60.47 | 61.18 | 69.77 | met on the schematic |
| noise | at most 0.15 | % | 0.126 | 0.132 | 0.127 | 0.127 | 0.118 | met on the schematic |
| noise_stretch | at most 0.08 | % | 0.126 | 0.132 | 0.127 | 0.127 | 0.118 | missed on the schematic (stretch) |
| supply_current | at most 34 | uA | 19.10 | tt only | tt only | tt only | tt only | met on the schematic |
| startup | at most 50 | us | 17.00 | 19.32 | 18.81 | 15.48 | 14.89 | met on the schematic |
| model_agreement | at most 5 | mV | 0.254 | 0.28 | 0.369 | 0.201 | 0.269 | met on the schematic |
<!-- END RESULTS -->

The figures of the mismatch rows come from 30 fixed-seed samples at tt on each range: the slope stays within 79.75 to 79.87 mV per decade and the conformity error within 1.68 mV. Supply current is 19.1 uA at tt on range H at 1 uA, photocurrent included.

## Curves

Each plot names, under its axes, the command that made it. `make datasheet` remakes every plot from fresh runs, and the figures quoted here come from its run of this revision.

![OUT against photocurrent](out_vs_light.png)

OUT against photocurrent on both ranges at tt, with loop_amp and feedback extracted and on the schematic, and the other four corners extracted as thin lines. The two views differ by less than 0.1 mV per decade in slope. At tt OUT spans 0.472 to 0.632 V on range L and 0.471 to 0.632 V on range H.

![Frequency response](frequency_response.png)

Small-signal response of OUT to photocurrent modulation at tt. The lines come from the Verilog-A model with its tt parameters, because sweeps at many currents are too long for CI. The points come from the extracted transistors at 10 nA on range L and at 1 uA on range H. The model's -3 dB frequencies are 10.7 kHz, 118 kHz and 1.34 MHz at 1, 10 and 100 nA on range L and 3.82 MHz at 1 uA on range H. Against the transistors it is 0.4% high at 10 nA on range L and 3.2% high at 1 uA on range H, where it also peaks 0.82 dB against 0.34 dB.

![Step response](step_response.png)

OUT after 10% photocurrent steps up and down at the ends of both ranges at tt, normalised to the settled step, from the model (solid) and the extracted transistors (dashed). Each step is about 3.2 to 3.6 mV. At the bottoms of the ranges OUT settles within 2% in 52 us (1 nA, range L) and 14 us (10 nA, range H) with no overshoot. At the tops the transistors overshoot 12.6% (100 nA, range L) and 9.8% (1 uA, range H). The model agrees on range L and reads 13.3% at the top of range H, so the transistors' figure is the one to use there.

![Noise spectrum](noise_spectrum.png)

Output noise density at 10 nA on range L at tt, extracted, with an ideal photocurrent source, so the photodiode's own shot noise is left out. Over 10 Hz to 10 kHz OUT carries 43.3 uV rms. The feedback transistor gives 60% of that power, loop_amp 26% (nearly all input-unit flicker), bias_ref 12% (the VBN diode's flicker) and the follower 2%. Above the loop bandwidth loop_amp and bias_ref take over. The noise row reads this as 0.126% rms contrast at tt.

## Layout

loop_amp and feedback are drawn by Magic Tcl scripts from the kit's device generators and are simulated from their extracted layouts in every row. bias_ref, follower and pd_sink are not drawn yet and are simulated from their schematics with junction areas and estimated wire loads.

| Block | Size | Checks |
|---|---|---|
| loop_amp | 87.8 x 22.9 um | DRC (KLayout deck and Magic's full rules), LVS, gain 23.9 to 31.8 at five corners extracted |
| feedback | 78.6 x 18.9 um | DRC, LVS, range L gate law within 1.84 mV of its fit at five corners extracted |

![loop_amp layout](loop_amp_layout.png)

![feedback layout](feedback_layout.png)

## Model

models/scarlet_cone.va (module scarlet_cone_model, the same ports as scarlet_cone) is compiled by OpenVAF and loaded into ngspice with an `osdi` line. It holds:

- the feedback transistor's EKV law on each range, I = is*ln(1 + exp((VG - vt0 - m*V_PD)/(2*n*Ut)))^2, with its own body coefficient m beside the slope factor n,
- the loop amplifier's trip voltage as a cubic in VG about vg_ref (tr0 to tr3), its transconductance gm and VG's capacitance cvg, so that its gain is 1/trip'(VG) and its output pole follows from gm and cvg,
- the capacitance cgp from VG to PD, which holds C_c on range H and the input units' gate-drain capacitance on both ranges,
- the follower as OUT = a_sf*(VG - v_sf) behind r_sf, and PD's own capacitance c_pd beside the photodiode's.

The photodiode's capacitance and the input pole that it sets with the feedback transistor's source conductance come from the testbench's 10 pF and the EKV law. RANGE blends the two ranges' quantities through a smooth weight about VDD/2.

Every parameter comes from block runs at the corner being judged (bench `model`, tools/model_bench.tcl). loop_amp is swept open loop from PD for its trip voltage, feedback is swept with its source held at that trip voltage and 20 and 40 mV either side, and the follower is swept from VG. Small-signal copies of each block, each with its own bias_ref, give the transconductances and capacitances at 10 nA (range L) and 100 nA (range H). The model then meets the transistors within 0.37 mV over both range sweeps at every corner (row model_agreement).

Parameters at each corner, from the same run as the results table:

<!-- GENERATED MODEL: tools/spec_table.tcl writes the table below -->
| Parameter | Unit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| is_l | A | 1.694e-06 | 1.375e-06 | 1.783e-06 | 1.434e-06 | 1.841e-06 |
| vt0_l | V | 0.5531 | 0.5853 | 0.5387 | 0.5506 | 0.5047 |
| n_l |  | 1.35 | 1.343 | 1.345 | 1.351 | 1.353 |
| m_l |  | 1.213 | 1.203 | 1.22 | 1.21 | 1.226 |
| cgp_l | F | 7.748e-14 | 7.595e-14 | 7.349e-14 | 8.034e-14 | 7.54e-14 |
| tr0_l | V | 0.4746 | 0.5282 | 0.4657 | 0.4627 | 0.4127 |
| tr1_l |  | -0.03331 | -0.03095 | -0.0372 | -0.03482 | -0.0462 |
| tr2_l | 1/V | 0.0115 | 0.006594 | 0.008932 | 0.01588 | 0.02459 |
| tr3_l | 1/V2 | -0.00668 | -0.004349 | -0.005028 | -0.01057 | -0.01767 |
| gm_l | S | 5.34e-05 | 4.435e-05 | 4.323e-05 | 6.368e-05 | 6.713e-05 |
| cvg_l | F | 2.068e-13 | 2.159e-13 | 2.202e-13 | 1.951e-13 | 2.045e-13 |
| is_h | A | 1.825e-05 | 1.482e-05 | 2.13e-05 | 1.531e-05 | 2.172e-05 |
| vt0_h | V | 0.5564 | 0.5884 | 0.5475 | 0.5533 | 0.5129 |
| n_h |  | 1.354 | 1.347 | 1.355 | 1.355 | 1.363 |
| m_h |  | 1.212 | 1.203 | 1.22 | 1.21 | 1.227 |
| cgp_h | F | 9.363e-13 | 1.023e-12 | 1.009e-12 | 8.632e-13 | 8.507e-13 |
| tr0_h | V | 0.4746 | 0.5282 | 0.4657 | 0.4626 | 0.4116 |
| tr1_h |  | -0.03326 | -0.03092 | -0.03712 | -0.03474 | -0.04353 |
| tr2_h | 1/V | 0.01125 | 0.006397 | 0.008601 | 0.0156 | 0.02172 |
| tr3_h | 1/V2 | -0.005819 | -0.003521 | -0.004003 | -0.009745 | -0.01545 |
| gm_h | S | 0.0002669 | 0.0002217 | 0.0002161 | 0.0003183 | 0.0003269 |
| cvg_h | F | 7.245e-13 | 7.765e-13 | 7.42e-13 | 7.084e-13 | 6.919e-13 |
| vg_ref | V | 0.954 | 1.07 | 0.906 | 0.957 | 0.807 |
| a_sf |  | 0.9859 | 0.9853 | 0.9848 | 0.9868 | 0.986 |
| v_sf | V | 0.3949 | 0.4371 | 0.3821 | 0.3966 | 0.3425 |
| r_sf | ohm | 7271 | 8065 | 8395 | 6199 | 6477 |
| c_pd | F | 2.401e-13 | 2.455e-13 | 2.43e-13 | 2.323e-13 | 2.221e-13 |
<!-- END MODEL -->

## Not met

- The noise stretch (0.08% rms contrast) is missed at every corner, with 0.118 to 0.132%. The feedback transistor alone gives 0.097% in the kit's noise model, so the stretch is out of reach with this device in this kit. The binding noise row (0.15%) is met at every corner.
- The model's peaking and overshoot at the top of range H are higher than the transistors' (13.3% against 9.8% at tt). VG's capacitance on range H falls with frequency, which the model's single capacitor cannot follow (design notes). DC agreement, the row that the model is judged on, is met.
- bias_ref, follower and pd_sink are not drawn. Their wiring is estimated in the top level.
