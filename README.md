# scarlet_cone

scarlet_cone is a dual-range logarithmic photoreceiver front end for a wearable fNIRS headband, on SKY130 (sky130A) at 1.8 V. A photodiode current between 1 nA and 1 uA becomes a voltage that follows ln(I), so a given fractional change in absorbed near-infrared light gives the same output step at any brightness.

A subthreshold feedback nFET holds the photodiode node. Its gate is driven by an inverting common-source loop amplifier, so the gate voltage rises by n*Ut for every e-fold of photocurrent and the input pole is sped up by about 1 + kappa*A. RANGE selects one of two feedback transistors in a 1:10 width ratio (range L, 1 to 100 nA, or range H, 10 nA to 1 uA) together with the matching amplifier bias. A source follower in its own p-well buffers the log voltage into a 2 pF sampling capacitor.

## Block diagram

```
                                  RANGE ◄──── buf ◄── range_ctrl ◄── clk, rst_n, auto_en, range_in
                                    │                  ▲     ▲   └──► valid
                         ┌──────────┼───────────┐ABOVE │     │ SINK_ON
                         ▼          ▼           ▼      │     │
 photodiode ──► PD ──► loop_amp ──► VG ──► feedback ── SENSE ──► range_sense
                ▲          ▲        │   (Mfb, Mrep, Cc, Cl)           ▲ VBN_SENSE, VBP_SENSE
                │       VBP│        │        │ sources on PD          │
                │      bias_ref ─ VBN ─► follower ──► OUT ──► 2 pF    │
                │                                  pd_sink (PD, VG) ──┘ SINK_ON
                └─────────────────────────────────────────┘
```

The analog macro scarlet_cone:

| Port | Type | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and photodiode anode |
| PD | analog input | photodiode cathode, held near the loop amplifier's trip voltage (0.41 to 0.53 V over the corners) |
| RANGE | digital input | low selects range L, high selects range H |
| OUT | analog output | log voltage into a 2 pF sampling load |
| ABOVE | digital output | high while the photocurrent is above the selected range's threshold (50 nA on range L, 18 nA on range H, at tt) |
| SINK_ON | digital output | high while pd_sink's power-up latch is set |

The logic block range_ctrl (sky130_fd_sc_hd, 1.8 V):

| Port | Direction | Description |
|---|---|---|
| clk | input | 100 kHz |
| rst_n | input | asynchronous assert, synchronous release |
| auto_en | input | high: range chosen from ABOVE; low: range follows range_in |
| range_in | input | manual range |
| above | input | the macro's ABOVE |
| sink_on | input | the macro's SINK_ON |
| range | output | drives the macro's RANGE |
| valid | output | low from reset or a range change until OUT has settled, and while SINK_ON is high |

| Cell | Contents | View in sign-off |
|---|---|---|
| bias_ref | weak-inversion beta multiplier (nfet_01v8 pair 1:8, res_high_po), pfet_01v8 mirror, VBP taken from the mirror gate through 152 kohm of res_high_po with 3.2 pF of MIM to VDD, VBN branch with a two by two diode stack, start-up leg that acts whenever the core current is low; two mirror legs of their own give range_sense VBN_SENSE and VBP_SENSE | drawn, extracted |
| loop_amp | five nfet_01v8 input units (eight 10 um fingers each) and ten pfet_01v8 load units on VBP; on range H four input units are switched in at their sources and eight load units at their drains, so every unit carries 2 uA on either range | drawn, extracted |
| feedback | Mfb_L and ten-unit Mfb_H selected by transmission gates in their gate paths, each with a sense replica of a fifth of its width on its gate (Mrep_L, two units for Mrep_H) whose drains leave on SENSE; two MIM lead capacitors to PD on plate nodes of their own, 0.69 pF joined to Mfb_H's gate on range H and 33 fF joined to Mfb_L's gate on range L, each held near VG by a picosiemens hold while its range is idle | drawn, extracted |
| follower | nfet_01v8_lvt source follower in an isolated p-well with its body on OUT, five-unit nfet_01v8 sink on VBN, each unit two by two of the VBN diode's unit | drawn; Magic's extraction with the two well diodes added (below) |
| pd_sink | 140 to 280 nA nfet_01v8 sink on PD, mirrored from VBN and switched at its gate by a latch that sets while VG is near ground and releases once VG is back near its operating level; the latch state leaves on SINK_ON through an inverter of its own | drawn, extracted |
| range_sense | the replica current from VDD through a diode-connected pfet_01v8_lvt pair in weak inversion, mirrored twice onto a node that a stack of nfet_01v8 units on VBN_SENSE pulls down (ten units on range L, 21 on range H); ABOVE shorts a tenth of the stack out, so the node snaps from rail to rail, and leaves through a Schmitt inverter starved from VBP_SENSE and VBN_SENSE | drawn, extracted |

