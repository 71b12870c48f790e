# scarlet_cone datasheet

scarlet_cone is a logarithmic photoreceiver front end for the photodiodes of a wearable fNIRS headband, on SKY130 (sky130A) at 1.8 V. It holds the photodiode at a fixed voltage and gives an output that rises by a fixed step for every decade of photocurrent, so a given fractional change in absorbed near-infrared light gives the same output step at any brightness. Two ranges cover 1 nA to 1 uA: range L from 1 nA to 100 nA and range H from 10 nA to 1 uA. The output drives a 2 pF sampling capacitor of the channel's ADC.

A subthreshold nfet_01v8 holds the photodiode node PD and carries the photocurrent from VDD. An inverting common-source amplifier drives its gate VG, so VG rises by n*Ut for each e-fold of current and the input pole is sped up by about 1 + kappa*A. RANGE selects one feedback transistor (range L) or ten in parallel (range H), and switches the amplifier's bias with them, so that the two ranges give the same OUT at the same current density. On range H a 0.69 pF lead capacitor from Mfb_H's gate to PD holds the phase margin at 1 uA, and on range L a 33 fF one on Mfb_L's gate adds to the margin at 100 nA. A source follower in an isolated p-well buffers VG into the load.

## Pins

| Pin | Type | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and photodiode anode |
| PD | analog input | photodiode cathode, held near the loop amplifier's trip voltage (0.41 to 0.53 V over the corners) |
| RANGE | digital input | low selects range L, high selects range H; static during a measurement |
| OUT | analog output | log voltage into a 2 pF load |
| ABOVE | digital output | high while the photocurrent is above the selected range's threshold (50 nA on range L, 18 nA on range H, at tt) |
| SINK_ON | digital output | high while pd_sink's power-up latch is set |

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
                │             │ VBP (filtered)         │           │ source
                │         bias_ref ───── VBN ──┐       ▼           │
                │                              └───► follower ──► OUT ──► 2 pF
                └──────────────────────────────────────────────────┘
