scarlet_cone design review
==========================

The plan was reviewed before any design work by reviewers who had only the
specification, the plan and the locked limits. The plan was read and its cases
were calculated from the kit's model cards, with no simulation. The plan was
fixed before the first circuit. R11 and R12 came from the first simulations of
the whole circuit. R13 to R17 came from a review of that circuit, which read
its netlists, benches and notes and ran the benches at four more corners. R18
to R22 came from a review of the plan's third revision, calculated from the
files and the cards, with R18 and R19 then run on the trial circuit. R23 to
R27 came from a review of the fourth revision (automatic range selection, the
margins and the macro), calculated from the built circuit, its recorded runs
and the kit's ss cards. R28 came from the first co-simulation of the front end
with range_ctrl. R29 and R30 came from a review of the automatic-range
landing, which read its cells, benches and configurations and ran CI and
auto_range with the bias lines probed.

The table keeps each finding, the case that fails, the fix, and the bench, row
or run that covers it. Results come from ``signoff run
signoff/scarlet_cone.toml`` of the revision in which each finding was
closed, at the five corners; from the macro's revision on, every block is
extracted. Another command is named where one was used.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 20 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result
   * - R1
     - Slope at slow_cold with the follower's body on VSS: gain 0.82 to 0.85
       gives 53 to 57 mV/decade against 55.
     - high
     - nfet_01v8_lvt follower in an isolated p-well with its body on OUT, well
       diodes in the schematic.
     - rows slope_l, slope_h, function at slow_cold; block_follower;
       char_feedback
     - follower gain 0.986 (``make blocks``); slope 72.8 mV/decade and
       function 71.0 mV at slow_cold
   * - R2
     - Phase margin at 1 uA on range H, slow_cold, with A above 16 and 0.3 pF
       on VG.
     - high
     - Plan: A of 12 to 16. Not reachable in this kit (A = 30); replaced by a
       0.69 pF lead capacitor, see R11 and R13.
     - rows stability_h, overshoot_h_top; loop_amp's gain row
     - A = 23.9 to 31.8 extracted (``signoff run signoff/loop_amp.toml``),
       window not met; stability_h 54.8 deg and overshoot_h_top 13.0% at
       slow_cold (met)
   * - R3
     - A loop break at VG reads 77 deg where the loop has 57.
     - high
     - The stability bench breaks the loop with a series source at loop_amp's
       input, between the photodiode node and the amplifier's gate.
     - row stability_h; phase margin against overshoot in the design notes
     - 54.8 deg implies about 13% overshoot; overshoot_h_top measured 13.0%
   * - R4
     - Feedback transistor noise above 2qI in the kit's model.
     - high
     - Measured first on one device and the budget rebuilt on it; noise bench
       prints per-device contributions.
     - char_noise; row noise
     - 2.0 x 2qI thermal, 0.097% for the device alone; noise 0.118 to 0.132%
   * - R5
     - RANGE H to L strands the photodiode node for 70 us to 30 ms.
     - medium
     - Five equal input units, four switched at their sources, so V_PD is the
       same on both ranges.
     - function bench, settling after each RANGE change; block_loop_amp
     - OUT within 1 mV 4.0 to 10.1 us after H to L at 10 nA; V_PD equal on
       both ranges within 0.1 mV
   * - R6
     - RANGE L to H kicks VBP and can stop the reference.
     - medium
     - Load-unit gates stay on VBP and are switched at their drains; start-up
       leg acts whenever the core current is low.
     - function bench, reference current after each change; block_bias_ref
       restart
     - reference 0.808 to 1.309 uA after all four changes, equal to its value
       before them at each corner
   * - R7
     - Overshoot at the range bottoms is measured on a 2 to 3 mV step.
     - medium
     - MAX, MIN and AVG measures only, 200 us edges at 1 nA and 20 us
       elsewhere, settled level from the last 20%, step printed, reltol 1e-5
       and gear, and the same measures run on a Q = 1 second-order response.
     - rows overshoot_l_bottom, overshoot_h_bottom
     - Q = 1 check reads 16.3% in every run; steps of 2.9 to 3.3 mV
   * - R8
     - The startup row passes a dead or stuck reference.
     - medium
     - settle_us is printed only when the final reference is within 10% of
       1.00 uA scaled by Ut/R (R from a res_high_po strip in the bench) and
       the leg carries below 0.3 uA.
     - row startup; planted fault startup_leg_open
     - 14.9 to 19.3 us; the fault fails the row
   * - R9
     - Sink and VBN noise reach OUT amplified; OUT too low at fast_hot, 1 nA.
     - medium
     - Follower at gm/Id above 20; its noise transfer is a budget line.
     - row noise; dc_sweep prints OUT at the range bottom
     - follower and sink 0.018%, bias_ref (VBN) 0.043% at tt; OUT 0.37 V at
       1 nA, fast_hot
   * - R10
     - The 60 kHz bandwidth stretch needs A near 19 at fast_hot.
     - low
     - None needed once range L no longer sees the lead capacitor (R13).
     - row bandwidth_stretch
     - 74.9 to 143.7 kHz, met (stretch)
   * - R11
     - The kit's short-channel gain puts A at 30; stability_h 35.1 deg at
       slow_cold in the first circuit.
     - high
     - 0.69 pF MIM lead capacitor to PD in the feedback cell, on range H only
       since R13.
     - rows stability_h, bandwidth, overshoot_h_top
     - 54.8 deg, 74.9 kHz, 13.0% at their worst corners
   * - R12
     - Power-up at 1 nA leaves the photodiode node 42 to 64 mV above its
       hold point; OUT needs 390 to 550 us, seconds in the dark.
     - medium
     - The sink of R20. The function bench now powers up at 1 nA.
     - ``make powerup``; function bench
     - closed: OUT within 1 mV 38 to 92 us after the start of the ramp at 1 nA on
       range L and 10 nA on range H (``make powerup``), against 218 us to
       not settled in 900 us without the sink
   * - R13
     - The lead capacitor on VG caps range L's bandwidth at 10 nA at 33 to 49
       kHz against the 60 kHz stretch.
     - medium
     - C_c's top plate on a node of its own (CC_TOP), joined to Mfb_H's gate
       by a PMOS switch on range H and held near VG through two antiparallel
       diode-connected PMOS on range L.
     - rows bandwidth_stretch, bandwidth, stability_l, stability_h,
       overshoot_l_top; block_feedback prints the hold's conductance
     - 74.9 kHz (fast_hot), stability_l 49.2 deg and stability_h 54.8 deg
       (slow_cold), overshoot_l_top 20.5%; hold 2.2 to 13.6 pS against 0.1 nS
   * - R14
     - The function bench printed a settling time equal to its window for an
       OUT that had not settled.
     - medium
     - Settling times that fall in the last 10 us of their window print as
       not settled.
     - function bench at every corner
     - every change settled inside its window; longest 29.2 us (slow_cold, L
       to H at 10 nA)
   * - R15
     - Block benches chose their bias from the supply voltage, which is wrong
       at slow_hot and fast_cold.
     - medium
     - Every block bench and every block run of the model bench takes its
       bias from a bias_ref instance; the model bench gives each
       small-signal copy a bias_ref of its own.
     - ``make blocks`` at the five corners; loop_amp's gain row; the model
       bench's iref_ua and row model_agreement
     - closed: the reference in the block runs equals the whole circuit's at
       each corner (0.808 to 1.309 uA); model_agreement at most 0.37 mV
   * - R16
     - ss at 70 C and ff at 0 C were never signed.
     - medium
     - slow_hot and fast_cold are corners of every row; ff at 1.62 V and ss at
       1.98 V run outside CI.
     - every row at five corners; ``make crossings`` (doc/crossings.md)
     - every binding row met at the five corners
   * - R17
     - The review table said its reviewers worked by hand.
     - low
     - The opening now says what was done.
     - reading this document
     - done
   * - R18
     - RANGE H to L at 10 nA: the lead capacitor on Mfb_H's idle gate, then
       the idle Mfb_L gate joining VG, left PD 37 to 70 mV above its hold
       point.
     - high
     - CC_TOP as in R13, so only Mfb_H's gate falls. The rest of the case was
       the eight range H load units emptying their source nodes into VG after
       their switches opened; they are now switched at their drains.
     - function bench, PD's excursion and OUT's settling after each change
     - OUT within 1 mV in 4.0 to 10.1 us at 10 nA, 1.7 to 2.4 us at 100 nA;
       PD at most 3.4 mV above its hold point
   * - R19
     - RANGE L to H at 10 nA with the plate on Mfb_H's idle gate: its charge
       can leave PD only through the photocurrent.
     - high
     - CC_TOP as in R13. CC_TOP rests above VG (design notes, CC_TOP hold),
       so a change to range H pulls PD down, which Mfb_H answers.
     - function bench; ``make rangeheld`` after CC_TOP has rested
     - OUT within 1 mV in 15.9 to 29.2 us at 10 nA and 2.4 to 3.1 us at 100 nA;
       9.2 to 13.5 us after CC_TOP has rested (``make rangeheld``)
   * - R20
     - The power-up repair cannot be done in the start-up sequence alone.
     - medium
     - Leaf cell pd_sink: a 140 to 280 nA VBN mirror on PD, switched at its
       gate by a latch that sets while VG is below 0.31 to 0.45 V and
       releases near VG's 1 nA level on range L (design notes).
     - ``make powerup``; block_pd_sink
     - closed: recovery as in R12; leak when off 1.47 pA at fast_hot, below 2 pA
   * - R21
     - stability_l had 5.4 deg of room for the extracted VG.
     - medium
     - Input units drawn as four 10 um fingers with shared inner drains;
       loop_amp drawn and extracted first, its VG capacitance compared.
     - row stability_l at slow_cold, extracted; block_loop_amp ``cvg_l_ff``
     - loop_amp's own VG capacitance 125 fF schematic, 184 fF extracted;
       stability_l 49.2 deg at slow_cold
   * - R22
     - The model cannot reach 5 mV with one n and a block run at a fixed
       source voltage.
     - medium
     - The model carries its own body coefficient m beside n for each range,
       fitted with the feedback block's source held at the trip voltage that
       loop_amp's block run gives at that corner, plus and minus 40 mV. The
       trip voltage is a cubic in VG over each range's own window, not one
       gain.
     - row model_agreement; the model bench prints vpd_block beside
       vpd_circuit for each range
     - closed: at most 0.37 mV (slow_hot); block and in-circuit V_PD agree
       to 0.01 mV at every corner
   * - R23
     - The sense replica has almost no V_DS at slow_cold: a pfet_01v8 diode on
       SENSE needs about 1.08 V at 167 nA, leaving the replica in triode at 1
       uA on range H.
     - high
     - The SENSE diode and its mirror are pfet_01v8_lvt in weak inversion.
     - range_threshold (rows replica_vds_l, replica_vds_h, share_change_l,
       share_change_h); conformity_h and model_agreement at slow_cold
     - V_DS 0.56 V (range L, 100 nA) and 0.41 V (range H, 1 uA) at
       slow_cold; conformity_h 1.53 mV and model_agreement 0.91 mV there;
       the share moves 1.0 to 3.0% (range L) and 3.8 to 4.1% (range H)
       against the 2% aim, listed in signoff/pending (design notes,
       Replica share over the range)
   * - R24
     - An 8-sample dwell fills in 80 us during any half-period of 100 Hz
       flicker, so flicker about the thresholds toggles the range and the
       planted dwell fault cannot fail.
     - high
     - Fast attack (8 samples on range L), slow release (1024 clocks of ABOVE
       low on range H, any high sample restarting the count).
     - range_ctrl_tb (100 and 120 Hz, 30% and 50%, about 50, 18 and 35 nA,
       200 ms from either range); fault release_count_kept
     - closed: at most one change in every flicker case, 0 failures; with the
       fault 35 nA at 50% changes 3 times from range L and the bench counts
       10439 failures
   * - R25
     - valid rises before OUT settles after power-up and after manual changes
       at 1 nA.
     - medium
     - SINK_ON brought out of pd_sink; valid low while it is set and for 16
       clocks after reset and after a manual change.
     - auto_range, row auto_valid
     - closed: OUT within 0.69 mV of its settled course whenever valid rises,
       at every corner
   * - R26
     - The comparator node rests between the Schmitt's trip points while the
       light sits at a threshold, and an unstarved Schmitt then draws tens of
       uA.
     - medium
     - ABOVE shorts a tenth of the reference stack out; the Schmitt's stacks
       are starved from VBP and VBN.
     - range_threshold (rows sense_supply, above_changes, above_delay_up,
       above_delay_down)
     - closed: at most 0.19 uA at any light level, one change of ABOVE after
       each 20% step, delays 27.0 to 55.2 us
   * - R27
     - GATE_L is part of VG on range L, and the noise aim needs VG
       capacitance that stability_l cannot spare.
     - medium
     - One VG budget on range L, GATE_L included; a range-L lead on the
       plate-node pattern before the noise work.
     - stability_l and noise at every corner; block_loop_amp and
       block_feedback print VG's capacitance on range L (``cvg_l_ff``,
       ``cvg_pd_ff``); the macro's extraction
     - closed: with every block drawn and extracted and the route loads
       taken from the macro's extraction, stability_l is 51.00 deg and the
       noise row 0.1149% at slow_cold, the worst corners, against the aims
       of 50 deg and 0.120% (48.9 deg and 0.131% before the margins work),
       and the 10 nA bandwidth is 63.2 kHz at fast_hot (``signoff run
       --release signoff/scarlet_cone.toml`` of the macro's revision). The
       drawn follower, pd_sink and the macro's routes add about 14 fF to VG
       of the 28 fF left for them. On the whole extracted macro
       overshoot_l_top, the row that VG's wiring moves most, is 19.25% at
       slow_cold against 19.38% with the estimated routes (``signoff run
       signoff/scarlet_cone_macro.toml``)
   * - R28
     - The automatic change down ends a 10.24 ms release and can fall at any
       light down to 1 nA, where OUT needs about 100 us after a change to
       range L, so a 4-clock blank lets valid rise early.
     - medium
     - The change down takes the 16-clock blank of manual changes; only the
       change up, which happens above 30 nA, keeps 4 clocks.
     - auto_range, row auto_valid; range_ctrl_tb
     - closed: with 4 clocks OUT was 69.9 mV from its settled course when
       valid rose at tt; with 16 clocks at most 0.69 mV at every corner. The
       wider input units and the range L lead slowed the manual change to
       range H at 1 nA (1.02 mV at slow_hot), so the long blank is now 20
       clocks
   * - R29
     - Every edge of ABOVE kicks OUT by 0.7 to 2.1 mV through VBN and VBP,
       which range_sense shared with the follower's sink and the loop
       amplifier's loads; an ADC sample can land on the kick.
     - high
     - range_sense runs on VBN_SENSE and VBP_SENSE, mirror legs of its own in
       bias_ref, so nothing of its switching reaches a line of the signal
       path.
     - above_kick (row above_kick, at most 0.2 mV); range_threshold rows;
       supply_current
     - closed: at most 0.006 mV at every corner (1.6 to 2.4 mV before, on
       ABOVE's rise on range L); thresholds 45.0 to 58.6 nA and 14.9 to
       22.8 nA
   * - R30
     - pd_sink's latch node sink_on and its port SINK_ON are one net, because
       SPICE names are case-insensitive, so the output inverter drives the
       latch's own node and the logic's route loads the latch.
     - medium
     - The latch node is latch_on; no two nets of any cell differ only in
       case.
     - powerup (``make powerup``); auto_range; block_pd_sink
     - closed: block_pd_sink unchanged at tt; OUT within 1 mV 82.5 to 99.2 us
       after the start of the ramp at 1 nA and 37.7 to 52.5 us at 10 nA on
       range H
   * - R31
     - Review runs: other power-ups and light histories settle more slowly
       than the documented range-change figures.
     - low
     - Figures named with the function bench's sequence.
     - function bench; ``make rangeheld``
     - closed in the documents; nothing rerun