The large lead capacitor holds the phase margin at the top of range H, where the amplifier's gain of about 30 is twice what the loop can take without it. Range L has a lead of its own, 33 fF, which buys 1.6 degrees at the top of range L for 5% of the bandwidth at 10 nA, and the bandwidth stays above 60 kHz. While its range is idle each capacitor's plate is held within a few hundred mV of VG, so that a range change moves it by that much rather than by VG (the large capacitor's plate rests 101 to 273 mV above VG after half a second on range L in `make rangeheld`, and the function bench's power-up leaves it 0.32 V below VG at slow_cold), and the load units are switched at their drains so that none of their stored charge reaches VG. How fast OUT settles after a change, and what that depends on, is under Results. VBP reaches the load units through an RC filter referred to VDD, so that supply ripple does not reach VG through their V_SG. After power-up OUT is within 1 mV of its final value 83 to 100 us after the start of a 20 us supply ramp at 1 nA on range L, and 38 to 53 us at 10 nA on range H (`make powerup` on this revision). pd_sink clears any charge that the feedback transistor leaves on PD.

## Automatic range selection

Each feedback transistor has a sense replica of a fifth of its width on its own gate, so SENSE carries a sixth of the photocurrent on either range and keeps doing so across a range change. range_sense compares that current with a reference from bias_ref that follows RANGE, so ABOVE is high above 50 nA on range L and above 18 nA on range H (at tt). On range L a high ABOVE means that the light has left the range upwards, and on range H a low ABOVE means that it has left downwards. When ABOVE changes it switches a tenth of the reference, which snaps the comparison node from rail to rail. range_sense runs on bias lines of its own (VBN_SENSE, VBP_SENSE), so its switching does not reach the lines that bias the signal path.

range_ctrl (rtl/range_ctrl.sv) samples ABOVE, SINK_ON and range_in through two flops each at 100 kHz. On range L it moves to range H after 8 high samples in a row. On range H it returns to range L only after ABOVE has stayed low for 1024 clocks (10.24 ms, longer than a lamp period at 100 and 120 Hz), and any high sample restarts that count, so flicker whose peaks reach the range L threshold holds range H. valid is low for 4 clocks after the change up, for 20 clocks after reset, after the change down and after a manual change, and while SINK_ON is high. The change down takes the long blank because it can fall at any light down to 1 nA, where OUT needs about 100 us, and a manual change to range H at 1 nA needs up to 170 us. With auto_en low, range follows range_in. The ADC reads range together with OUT: on range H OUT sits about one decade's step below range L at the same light (table below).

## Results

