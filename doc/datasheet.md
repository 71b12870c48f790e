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

RANGE may be changed at any time. Each lead capacitor's plate rests near VG while its range is idle, so a change moves it by tens of mV rather than by VG. After a change OUT settles within 1 mV in 17.1 to 31.8 us from L to H at 10 nA and in 4.1 to 10.4 us after the other changes at 10 and 100 nA, and PD leaves its hold point by at most 15.7 mV (function bench of the run below, five corners). The 31.8 us at slow_cold comes from the plate of C_c, which power-up leaves 0.32 V below VG (see Not met).

At power-up VBP starts at VDD with its filter capacitor, so the load units come on with the reference and PD is not charged past its hold point. If the feedback transistor does leave charge on PD, the pd_sink cell pulls a VBN-mirrored 140 to 280 nA from PD until VG is back near its operating level, so that the loop, and not the photocurrent, finishes the recovery. The sink is off in normal operation and leaks at most 1.47 pA at fast_hot. OUT is within 1 mV of its final value 38 to 99 us after the start of a 20 us supply ramp, at 1 nA on range L and 10 nA on range H, at every corner (`make powerup`, design notes). The reference itself is within 5% of its final current 22.6 to 31.6 us after the start of the ramp (row startup).

Supply ripple reaches OUT through VG once the loop gain has fallen. 1 mV of ripple on VDD imitates 0.017 to 0.030% of contrast at 100 Hz and 10 kHz and 0.27 to 0.40% at 1 MHz, the worst point, at 10 nA on range L over the corners (`make psrr`). The edges of ABOVE move OUT by at most 0.006 mV (bench above_kick).

## Results

Every figure in this table comes from the run `signoff run --release signoff/scarlet_cone.toml` of this revision, written into the table by tools/spec_table.tcl. The transistor rows simulate loop_amp and feedback from their extracted layouts (capacitance only) and bias_ref, follower, pd_sink and range_sense from their schematics with junction areas and estimated wire loads, which signoff labels "met on the schematic". model_agreement compares the Verilog-A model with the same transistors. Rows with a lower and an upper limit show the span of their values at each corner, the others the worst value. The mismatch rows use 30 fixed-seed samples at tt.

<!-- GENERATED RESULTS: tools/spec_table.tcl writes the table below -->
| Row | Limit | Unit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Verdict |
|---|---|---|---|---|---|---|---|---|
| function_tt | at least 55, at most 115 | mV | 77.90 to 82.15 | tt only | tt only | tt only | tt only | met on the schematic |
| function | at least 55, at most 115 | mV | 77.90 to 82.15 | 70.78 to 75.07 | 87.85 to 93.00 | 70.83 to 75.25 | 86.97 to 92.93 | met on the schematic |
| conformity_l | at most 8 | mV | 1.63 | 1.61 | 1.89 | 1.62 | 1.96 | met on the schematic |
| conformity_h | at most 8 | mV | 1.56 | 1.53 | 1.65 | 1.54 | 1.72 | met on the schematic |
| slope_l | at least 55, at most 115 | mV/decade | 79.61 | 72.65 | 89.85 | 72.80 | 89.37 | met on the schematic |
| slope_h | at least 55, at most 115 | mV/decade | 79.89 | 72.86 | 90.59 | 73.02 | 90.41 | met on the schematic |
| conformity_l_mismatch | at most 8 | mV | 1.64 | tt only | tt only | tt only | tt only | met on the schematic |
| conformity_h_mismatch | at most 8 | mV | 1.56 | tt only | tt only | tt only | tt only | met on the schematic |
| slope_l_mismatch | at least 55, at most 115 | mV/decade | 79.58 to 79.63 | tt only | tt only | tt only | tt only | met on the schematic |
| slope_h_mismatch | at least 55, at most 115 | mV/decade | 79.87 to 79.90 | tt only | tt only | tt only | tt only | met on the schematic |
| bandwidth | at least 20 | kHz | 93.13 | 111.1 | 75.26 | 100.2 | 63.16 | met on the schematic |
| bandwidth_stretch | at least 60 | kHz | 93.13 | 111.1 | 75.26 | 100.2 | 63.16 | met on the schematic (stretch) |
| overshoot_l_bottom | at most 30 | % | 0.00317 | 0 | 0.0172 | 0.00347 | 0.0404 | met on the schematic |
| overshoot_l_top | at most 30 | % | 12.39 | 19.44 | 11.85 | 9.40 | 1.29 | met on the schematic |
| overshoot_h_bottom | at most 30 | % | 0.75 | 0.627 | 1.38 | 0.456 | 1.19 | met on the schematic |
| overshoot_h_top | at most 30 | % | 9.42 | 12.92 | 8.88 | 8.56 | 3.72 | met on the schematic |
| stability_l | at least 45 | deg | 59.67 | 51.00 | 60.65 | 63.84 | 79.73 | met on the schematic |
| stability_h | at least 45 | deg | 60.26 | 55.02 | 60.68 | 62.15 | 70.54 | met on the schematic |
| noise | at most 0.15 | % | 0.11 | 0.115 | 0.112 | 0.11 | 0.106 | met on the schematic |
| noise_stretch | at most 0.08 | % | 0.11 | 0.115 | 0.112 | 0.11 | 0.106 | missed on the schematic (stretch) |
| supply_current | at most 34 | uA | 19.44 | tt only | tt only | tt only | tt only | met on the schematic |
| startup | at most 50 | us | 26.69 | 31.59 | 31.41 | 23.51 | 22.61 | met on the schematic |
| model_agreement | at most 5 | mV | 0.717 | 0.898 | 0.808 | 0.626 | 0.508 | met on the schematic |
<!-- END RESULTS -->

