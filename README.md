# scarlet_cone

scarlet_cone is a dual-range logarithmic photoreceiver front end for a wearable fNIRS headband, on SKY130 (sky130A) at 1.8 V. A photodiode current between 1 nA and 1 uA becomes a voltage that follows ln(I), so a given fractional change in absorbed near-infrared light gives the same output step at any brightness.

A subthreshold feedback nFET holds the photodiode node. Its gate is driven by an inverting common-source loop amplifier, so the gate voltage rises by n*Ut for every e-fold of photocurrent and the input pole is sped up by about 1 + kappa*A. RANGE selects one of two feedback transistors in a 1:10 width ratio (range L, 1 to 100 nA, or range H, 10 nA to 1 uA) together with the matching amplifier bias. A source follower in its own p-well buffers the log voltage into a 2 pF sampling capacitor.

## Block diagram

```
                          RANGE ─────┬────────────────────────────┐
                                     ▼                            ▼
 photodiode ──► PD ──► loop_amp (CS, gain -A) ──► VG ──┬──► feedback (Mfb_L | Mfb_H, Cc)
                ▲             ▲                        │           │
                │             │ VBP                    │           │ source
                │         bias_ref ───── VBN ──┐       ▼           │
                │                              └───► follower ──► OUT ──► 2 pF
                └──────────────────────────────────────────────────┘
```

| Port | Type | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and photodiode anode |
| PD | analog input | photodiode cathode, held near the loop amplifier's trip voltage (0.41 to 0.53 V over the corners) |
| RANGE | digital input | low selects range L, high selects range H |
| OUT | analog output | log voltage into a 2 pF sampling load |

| Cell | Contents |
|---|---|
| bias_ref | weak-inversion beta multiplier (nfet_01v8 pair 1:8, res_high_po), pfet_01v8 mirror, VBN branch, start-up leg that acts whenever the core current is low |
| loop_amp | five nfet_01v8 input units and ten pfet_01v8 load units on VBP, four and eight of them switched in at their sources on range H |
| feedback | Mfb_L and ten-unit Mfb_H selected by transmission gates in their gate paths, 0.69 pF MIM compensation capacitor from VG to PD |
| follower | nfet_01v8_lvt source follower in an isolated p-well with its body on OUT, five-unit nfet_01v8 sink on VBN |

## Results

Every figure below comes from the schematic (junction areas and estimated wire loads, no layout yet) and was made by the run `signoff run signoff/scarlet_cone.toml` of this revision, which is the run that CI makes. The tt column is also what `make main` prints. Range L is RANGE low, range H is RANGE high.

| Row | Condition | Limit | tt | Worst corner |
|---|---|---|---|---|
| function_tt, function | OUT change per decade, both ranges, from power-up | 55 to 115 mV | 77.8 to 82.2 mV | 70.9 mV (slow_cold), 92.9 mV (fast_hot) |
| slope_l / slope_h | best fit against ln(I) | 55 to 115 mV/decade | 79.8 / 79.9 | 72.8 (slow_cold), 90.3 (fast_hot) |
| conformity_l / conformity_h | largest distance from the fit | at most 8 mV | 1.68 / 1.65 mV | 2.00 mV (fast_hot) |
| slope and conformity, 30 mismatch samples | tt, both ranges | as above | 79.76 to 79.88 mV/decade, at most 1.68 mV | |
| bandwidth | 10 nA, range L, .ac | at least 20 kHz | 42.0 kHz | 35.8 kHz (fast_hot) |
| overshoot_l_bottom / l_top | 1 to 1.1 nA / 90.9 to 100 nA, range L | at most 30% | 0.4% / 1.4% | 4.6% (slow_cold, l_top) |
| overshoot_h_bottom / h_top | 10 to 11 nA / 909 nA to 1 uA, range H | at most 30% | 0.5% / 11.1% | 14.6% (slow_cold, h_top) |
| stability_l / stability_h | 100 nA range L / 1 uA range H | at least 45 deg | 77.9 / 58.5 deg | 53.3 deg (slow_cold, h) |
| noise | 10 Hz to 10 kHz, 10 nA, range L | at most 0.15% | 0.126% | 0.133% (slow_cold) |
| supply_current | range H, 1 uA | at most 34 uA | 19.0 uA | tt only |
| startup | 20 us supply ramp | at most 50 us | 16.8 us | 19.2 us (slow_cold) |
| bandwidth_stretch | as bandwidth | at least 60 kHz | 42.0 kHz, not met | |
| noise_stretch | as noise | at most 0.08% | 0.126%, not met | |
| model_agreement | Verilog-A model against transistors | at most 5 mV | not built | |

The two stretch rows gate nothing. The bandwidth stretch was given up for phase margin at the top of range H (see doc/design_notes.rst), and the noise stretch is out of reach because the feedback transistor alone gives 0.097% in the kit's noise model. Items that are not met or not built yet are listed in signoff/pending, which CI prints.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification at the tt, slow_cold and fast_hot corners, the mismatch rows and the planted faults. Only a last line of SIGNOFF PASS is signed off. This revision ends with SIGNOFF OPEN, because the Verilog-A model, the layouts and two planted faults are not built yet. The other tools are ngspice 45 with the sky130A models under $PDK_ROOT, and Tcl 8.6 with tcltest.

Set-up commands:

```
make main     # every row bench on the whole IP at tt, printing its figures
make test     # tcltest suite of the measurement code
```

`make signoff` runs the whole sign-off as CI does. `make char`, `make blocks` and `make powerup` run the single-device, block and power-up benches at every corner.

## Repository

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level scarlet_cone.spice that only wires them |
| benches/ | plain ngspice decks, one a row bench, plus device, block and power-up benches |
| tools/logfit.tcl | least-squares fit of OUT against ln(I), run after dc_sweep |
| tests/ | tcltest suite (tests/all.tcl), synthetic sweeps in tests/cases/ (generated by tests/cases/make_cases.tcl), planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and design review |