Every figure below was made by the run `signoff run --release signoff/scarlet_cone.toml` of this revision, with every block of the IP simulated from its extracted layout (capacitance only; the follower from Magic's extraction with its well diodes added, section Layout) and the routes between the blocks as the loads that the macro's extraction gives. The tt column is also what `make main` prints. Range L is RANGE low, range H is RANGE high.

| Row | Condition | Limit | tt | Worst of five corners |
|---|---|---|---|---|
| function_tt, function | OUT change per decade, both ranges, from power-up | 55 to 115 mV | 77.9 to 82.1 mV | 70.8 mV (slow_cold), 93.0 mV (slow_hot) |
| slope_l / slope_h | best fit against ln(I) | 55 to 115 mV/decade | 79.6 / 79.9 | 72.7 (slow_cold), 90.6 (slow_hot) |
| conformity_l / conformity_h | largest distance from the fit | at most 8 mV | 1.63 / 1.56 mV | 1.96 mV (fast_hot, range L) |
| slope and conformity, 30 mismatch samples | tt, both ranges | as above | 79.58 to 79.90 mV/decade, at most 1.64 mV | |
| bandwidth | 10 nA, range L, .ac | at least 20 kHz | 93.1 kHz | 63.2 kHz (fast_hot) |
| overshoot_l_bottom / l_top | 1 to 1.1 nA / 90.9 to 100 nA, range L | at most 30% | 0.003% / 12.3% | 19.4% (slow_cold, l_top) |
| overshoot_h_bottom / h_top | 10 to 11 nA / 909 nA to 1 uA, range H | at most 30% | 0.75% / 9.3% | 12.8% (slow_cold, h_top) |
| stability_l / stability_h | 100 nA range L / 1 uA range H | at least 45 deg | 59.7 / 60.2 deg | 51.0 deg (slow_cold, l) |
| noise | 10 Hz to 10 kHz, 10 nA, range L | at most 0.15% | 0.110% | 0.115% (slow_cold) |
| supply_current | range H, 1 uA | at most 34 uA | 19.4 uA | tt only |
| startup | 20 us supply ramp | at most 50 us | 25.4 us | 30.5 us (slow_cold) |
| bandwidth_stretch | as bandwidth | at least 60 kHz | 93.1 kHz | 63.2 kHz (fast_hot), met |
| noise_stretch | as noise | at most 0.08% | 0.110%, not met | 0.115% (slow_cold) |
| model_agreement | Verilog-A model against transistors, both range sweeps | at most 5 mV | 0.72 mV | 0.90 mV (slow_cold) |

The two stretch rows gate nothing. The noise stretch is out of reach because the feedback transistor alone gives 0.097% in the kit's noise model. The function bench also changes RANGE both ways at 10 nA and at 100 nA, in one sequence: a 20 us supply ramp from the DC operating point at 0 V of supply with 1 nA on PD, 10, 100 and 10 nA on range L, then L to H at 10 nA 900 us after the start of the ramp, H to L at 100 nA, L to H at 100 nA and H to L at 10 nA. In that sequence, at the five corners, OUT settles within 1 mV in 17.1 to 31.8 us after the change from L to H at 10 nA and within 4.1 to 10.6 us after the other three changes, and PD leaves its hold point by at most 12.9 mV. The figures depend on the light since power-up and on how long the range has been idle: after half a second on range L at 10 nA a change to range H takes PD up to 17.3 mV below its hold point (fast_hot; `make rangeheld`, run with loop_amp and feedback extracted before the other blocks were drawn, with no later run recorded; design notes, Range change after CC_TOP has rested). The 31.8 us at slow_cold misses the aim of 30 us (below).

### Margins and supply rejection

The margins work set aims of at least 50 degrees for stability_l and at most 0.120% for the noise row at every corner, and at most 0.2 mV for the ABOVE kick (a row). With every block drawn and extracted all three are met at every corner, from the same run. Supply rejection is the contrast that 1 mV of VDD ripple imitates at 10 nA on range L, OUT's ripple over OUT's change for 1% of photocurrent, from the datasheet's run of bench supply_rejection on this revision (`make datasheet`, plot below). It is not a row, and its aim is at most 0.5% per mV at every frequency up to 1 MHz.

| Figure | Aim | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| stability_l (deg) | at least 50 | 59.7 | 51.0 | 60.7 | 63.9 | 79.8 |
| noise (%) | at most 0.120 | 0.110 | 0.115 | 0.112 | 0.110 | 0.106 |
| above_kick (mV) | at most 0.2 | 0.004 | 0.003 | 0.003 | 0.006 | 0.007 |
| bandwidth at 10 nA (kHz) | stretch row, at least 60 | 93.1 | 111.1 | 75.3 | 100.2 | 63.2 |
| supply rejection at 100 Hz (% per mV) | at most 0.5 | 0.017 | 0.020 | 0.016 | 0.017 | 0.021 |
| at 10 kHz | at most 0.5 | 0.015 | 0.020 | 0.015 | 0.016 | 0.029 |
| at 100 kHz | at most 0.5 | 0.227 | 0.294 | 0.234 | 0.202 | 0.217 |
| at 1 MHz | at most 0.5 | 0.409 | 0.468 | 0.351 | 0.439 | 0.354 |
| worst up to 1 MHz (frequency) | at most 0.5 | 0.409 (892 kHz) | 0.501 (398 kHz), not met | 0.354 (563 kHz) | 0.439 (1 MHz) | 0.354 (1 MHz) |

Against the run before the other four blocks were drawn (loop_amp and feedback extracted, the rest on the schematic with estimated routes), stability_l at slow_cold is unchanged at 51.0 degrees and the noise row at 0.115%; the follower, pd_sink and the macro's routes took about 14 fF of the 28 fF left on VG (doc/design_notes.rst, Every block drawn, and the macro). Supply rejection rose from 0.402 to 0.501% per mV at slow_cold and now misses its aim there by 0.001; the drawn bias_ref carries most of the rise, and it stands open in signoff/pending with no attempt made yet.

![Supply rejection](doc/supply_rejection.png)

### Automatic range selection

The automatic range figures come from the same run, with the project's own rows. range_threshold sweeps the light through each threshold in 0.1% steps. auto_range runs the front end with range_ctrl's RTL in Icarus through d_cosim, its range output reaching RANGE through a sky130_fd_sc_hd__buf_2 taken from the kit's layout. rst_n is released at the end of the supply ramp at 1 nA, the light rises to 1 uA at one decade a millisecond and falls back to rest at 1 nA, and then range H and range L are chosen by hand. The change up is read where RANGE rises, after the 8-sample attack. The change down is read where ABOVE last fell before RANGE did, 1024 clocks earlier. above_kick steps the light 20% past each threshold and back on both ranges and reads OUT's largest distance from its course during 20 us about each of the four edges of ABOVE.

| Figure | Row, limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| L to H threshold (nA) | threshold_up, 10 to 100 | 50.1 | 45.2 | 50.0 | 52.1 | 58.6 |
| H to L threshold (nA) | threshold_down, 10 to 100 | 18.1 | 14.9 | 16.9 | 20.4 | 22.7 |
| change up in auto_range (nA) | auto_change_up, 30 to 90 | 76.3 | 69.6 | 78.1 | 78.1 | 87.6 |
| change down in auto_range (nA) | auto_change_down, 10 to 30 | 15.1 | 12.1 | 13.9 | 17.2 | 19.4 |
| automatic changes | auto_changes, exactly 2 | 2 | 2 | 2 | 2 | 2 |
| OUT from its settled course when valid rises (mV) | auto_valid, at most 1 | 0.19 | 0.11 | 0.48 | 0.08 | 0.40 |
| OUT's largest kick at an edge of ABOVE (mV) | above_kick, at most 0.2 | 0.004 | 0.003 | 0.003 | 0.006 | 0.007 |
| OUT on range L minus range H at 10 nA (mV) | none | 78.9 | 72.2 | 90.1 | 71.5 | 90.3 |
| OUT on range L minus range H at 100 nA (mV) | none | 82.8 | 76.1 | 94.2 | 75.4 | 94.3 |

Before range_sense had bias lines of its own, ABOVE's edges moved OUT by 0.6 to 2.4 mV (above_kick on the revision before, design notes). valid is low for 212.5 us after rst_n is released (two clocks of reset synchroniser and 20 of blank), for 40 us after the change up and for 200 us after the change down and each manual change, at every corner. Over 30 mismatch samples at tt the thresholds stay within 39.0 to 60.7 nA and 16.0 to 20.2 nA at 3 sigma (sigma over mean 7.3% and 3.8%). range_sense draws at most 0.27 uA at any light level (limit 2.5 uA), each replica keeps at least 0.43 V of V_DS at slow_cold at the top of its range (limit 0.3 V), and ABOVE follows a step of 20% past either threshold in 43.8 to 83.3 us with one change (limit 100 us; 27 to 57 us with range_sense on its schematic). The range offsets come from the function bench's range changes. range_ctrl_tb runs the RTL against its own reference model through ramps, manual changes, SINK_ON, resets, random sequences and 100 and 120 Hz flicker of 30% and 50% about 18, 35 and 50 nA for 200 ms from either range, with no failure and at most one change under flicker.

### Not met

- Each replica's share of the photocurrent should stay within 2% of its value at the bottom of its range (an aim, printed as a stretch row). It moves 1.3 to 3.0% over range L and 3.8 to 4.1% over range H, because the sense diode lowers SENSE by about 0.26 V over a range and the replicas' drain-induced barrier lowering follows. The thresholds still stay inside their aims, since the comparison is made at one current on each range. The attempts are in doc/design_notes.rst (Replica share over the range).
- After the function bench's change from range L to range H at 10 nA, 900 us after power-up, OUT settles within 1 mV in 31.8 us at slow_cold against the aim of 30 us (17.1 to 26.5 us at the other corners). A power-up under 10 nA with every node at 0 V settles more slowly, at tt as well as at slow_cold (design review, R31); no bench of the project runs that sequence, so no figure is given for it. The function bench's power-up leaves C_c's plate 0.32 V below VG, and three attempts to bring it to VG are recorded in doc/design_notes.rst (CC_TOP after power-up).
- Supply rejection: at slow_cold 1 mV of ripple imitates 0.501% of contrast per mV at 398 kHz, against the aim of at most 0.5% per mV (above). The drawn bias_ref carries most of the rise since the revision before; no attempt at a fix is made in this revision.
- The follower's LVS, and with it the macro's, cannot match the follower's two well diodes, which Magic's sky130 deck does not extract; the project's extraction with the diodes stands in (section Layout). These are the two rows of signoff/pending whose reason starts with 'tool:'.

## Layout

Every block is drawn by a short Magic Tcl script in layout/ from the kit's device generators, and every row above is judged with every block simulated from its extracted layout. Each block has a configuration of its own, with one row that the whole circuit rests on, run on the extracted layout at the same five corners (`signoff run signoff/BLOCK.toml`):

| Block | Row | Limit | Result, five corners extracted | Size |
|---|---|---|---|---|
| bias_ref | reference current | 0.75 to 1.40 uA | 0.81 (slow_cold) to 1.31 uA (fast_hot) | 109.9 x 84.8 um |
| loop_amp | gain at 1 kHz, both ranges | 20 to 40 | 24.2 (fast_hot) to 31.4 (slow_cold) | 87.8 x 22.9 um |
| feedback | range L gate law, distance from the fit against ln(I), 1 to 100 nA | at most 2.5 mV | 1.63 to 1.78 mV | 88.0 x 18.9 um |
| follower | gain from VG to OUT into 2 pF | 0.97 to 1.0 | 0.984 to 0.988 | 58.7 x 15.5 um |
| pd_sink | leakage into PD when off, fast_hot | at most 10 pA | 0.54 to 1.47 pA | 36.5 x 17.7 um |
| range_sense | range L trip current on its own bench | 5.5 to 9.4 nA | 5.72 to 9.08 nA | 40.8 x 83.5 um |

The matching of the plan's Layout section is drawn: bias_ref's 1:8 pair as a common-centroid group with its resistor strips side by side between dummies and its PMOS mirror, range_sense's legs included, in one row; range_sense's reference units interdigitated; the follower's eight fingers in an isolated p-well over deep n-well. Every block passes DRC (the kit's KLayout deck and Magic's full rules). Every block but the follower passes LVS. Magic's sky130 deck has no device for the follower's p-well to deep n-well junction, and gives the deep n-well to substrate junction only under the photodiode marker, so the two well diodes of its schematic have no counterpart in Magic's netlist, while every other device and net matches. tools/well_diodes.tcl adds both diodes to Magic's extraction, sized from Magic's own well nodes (111.52 um2 by 42.92 um and 159.97 um2 by 51.16 um, as in the schematic), with the junction's capacitance taken from the diode in place of Magic's. signoff's extraction check matches that netlist to the schematic, and every bench simulates it. The LVS item stays open in signoff/pending with that reason, so the follower's and the macro's configurations end SIGNOFF OPEN rather than PASS.

The kit's standard cells that the benches use as the logic's inputs on ABOVE and SINK_ON and as the RANGE buffer are bench parts, not blocks of the IP; they are simulated from the kit's own layout, extracted, so no cell of any bench is simulated from its schematic.

The pictures are written by tools/layout_png.py (`make pictures`) from the GDS that `make layout` builds.

![bias_ref layout](doc/bias_ref_layout.png)

![loop_amp layout](doc/loop_amp_layout.png)

![feedback layout](doc/feedback_layout.png)

![follower layout](doc/follower_layout.png)

![pd_sink layout](doc/pd_sink_layout.png)

![range_sense layout](doc/range_sense_layout.png)

### The macro

layout/scarlet_cone.tcl places the six drawn blocks on a fixed floorplan, joins them with straight wires and writes build/layout/scarlet_cone.gds and its LEF, build/layout/scarlet_cone.lef (CLASS BLOCK, every port a PIN, all other metal OBS). The macro is 284.0 x 109.0 um (30,956 um2). The core (feedback, loop_amp, and the follower and pd_sink above them) is on the right, range_sense in the middle and bias_ref on the left. feedback's PD bus and loop_amp's input strip face each other across a 1.65 um gap and are joined there; one metal4 spine carries VG from feedback through loop_amp to pd_sink, with a 15 um metal1 stub to the follower. RANGE reaches loop_amp from its left and feedback from below, and ABOVE leaves range_sense at the top edge, so neither comes near PD or VG. Bias lines cross RANGE, ABOVE, OUT and SINK_ON at right angles on other metals, and RANGE crosses ABOVE once, above range_sense.

Pins, from the macro's lower left corner:

| Pin | Edge | Layer | Position |
|---|---|---|---|
| PD | right | met2 | y = 41.40 um |
| SINK_ON | right | met3 | y = 78.60 um |
| RANGE | top | met4 | x = 156.62 um |
| ABOVE | top | met2 | x = 159.19 um |
| OUT | top | met2 | x = 215.70 um |
| VDD | along the top and the bottom | met5 rails, 1.6 um | y = 104.8 and 4.0 um |
| VSS | along the top and the bottom | met5 rails, 1.6 um | y = 108.0 and 0.8 um |

signoff/scarlet_cone_macro.toml runs DRC (clean), LVS (open on the follower's well diodes only, as above), extraction and the LEF check (passed) on the whole macro, and holds one row on the whole extracted macro at the five corners: the overshoot at the top of range L, which the wiring on VG moves most. The models configuration still takes the routes between blocks as estimated loads in cells/scarlet_cone.spice, now set from the macro's extraction (the net's total less the blocks' own: PD 7.9 fF, VG 5.4, VBP 24.4, VBN 41.7, VBP_SENSE 12.6, VBN_SENSE 3.9, OUT 2.4, SENSE 15.8, RANGE 16.6) rounded up by a quarter. The two agree on that row:

| overshoot_l_top, at most 30% | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| whole macro extracted (`signoff run signoff/scarlet_cone_macro.toml`) | 12.21% | 19.25% | 11.69% | 9.22% | 1.21% |
| blocks extracted, routes as estimated loads (`signoff run --release signoff/scarlet_cone.toml`) | 12.33% | 19.38% | 11.79% | 9.33% | 1.26% |

The estimates were set a quarter above the extracted routes, so the macro's figure is the lower one by about 0.1 point at every corner.

![scarlet_cone macro layout](doc/scarlet_cone_layout.png)

range_ctrl is hardened by the kit's OpenROAD flow (`make flow`, sky130hd): 125 cells on a 64.2 x 64.2 um die. With a 5% derate the worst setup slack is 7997.6 ns at the ss 1.60 V 100 C corner and 7999.0 ns at the ff 1.95 V -40 C corner, and the worst hold slack is 0.836 ns and 0.095 ns. The kit's KLayout deck finds no DRC marker and check_antennas no violation (bench range_ctrl_flow).

![range_ctrl layout](doc/range_ctrl_layout.png)

## Model and datasheet

models/scarlet_cone.va is a Verilog-A model of the whole IP for OpenVAF, continuous-time only. It carries the feedback transistor's EKV law on each range with its own body coefficient, the loop amplifier's trip voltage as a cubic in VG with its transconductance and output capacitance, the capacitance from VG to PD (C_c on range H), and the follower's gain, offset and output resistance. Its parameters are never typed in. The model bench (tools/model_bench.tcl, bench `model`) runs loop_amp, feedback and follower at the corner it is given, fits every parameter from those runs, and compares the model with the whole circuit's transistors over both range sweeps. Its largest difference is the row model_agreement. The planted fault that ties feedback's RANGE to VSS in the top level moves range H by 85 to 103 mV and fails that row (faults check of the run of the results table).

doc/datasheet.md gives every row at the five corners, the model's parameters at each corner, the macro, and plots of OUT against light, the frequency and step responses, the noise spectrum and the supply rejection. `make datasheet` remakes its plots and tables from fresh runs that each plot names.

## Sign-off

The project needs the `signoff` command. Only a last line of SIGNOFF PASS is signed off. signoff/scarlet_cone.toml judges every row of the specification at the five corners (tt, slow_cold, slow_hot, fast_cold, fast_hot), the mismatch rows, the model's agreement, the project's own rows on automatic ranging (range_threshold, auto_range) and on range_ctrl (its testbench and its flow), and the three faults (two in the circuit, one in range_ctrl), with every block of the IP and the benches' standard cells taken from their layouts. CI runs it under the release bars (`signoff run --release signoff/scarlet_cone.toml`), where nothing may stand open, and it ends with SIGNOFF PASS. signoff/bias_ref.toml, loop_amp.toml, feedback.toml, follower.toml, pd_sink.toml and range_sense.toml, of kind analog, run DRC, LVS, extraction and their own row on one drawn block each, at the same corners from signoff/include/corners.toml, and signoff/scarlet_cone_macro.toml does the same for the whole macro with its LEF. All of them end with SIGNOFF PASS except follower.toml and scarlet_cone_macro.toml, which end SIGNOFF OPEN on the follower's well diodes in LVS, the two rows of signoff/pending whose reason starts with 'tool:', one for each configuration (section Layout). loop_amp's configuration also plants the layout fault. The other tools are ngspice 45 with the sky130A models under $PDK_ROOT and its d_cosim code model, Icarus Verilog for range_ctrl, Yosys and OpenROAD with the kit's stock flow under $FLOW_HOME, OpenVAF for the Verilog-A model, Magic 8.3 and Netgen for the layouts, KLayout's Python module for the layout pictures, gnuplot (Debian's gnuplot-nox, installed by `make datasheet`) for the datasheet's plots, and Tcl 8.6 with tcltest.

Set-up commands:

```
make main     # builds the drawn blocks, then every row bench on the whole IP at tt, printing its figures
make layout   # the six drawn blocks and the macro with its LEF, from layout/*.tcl into build/layout/,
              # and the follower's and the macro's netlists with their well diodes into build/own/
make test     # tcltest suite of the measurement code
make model    # the Verilog-A model, compiled by OpenVAF into build/model/
make logic    # range_ctrl and its testbench, compiled by Icarus into build/logic/
make flow     # range_ctrl through the kit's OpenROAD flow into build/flow/
make range_ctrl_tb  # range_ctrl's self-checking testbench
```

`make signoff` builds the layouts and the logic and runs the sign-off of the whole IP. `.ci/run` builds the layouts and range_ctrl, runs the flow and the tests and then every configuration in signoff/; a whole run on a clean clone of this revision with an empty HOME took 22 min 5 s of wall time and 116 min of CPU time on 8 cores, most of it the models configuration's 17 minutes (auto_range's 16 ms transients on extracted blocks). The follower's and the macro's configurations end SIGNOFF OPEN on their tool rows (above), which .ci/run accepts for those two alone when LVS is their only open check. `make char`, `make blocks`, `make powerup` and `make psrr` run the single-device, block, power-up and supply rejection benches at every corner. `make datasheet` remakes the datasheet's plots and tables. `make crossings` runs every row and block bench, range_threshold, above_kick and supply_rejection at the supply crossings (ff at 1.62 V and ss at 1.98 V, at 0 C and 70 C) and with the passives against the transistors, and writes doc/crossings.md; it was last run on the revision before bias_ref, follower, pd_sink, range_sense and the macro were drawn, and not on this one. `make rangeheld` changes range after the lead capacitor's plate has rested for half a second on range L.