The figures of the mismatch rows come from 30 fixed-seed samples at tt on each range: the slope stays within 79.58 to 79.90 mV per decade and the conformity error within 1.64 mV. Supply current is 19.4 uA at tt on range H at 1 uA, photocurrent included.

## Curves

Each plot names, under its axes, the command that made it. `make datasheet` remakes every plot from fresh runs. The plots and the figures quoted with them come from its run of an earlier revision, before the sense replicas, range_sense, the wider input units, the range L lead and the bias-line changes, and were not remade for this one. Against that run the bandwidth at 10 nA fell by 15 to 23% (117 to 93 kHz at tt), overshoot_l_top fell by 0.5 to 1.3 points, and the noise row fell from 0.126% to 0.110% at tt, with feedback's share of the output noise power now 74%, loop_amp's 17%, bias_ref's 7% and the follower's 1%. The results table above is this revision's.

![OUT against photocurrent](out_vs_light.png)

OUT against photocurrent on both ranges at tt, with loop_amp and feedback extracted and on the schematic, and the other four corners extracted as thin lines. The two views differ by less than 0.1 mV per decade in slope. At tt OUT spans 0.472 to 0.632 V on range L and 0.471 to 0.632 V on range H.

![Frequency response](frequency_response.png)

Small-signal response of OUT to photocurrent modulation at tt. The lines come from the Verilog-A model with its tt parameters, because sweeps at many currents are too long for CI. The points come from the extracted transistors at 10 nA on range L and at 1 uA on range H. The model's -3 dB frequencies are 10.7 kHz, 118 kHz and 1.34 MHz at 1, 10 and 100 nA on range L and 3.82 MHz at 1 uA on range H. Against the transistors it is 0.4% high at 10 nA on range L and 3.2% high at 1 uA on range H, where it also peaks 0.82 dB against 0.34 dB.

![Step response](step_response.png)

OUT after 10% photocurrent steps up and down at the ends of both ranges at tt, normalised to the settled step, from the model (solid) and the extracted transistors (dashed). Each step is about 3.2 to 3.6 mV. At the bottoms of the ranges OUT settles within 2% in 52 us (1 nA, range L) and 14 us (10 nA, range H) with no overshoot. At the tops the transistors overshoot 12.6% (100 nA, range L) and 9.8% (1 uA, range H). The model agrees on range L and reads 13.3% at the top of range H, so the transistors' figure is the one to use there.

![Noise spectrum](noise_spectrum.png)

Output noise density at 10 nA on range L at tt, extracted, with an ideal photocurrent source, so the photodiode's own shot noise is left out. Over 10 Hz to 10 kHz OUT carries 43.3 uV rms. The feedback transistor gives 60% of that power, loop_amp 26% (nearly all input-unit flicker), bias_ref 12% (the VBN diode's flicker) and the follower 2%. Above the loop bandwidth loop_amp and bias_ref take over. The noise row reads this as 0.126% rms contrast at tt.

## Automatic range selection

The range can be chosen by the logic block range_ctrl (sky130_fd_sc_hd, 100 kHz clock) from the macro's ABOVE. It moves from range L to range H after 8 samples of ABOVE high (80 us) and back only after ABOVE has stayed low for 1024 clocks, any high sample restarting the count, so lamp flicker at 100 and 120 Hz cannot toggle the range. Its output valid tells the ADC when OUT may be read: it is low for 4 clocks after the change up, for 20 clocks after reset, after the change down and after a manual change, and while SINK_ON is high. The ADC reads range together with OUT and adds the range offset below to readings on range H.

