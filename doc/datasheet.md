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

## Operation

OUT follows ln(I) with a slope of 73 to 91 mV per decade over the corners and a conformity error of about 2 mV on each range. The slope is proportional to absolute temperature, as the subthreshold law makes it, so a reading is taken as a ratio of two currents (a change in absorption) rather than as an absolute current. The two ranges overlap between 10 nA and 100 nA. Their outputs differ by a few mV at the same current, so a range change should be followed by a fresh baseline.

After a change of RANGE OUT settles within 1 mV in at most 24 us at 10 nA and 3.1 us at 100 nA, and PD leaves its hold point by at most 13.5 mV (function bench, five corners). The bandwidth at 10 nA on range L is at least 75 kHz, and the input pole moves with the current, so the bandwidth scales with the light on each range.

## Results

Every figure in this table comes from `signoff run signoff/scarlet_cone.toml` of this revision, the run that CI makes under the release bars. The transistor rows simulate loop_amp and feedback from their extracted layouts (capacitance only) and bias_ref and follower from their schematics with junction areas and estimated wire loads, which signoff labels "met on the schematic". model_agreement compares the Verilog-A model with the same transistors. Rows with a lower and an upper limit show the span of their values at each corner, the others the worst value. The mismatch rows use 30 fixed-seed samples at tt.

<!-- GENERATED RESULTS: tools/spec_table.tcl writes the table below -->
| Row | Limit | Unit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Verdict |
|---|---|---|---|---|---|---|---|---|
| function_tt | at least 55, at most 115 | mV | 77.80 to 82.24 | tt only | tt only | tt only | tt only | met on the schematic |
| function | at least 55, at most 115 | mV | 77.80 to 82.24 | 70.87 to 75.21 | 87.46 to 93.08 | 70.94 to 75.29 | 86.84 to 92.94 | met on the schematic |
| conformity_l | at most 8 | mV | 1.68 | 1.65 | 1.93 | 1.66 | 2.01 | met on the schematic |
| conformity_h | at most 8 | mV | 1.65 | 1.62 | 1.73 | 1.63 | 1.80 | met on the schematic |
| slope_l | at least 55, at most 115 | mV/decade | 79.77 | 72.80 | 90.10 | 72.86 | 89.58 | met on the schematic |
| slope_h | at least 55, at most 115 | mV/decade | 79.85 | 72.86 | 90.55 | 72.92 | 90.30 | met on the schematic |
| conformity_l_mismatch | at most 8 | mV | 1.68 | tt only | tt only | tt only | tt only | met on the schematic |
| conformity_h_mismatch | at most 8 | mV | 1.65 | tt only | tt only | tt only | tt only | met on the schematic |
| slope_l_mismatch | at least 55, at most 115 | mV/decade | 79.76 to 79.80 | tt only | tt only | tt only | tt only | met on the schematic |
| slope_h_mismatch | at least 55, at most 115 | mV/decade | 79.84 to 79.87 | tt only | tt only | tt only | tt only | met on the schematic |
| bandwidth | at least 20 | kHz | 117.3 | 143.6 | 94.68 | 121.2 | 74.88 | met on the schematic |
| bandwidth_stretch | at least 60 | kHz | 117.3 | 143.6 | 94.68 | 121.2 | 74.88 | met on the schematic (stretch) |
| overshoot_l_bottom | at most 30 | % | 0 | 0 | 0 | 0 | 0.00863 | met on the schematic |
| overshoot_l_top | at most 30 | % | 12.37 | 20.28 | 11.27 | 8.70 | 0.688 | met on the schematic |
| overshoot_h_bottom | at most 30 | % | 0.607 | 0.508 | 1.18 | 0.361 | 1.00 | met on the schematic |
| overshoot_h_top | at most 30 | % | 9.81 | 12.97 | 8.99 | 9.23 | 4.25 | met on the schematic |
| stability_l | at least 45 | deg | 58.71 | 49.49 | 60.27 | 63.65 | 78.98 | met on the schematic |
| stability_h | at least 45 | deg | 59.60 | 54.84 | 60.56 | 61.27 | 69.86 | met on the schematic |
| noise | at most 0.15 | % | 0.126 | 0.132 | 0.127 | 0.127 | 0.118 | met on the schematic |
| noise_stretch | at most 0.08 | % | 0.126 | 0.132 | 0.127 | 0.127 | 0.118 | missed on the schematic (stretch) |
| supply_current | at most 34 | uA | 19.07 | tt only | tt only | tt only | tt only | met on the schematic |
| startup | at most 50 | us | 16.98 | 19.30 | 18.76 | 15.45 | 14.87 | met on the schematic |
| model_agreement | at most 5 | mV | 0.254 | 0.279 | 0.369 | 0.2 | 0.268 | met on the schematic |
<!-- END RESULTS -->

## Curves

## Layout

## Model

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