```

| Block | Contents |
|---|---|
| bias_ref | weak-inversion beta multiplier, about 1 uA at tt (0.81 to 1.31 uA over the corners), with a start-up leg; VBP through an RC filter referred to VDD, and bias legs of range_sense's own |
| loop_amp | five nfet_01v8 input units of 80 um and ten pfet_01v8 load units; one input and two loads on range L, all on range H |
| feedback | Mfb_L and the ten-unit Mfb_H, transmission gates in their gate paths, a sense replica of a fifth of each on its gate with its drain on SENSE, the 0.69 pF lead capacitor C_c for range H and a 33 fF one for range L, each on its own plate node |
| follower | nfet_01v8_lvt follower with its body on OUT, 5 uA sink |
| pd_sink | latched 140 to 280 nA sink on PD, on only after power-up while VG is near ground; the latch leaves on SINK_ON |
| range_sense | the replica current through a pfet_01v8_lvt diode, mirrored against a stack on its own VBN_SENSE line that follows RANGE, and a starved Schmitt inverter that gives ABOVE |

## Operation

OUT follows ln(I) with a slope of 72 to 91 mV per decade over the corners and a conformity error of at most 1.96 mV on each range. The slope is proportional to absolute temperature, as the subthreshold law makes it, so a reading is meant to be taken as a ratio of two currents (a change in absorption) rather than as an absolute current. The two ranges overlap between 10 nA and 100 nA, and at the same current their outputs differ by about one decade's step, so a range change should be followed by a fresh baseline.

The input pole moves with the photocurrent, so the bandwidth scales with the light on each range. At 10 nA on range L it is 63 to 111 kHz over the corners.

RANGE may be changed at any time. Each lead capacitor's plate is held within a few hundred mV of VG while its range is idle, so a change moves it by that much rather than by VG: C_c's plate rests 101 to 273 mV above VG after half a second on range L (`make rangeheld`, run with loop_amp and feedback extracted before the other blocks were drawn, with no later run recorded; design notes, Range change after CC_TOP has rested), and the function bench's power-up leaves it 0.32 V below VG at slow_cold. In the function bench's sequence (a 20 us supply ramp from the DC operating point at 0 V of supply with 1 nA on PD, 10, 100 and 10 nA on range L, then L to H at 10 nA 900 us after the start of the ramp, H to L at 100 nA, L to H at 100 nA and H to L at 10 nA) OUT settles within 1 mV in 17.1 to 31.8 us after the change from L to H at 10 nA and in 4.1 to 10.6 us after the other three, and PD leaves its hold point by at most 12.9 mV (function bench of the run below, five corners). These figures depend on the light since power-up and on how long the range has been idle: after half a second on range L at 10 nA a change to range H takes PD up to 17.3 mV below its hold point (fast_hot, the same `make rangeheld` run). The 31.8 us at slow_cold comes from the plate of C_c (see Not met).

At power-up VBP starts at VDD with its filter capacitor, so the load units come on with the reference and PD is not charged past its hold point. If the feedback transistor does leave charge on PD, the pd_sink cell pulls a VBN-mirrored 140 to 280 nA from PD until VG is back near its operating level, so that the loop, and not the photocurrent, finishes the recovery. The sink is off in normal operation and leaks at most 1.47 pA at fast_hot. OUT is within 1 mV of its final value 38 to 100 us after the start of a 20 us supply ramp, at 1 nA on range L and 10 nA on range H, at every corner (`make powerup` on this revision). The reference itself is within 5% of its final current 22.1 to 30.5 us after the start of the ramp (row startup).

Supply ripple reaches OUT through VG once the loop gain has fallen. 1 mV of ripple on VDD imitates 0.015 to 0.029% of contrast at 100 Hz and 10 kHz and 0.35 to 0.47% at 1 MHz at 10 nA on range L over the corners, and at most 0.501% at slow_cold near 400 kHz (curve below). The edges of ABOVE move OUT by at most 0.007 mV (bench above_kick).

## Results

Every figure in this table comes from the run `signoff run --release signoff/scarlet_cone.toml` of this revision, written into the table by tools/spec_table.tcl. The transistor rows simulate every block from its extracted layout (capacitance only; the follower from Magic's extraction with its two well diodes added) and the routes between blocks as the loads that the macro's extraction gives. model_agreement compares the Verilog-A model with the same transistors. Rows with a lower and an upper limit show the span of their values at each corner, the others the worst value. The mismatch rows use 30 fixed-seed samples at tt.

<!-- GENERATED RESULTS: tools/spec_table.tcl writes the table below -->
| Row | Limit | Unit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Verdict |
|---|---|---|---|---|---|---|---|---|
| function_tt | at least 55, at most 115 | mV | 77.90 to 82.15 | tt only | tt only | tt only | tt only | met |
| function | at least 55, at most 115 | mV | 77.90 to 82.15 | 70.78 to 75.07 | 87.85 to 93.00 | 70.83 to 75.25 | 86.98 to 92.93 | met |
| conformity_l | at most 8 | mV | 1.63 | 1.61 | 1.89 | 1.62 | 1.96 | met |
| conformity_h | at most 8 | mV | 1.56 | 1.53 | 1.65 | 1.54 | 1.72 | met |
| slope_l | at least 55, at most 115 | mV/decade | 79.61 | 72.65 | 89.85 | 72.80 | 89.37 | met |
| slope_h | at least 55, at most 115 | mV/decade | 79.89 | 72.86 | 90.59 | 73.02 | 90.41 | met |
| conformity_l_mismatch | at most 8 | mV | 1.64 | tt only | tt only | tt only | tt only | met |
| conformity_h_mismatch | at most 8 | mV | 1.56 | tt only | tt only | tt only | tt only | met |
| slope_l_mismatch | at least 55, at most 115 | mV/decade | 79.58 to 79.63 | tt only | tt only | tt only | tt only | met |
| slope_h_mismatch | at least 55, at most 115 | mV/decade | 79.87 to 79.90 | tt only | tt only | tt only | tt only | met |
| bandwidth | at least 20 | kHz | 93.14 | 111.1 | 75.28 | 100.2 | 63.19 | met |
| bandwidth_stretch | at least 60 | kHz | 93.14 | 111.1 | 75.28 | 100.2 | 63.19 | met (stretch) |
| overshoot_l_bottom | at most 30 | % | 0.00317 | 0 | 0.0143 | 0 | 0.0375 | met |
| overshoot_l_top | at most 30 | % | 12.33 | 19.38 | 11.79 | 9.33 | 1.26 | met |
| overshoot_h_bottom | at most 30 | % | 0.75 | 0.627 | 1.38 | 0.452 | 1.19 | met |
| overshoot_h_top | at most 30 | % | 9.33 | 12.84 | 8.80 | 8.46 | 3.63 | met |
| stability_l | at least 45 | deg | 59.69 | 51.00 | 60.67 | 63.87 | 79.78 | met |
| stability_h | at least 45 | deg | 60.24 | 55.00 | 60.67 | 62.13 | 70.52 | met |
| noise | at most 0.15 | % | 0.11 | 0.115 | 0.112 | 0.11 | 0.106 | met |
| noise_stretch | at most 0.08 | % | 0.11 | 0.115 | 0.112 | 0.11 | 0.106 | missed (stretch) |
| supply_current | at most 34 | uA | 19.44 | tt only | tt only | tt only | tt only | met |
| startup | at most 50 | us | 25.39 | 30.53 | 29.07 | 22.43 | 22.07 | met |
| model_agreement | at most 5 | mV | 0.718 | 0.898 | 0.808 | 0.626 | 0.509 | met |
<!-- END RESULTS -->

The figures of the mismatch rows come from 30 fixed-seed samples at tt on each range: the slope stays within 79.58 to 79.90 mV per decade and the conformity error within 1.64 mV. Supply current is 19.4 uA at tt on range H at 1 uA, photocurrent included.

## Curves

Each plot names, under its axes, the command that made it. `make datasheet` remakes every plot from fresh runs; the plots below and the figures quoted with them come from its run on this revision, with every block extracted.

![OUT against photocurrent](out_vs_light.png)

OUT against photocurrent on both ranges at tt, extracted and on the schematic, and the other four corners extracted as thin lines. The two views give the same slope to 0.01 mV per decade (79.61 and 79.89 mV per decade on ranges L and H). At tt OUT spans 0.438 to 0.598 V on range L and 0.437 to 0.597 V on range H. Over the corners the slope is 72.7 to 89.9 mV per decade on range L and 72.9 to 90.6 on range H, and the conformity error at most 1.96 and 1.72 mV.

![Frequency response](frequency_response.png)

Small-signal response of OUT to photocurrent modulation at tt. The lines come from the Verilog-A model with its tt parameters, because sweeps at many currents are too long for CI. The points come from the extracted transistors at 10 nA on range L and at 1 uA on range H. The model's -3 dB frequencies are 8.6 kHz, 94.1 kHz and 1.05 MHz at 1, 10 and 100 nA on range L and 3.60 MHz at 1 uA on range H. Against the transistors (93.1 kHz and 3.49 MHz) it is 1.1% high at 10 nA on range L and 2.9% high at 1 uA on range H, where it also peaks 0.77 dB against 0.29 dB.

![Step response](step_response.png)

OUT after 10% photocurrent steps up and down at the ends of both ranges at tt, normalised to the settled step, from the model (solid) and the extracted transistors (dashed). Each step is about 3.1 to 3.5 mV. At the bottoms of the ranges OUT settles within 2% in 66 to 70 us (1 nA, range L) and 14 to 15 us (10 nA, range H) with under 1% overshoot. At the tops the transistors overshoot 12.3% (100 nA, range L) and 9.3% (1 uA, range H). The model agrees on range L and reads 12.9% at the top of range H, so the transistors' figure is the one to use there.

![Noise spectrum](noise_spectrum.png)

Output noise density at 10 nA on range L at tt, extracted, with an ideal photocurrent source, so the photodiode's own shot noise is left out. Over 10 Hz to 10 kHz OUT carries 37.9 uV rms. The feedback transistor gives 73.6% of that power, loop_amp 17.2% (nearly all input-unit flicker), bias_ref 8.2% and the follower 0.9%; pd_sink and range_sense give under 0.1%. Above the loop bandwidth loop_amp and bias_ref take over. The noise row reads this as 0.110% rms contrast at tt.

![Supply rejection](supply_rejection.png)

The contrast that 1 mV of ripple on every supply imitates at 10 nA on range L, OUT's ripple over OUT's change for 1% of photocurrent, from 100 Hz to 1 MHz at the five corners, extracted. Below 10 kHz the loop holds VG and the figure is 0.015 to 0.029% per mV. It rises where the loop gain falls, to 0.20 to 0.29% at 100 kHz and 0.35 to 0.47% at 1 MHz. The worst points are 0.409 (tt), 0.501 (slow_cold, at 398 kHz), 0.354 (slow_hot), 0.439 (fast_cold) and 0.354% per mV (fast_hot), against an aim of 0.5% per mV, missed at slow_cold (Not met).

## Automatic range selection

The range can be chosen by the logic block range_ctrl (sky130_fd_sc_hd, 100 kHz clock) from the macro's ABOVE. It moves from range L to range H after 8 samples of ABOVE high (80 us) and back only after ABOVE has stayed low for 1024 clocks, any high sample restarting the count, so lamp flicker at 100 and 120 Hz cannot toggle the range. Its output valid tells the ADC when OUT may be read: it is low for 4 clocks after the change up, for 20 clocks after reset, after the change down and after a manual change, and while SINK_ON is high. The ADC reads range together with OUT and adds the range offset below to readings on range H.

Figures from the run of the results table (benches range_threshold and auto_range, every block extracted, range_ctrl's RTL in Icarus):

| Figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| L to H threshold, light rising in 0.1% steps (nA) | 50.1 | 45.2 | 50.0 | 52.1 | 58.6 |
| H to L threshold, light falling in 0.1% steps (nA) | 18.1 | 14.9 | 16.9 | 20.4 | 22.7 |
| change up, light rising a decade a millisecond (nA) | 76.3 | 69.6 | 78.1 | 78.1 | 87.6 |
| change down, light at the start of the release count (nA) | 15.1 | 12.1 | 13.9 | 17.2 | 19.4 |
| OUT from its settled course when valid rises (mV) | 0.19 | 0.11 | 0.48 | 0.08 | 0.40 |
| OUT's largest kick at an edge of ABOVE (mV) | 0.004 | 0.003 | 0.003 | 0.006 | 0.007 |
| range offset, OUT on L minus OUT on H at 10 nA (mV) | 78.9 | 72.2 | 90.1 | 71.5 | 90.3 |
| range offset at 100 nA (mV) | 82.8 | 76.1 | 94.2 | 75.4 | 94.3 |

Over 30 mismatch samples at tt the thresholds stay within 39.0 to 60.7 nA and 16.0 to 20.2 nA at 3 sigma. range_sense draws at most 0.27 uA. ABOVE follows a light step of 20% past either threshold within 43.8 to 83.3 us. The range offsets come from the function bench's range changes and are untrimmed, like the output offset.

range_ctrl is routed by the kit's OpenROAD flow on a 64.2 x 64.2 um die (125 cells), with at least 0.095 ns of hold slack and 7997 ns of setup slack at the ss 1.60 V 100 C and ff 1.95 V -40 C corners with a 5% derate.

## Layout

Every block is drawn by a Magic Tcl script from the kit's device generators and is simulated from its extracted layout in every row; the benches' standard cells come from the kit's own layout. The macro places the six blocks (layout/scarlet_cone.tcl) and comes with a LEF.

| Block | Size | Checks, five corners extracted |
|---|---|---|
| bias_ref | 109.9 x 84.8 um | DRC, LVS, reference current 0.81 to 1.31 uA |
| loop_amp | 87.8 x 22.9 um | DRC (KLayout deck and Magic's full rules), LVS, gain 24.2 to 31.4 |
| feedback | 88.0 x 18.9 um | DRC, LVS, range L gate law within 1.78 mV of its fit |
| follower | 58.7 x 15.5 um | DRC; LVS open on its two well diodes, which Magic's deck cannot extract, every other device and net matched; gain 0.984 to 0.988 |
| pd_sink | 36.5 x 17.7 um | DRC, LVS, leakage into PD when off at most 1.47 pA |
| range_sense | 40.8 x 83.5 um | DRC, LVS, range L trip current 5.72 to 9.08 nA |
| scarlet_cone (macro) | 284.0 x 109.0 um | DRC, LEF; LVS open on the follower's well diodes only; overshoot at the top of range L at most 19.25% on the whole extracted macro |

Pins of the macro, from its lower left corner: PD on met2 at the right edge, y = 41.40 um; SINK_ON on met3 at the right edge, y = 78.60 um; RANGE on met4, ABOVE on met2 and OUT on met2 at the top edge, x = 156.62, 159.19 and 215.70 um; VDD and VSS on met5 rails 1.6 um wide along the top (y = 104.8 and 108.0 um) and the bottom (y = 4.0 and 0.8 um). The LEF (build/layout/scarlet_cone.lef, written by `make layout`) gives every port as a PIN and all other metal as OBS.

![scarlet_cone macro](scarlet_cone_layout.png)

![bias_ref layout](bias_ref_layout.png)

![loop_amp layout](loop_amp_layout.png)

![feedback layout](feedback_layout.png)

![follower layout](follower_layout.png)

![pd_sink layout](pd_sink_layout.png)

![range_sense layout](range_sense_layout.png)

![range_ctrl layout](range_ctrl_layout.png)

## Model

models/scarlet_cone.va (module scarlet_cone_model, the same ports as scarlet_cone) is compiled by OpenVAF and loaded into ngspice with an `osdi` line. It holds:

- the feedback transistor's EKV law on each range, I = is*ln(1 + exp((VG - vt0 - m*V_PD)/(2*n*Ut)))^2, with its own body coefficient m beside the slope factor n,
- the loop amplifier's trip voltage as a cubic in VG about vg_ref (tr0 to tr3), its transconductance gm and VG's capacitance cvg, so that its gain is 1/trip'(VG) and its output pole follows from gm and cvg,
- the capacitance cgp from VG to PD, which holds C_c on range H, C_l on range L and the input units' gate-drain capacitance on both ranges,
- the follower as OUT = a_sf*(VG - v_sf) behind r_sf, and PD's own capacitance c_pd beside the photodiode's.

The photodiode's capacitance and the input pole that it sets with the feedback transistor's source conductance come from the testbench's 10 pF and the EKV law. RANGE blends the two ranges' quantities through a smooth weight about VDD/2.

Every parameter comes from block runs at the corner being judged (bench `model`, tools/model_bench.tcl). loop_amp is swept open loop from PD for its trip voltage, feedback is swept with its source held at that trip voltage and 20 and 40 mV either side, and the follower is swept from VG. Small-signal copies of each block, each with its own bias_ref, give the transconductances and capacitances at 10 nA (range L) and 100 nA (range H). The model then meets the transistors within 0.51 to 0.90 mV over both range sweeps over the corners (row model_agreement).

Parameters at each corner, from the same run as the results table:

<!-- GENERATED MODEL: tools/spec_table.tcl writes the table below -->
| Parameter | Unit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| is_l | A | 1.786e-06 | 1.415e-06 | 1.81e-06 | 1.519e-06 | 1.897e-06 |
| vt0_l | V | 0.5476 | 0.5797 | 0.5312 | 0.5453 | 0.497 |
| n_l |  | 1.346 | 1.338 | 1.34 | 1.347 | 1.348 |
| m_l |  | 1.215 | 1.206 | 1.223 | 1.212 | 1.229 |
| cgp_l | F | 1.77e-13 | 1.787e-13 | 1.754e-13 | 1.773e-13 | 1.69e-13 |
| tr0_l | V | 0.4509 | 0.5051 | 0.4374 | 0.4411 | 0.3881 |
| tr1_l |  | -0.03371 | -0.03146 | -0.03824 | -0.03387 | -0.04632 |
| tr2_l | 1/V | 0.01162 | 0.006768 | 0.009341 | 0.01544 | 0.02491 |
| tr3_l | 1/V2 | -0.006853 | -0.004153 | -0.005267 | -0.01052 | -0.01831 |
| gm_l | S | 5.504e-05 | 4.539e-05 | 4.406e-05 | 6.765e-05 | 7.028e-05 |
| cvg_l | F | 3.031e-13 | 3.163e-13 | 3.262e-13 | 2.833e-13 | 3.006e-13 |
| is_h | A | 2.041e-05 | 1.684e-05 | 2.371e-05 | 1.774e-05 | 2.443e-05 |
| vt0_h | V | 0.5524 | 0.5852 | 0.5429 | 0.551 | 0.509 |
| n_h |  | 1.355 | 1.348 | 1.357 | 1.357 | 1.365 |
| m_h |  | 1.216 | 1.206 | 1.224 | 1.212 | 1.23 |
| cgp_h | F | 1.018e-12 | 1.102e-12 | 1.087e-12 | 9.469e-13 | 9.322e-13 |
| tr0_h | V | 0.4509 | 0.5051 | 0.4374 | 0.4411 | 0.3869 |
| tr1_h |  | -0.03364 | -0.03142 | -0.03814 | -0.03378 | -0.04357 |
| tr2_h | 1/V | 0.01128 | 0.00647 | 0.008879 | 0.0151 | 0.02199 |
| tr3_h | 1/V2 | -0.005864 | -0.002884 | -0.004072 | -0.009665 | -0.01624 |
| gm_h | S | 0.0002751 | 0.0002269 | 0.0002202 | 0.0003381 | 0.0003413 |
| cvg_h | F | 8.761e-13 | 9.025e-13 | 8.623e-13 | 8.931e-13 | 8.703e-13 |
| vg_ref | V | 0.919 | 1.036 | 0.864 | 0.925 | 0.769 |
| a_sf |  | 0.987 | 0.9864 | 0.986 | 0.9878 | 0.9871 |
| v_sf | V | 0.3956 | 0.4378 | 0.3828 | 0.3972 | 0.3432 |
| r_sf | ohm | 7273 | 8077 | 8399 | 6200 | 6473 |
| c_pd | F | 3.541e-13 | 3.611e-13 | 3.583e-13 | 3.433e-13 | 3.291e-13 |
<!-- END MODEL -->

## Not met

- The noise stretch (0.08% rms contrast) is missed at every corner, with 0.106 to 0.115%. The feedback transistor alone gives 0.097% in the kit's noise model, so the stretch is out of reach with this device in this kit. The binding noise row (0.15%) is met at every corner.
- The model's peaking and overshoot at the top of range H are higher than the transistors' (13.3% against 9.8% at tt). VG's capacitance on range H falls with frequency, which the model's single capacitor cannot follow (design notes). DC agreement, the row that the model is judged on, is met.
- Each sense replica's share of the photocurrent moves 1.3 to 3.0% over range L and 3.8 to 4.1% over range H, against an aim of 2%. The thresholds stay inside their aims (design notes, Replica share over the range).
- After the function bench's change from range L to range H at 10 nA, 900 us after power-up, OUT settles within 1 mV in 31.8 us at slow_cold against an aim of 30 us, because that bench's power-up leaves C_c's plate 0.32 V below VG (design notes, CC_TOP after power-up). A power-up under 10 nA with every node at 0 V settles more slowly, at tt as well as at slow_cold (design review, R31); no bench of the project runs that sequence, so no figure is given for it.
- Supply ripple at slow_cold imitates 0.501% of contrast per mV at 398 kHz against an aim of at most 0.5% per mV, since bias_ref was drawn (design notes, Every block drawn, and the macro).
- The follower's LVS cannot match its two well diodes, which Magic's sky130 deck does not extract; the project's extraction with the diodes stands in (section Layout).