Figures from the run below (benches range_threshold and auto_range, loop_amp and feedback extracted, range_ctrl's RTL in Icarus):

| Figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| L to H threshold, light rising in 0.1% steps (nA) | 50.0 | 45.0 | 50.0 | 51.9 | 58.5 |
| H to L threshold, light falling in 0.1% steps (nA) | 18.1 | 14.9 | 16.9 | 20.4 | 22.7 |
| change up, light rising a decade a millisecond (nA) | 72.9 | 66.5 | 74.6 | 72.9 | 83.7 |
| change down, light at the start of the release count (nA) | 16.2 | 13.2 | 14.9 | 18.4 | 20.6 |
| OUT from its settled course when valid rises (mV) | 0.19 | 0.11 | 0.48 | 0.08 | 0.40 |
| OUT's largest kick at an edge of ABOVE (mV) | 0.002 | 0.001 | 0.001 | 0.005 | 0.006 |
| range offset, OUT on L minus OUT on H at 10 nA (mV) | 78.9 | 72.2 | 90.1 | 71.5 | 90.3 |
| range offset at 100 nA (mV) | 82.8 | 76.1 | 94.2 | 75.4 | 94.3 |

Over 30 mismatch samples at tt the thresholds stay within 41.1 to 60.0 nA and 15.9 to 20.8 nA at 3 sigma. range_sense draws at most 0.19 uA. ABOVE follows a light step of 20% past either threshold within 27 to 57 us. The range offsets come from the function bench's range changes and are untrimmed, like the output offset.

range_ctrl is routed by the kit's OpenROAD flow on a 64.2 x 64.2 um die (125 cells), with at least 0.095 ns of hold slack and 7997 ns of setup slack at the ss 1.60 V 100 C and ff 1.95 V -40 C corners with a 5% derate.

## Layout

loop_amp and feedback are drawn by Magic Tcl scripts from the kit's device generators and are simulated from their extracted layouts in every row. bias_ref, follower, pd_sink and range_sense are not drawn yet and are simulated from their schematics with junction areas and estimated wire loads.

| Block | Size | Checks |
|---|---|---|
| loop_amp | 87.8 x 22.9 um | DRC (KLayout deck and Magic's full rules), LVS, gain 24.2 to 31.4 at five corners extracted |
| feedback | 88.0 x 18.9 um | DRC, LVS, range L gate law within 1.78 mV of its fit at five corners extracted |

![loop_amp layout](loop_amp_layout.png)

![feedback layout](feedback_layout.png)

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
| cvg_l | F | 3.03e-13 | 3.162e-13 | 3.26e-13 | 2.831e-13 | 3.006e-13 |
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
| cvg_h | F | 8.844e-13 | 9.12e-13 | 8.704e-13 | 9.01e-13 | 8.777e-13 |
| vg_ref | V | 0.919 | 1.036 | 0.864 | 0.925 | 0.769 |
| a_sf |  | 0.987 | 0.9864 | 0.986 | 0.9878 | 0.9871 |
| v_sf | V | 0.3956 | 0.4378 | 0.3828 | 0.3972 | 0.3432 |
| r_sf | ohm | 7275 | 8077 | 8399 | 6200 | 6473 |
| c_pd | F | 3.641e-13 | 3.711e-13 | 3.683e-13 | 3.533e-13 | 3.391e-13 |
<!-- END MODEL -->

## Not met

- The noise stretch (0.08% rms contrast) is missed at every corner, with 0.106 to 0.115%. The feedback transistor alone gives 0.097% in the kit's noise model, so the stretch is out of reach with this device in this kit. The binding noise row (0.15%) is met at every corner.
- The model's peaking and overshoot at the top of range H are higher than the transistors' (13.3% against 9.8% at tt). VG's capacitance on range H falls with frequency, which the model's single capacitor cannot follow (design notes). DC agreement, the row that the model is judged on, is met.
- Each sense replica's share of the photocurrent moves 1.0 to 2.9% over range L and 3.7 to 4.0% over range H, against an aim of 2%. The thresholds stay inside their aims (design notes, Replica share over the range).
- After a change from range L to range H at 10 nA, 900 us after power-up, OUT settles within 1 mV in 31.8 us at slow_cold against an aim of 30 us, because power-up leaves C_c's plate 0.32 V below VG (design notes, CC_TOP after power-up).
- bias_ref, follower, pd_sink and range_sense are not drawn. Their wiring is estimated in the top level.