## Repository

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, the top level scarlet_cone.spice that wires them with the estimated routes, and scarlet_cone_macro.spice, the same wiring without them, for the macro's LVS |
| rtl/ | range_ctrl in SystemVerilog |
| flow/range_ctrl/ | the OpenROAD flow's configuration, SDC and post-tree repair script for range_ctrl |
| layout/ | Magic Tcl scripts that draw each block from the kit's device generators, and the macro that places them (scarlet_cone.tcl); helpers.tcl and rows.tcl hold the drawing helpers that the scripts share |
| benches/ | plain ngspice decks, one a row bench, plus device, block, power-up, range-change, threshold, ABOVE kick, supply rejection, co-simulation and datasheet benches; range_ctrl's Icarus testbench; benches/model/ holds the model bench's decks |
| models/ | the Verilog-A model of the whole IP |
| tools/logfit.tcl | least-squares fit of OUT against ln(I), run after dc_sweep and block_feedback |
| tools/model_bench.tcl, modelfit.tcl | the model bench and its fitting code |
| tools/datasheet.tcl, plots/, spec_table.tcl | the datasheet's plots (gnuplot) and tables |
| tools/table.tcl | reader of ngspice's data files, shared by the tools |
| tools/crossings.tcl | runs the crossings outside CI and writes doc/crossings.md |
| tools/range_ctrl_tb.tcl, range_ctrl_flow.tcl | range_ctrl's testbench and flow as command benches |
| tools/layout_png.py | layout pictures for the documents, with KLayout's Python module |
| tools/well_diodes.tcl | Magic's extraction of a block in an isolated p-well with its two well diodes added (the follower, the macro) |
| tests/ | tcltest suite (tests/all.tcl), synthetic sweeps in tests/cases/ (generated by tests/cases/make_cases.tcl), planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits, the drawn blocks' corners, the crossings configuration and the pending list |
| doc/ | datasheet and its plots, design notes, design review, crossings results and layout pictures |
