scarlet_cone design review
==========================

The plan was reviewed before any design work by reviewers who had only the
specification, the plan and the locked limits, and who worked concrete failing
cases through it by hand. The plan was fixed before the first circuit. The
table keeps each finding, the case that fails, the fix, and the bench, row or
run that covers it. Results are from the schematic, in the run ``signoff run
signoff/scarlet_cone.toml`` of this revision unless another command is named.

Findings R11 and R12 came from the first simulations of the whole circuit. They
change the plan and are listed here for the same review.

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
     - follower gain 0.986; slope 72.8 mV/decade and function 70.9 mV at
       slow_cold
   * - R2
     - Phase margin at 1 uA on range H, slow_cold, with A above 16 and 0.3 pF
       on VG.
     - high
     - Plan: A of 12 to 16. Not reachable in this kit (A = 30); replaced by a
       0.69 pF capacitor from VG to PD, see R11.
     - rows stability_h, overshoot_h_top; block_loop_amp prints A
     - A = 30.4 at tt, 31.7 at slow_cold (not met); stability_h 53.3 deg and
       overshoot_h_top 14.6% at slow_cold (met)
   * - R3
     - A loop break at VG reads 77 deg where the loop has 57.
     - high
     - The stability bench breaks the loop with a series source at loop_amp's
       input, between the photodiode node and the amplifier's gate.
     - row stability_h; phase margin against overshoot in the design notes
     - 53.3 deg implies about 14% overshoot; overshoot_h_top measured 14.6%
   * - R4
     - Feedback transistor noise above 2qI in the kit's model.
     - high
     - Measured first on one device and the budget rebuilt on it; noise bench
       prints per-device contributions.
     - char_noise; row noise
     - 2.0 x 2qI thermal, 0.097% for the device alone; noise 0.126% at tt,
       0.133% at slow_cold
   * - R5
     - RANGE H to L strands the photodiode node for 70 us to 30 ms.
     - medium
     - Five equal input units, four switched at their sources, so V_PD is the
       same on both ranges.
     - function bench, settling after each RANGE change
     - OUT within 1 mV 3.6 to 3.8 us after H to L and 14 to 18 us after L to
       H; V_PD equal on both ranges within 0.1 mV (block_loop_amp)
   * - R6
     - RANGE L to H kicks VBP and can stop the reference.
     - medium
     - Load-unit gates stay on VBP and are switched at their sources; start-up
       leg acts whenever the core current is low.
     - function bench, reference current after each change; block_bias_ref
       restart
     - reference 1.000, 0.808 and 1.309 uA after both changes (tt,
       slow_cold, fast_hot); restart within 1 us of a forced stop
   * - R7
     - Overshoot at the range bottoms is measured on a 2 to 3 mV step.
     - medium
     - MAX, MIN and AVG measures only, 200 us edges at 1 nA and 20 us
       elsewhere, settled level from the last 20%, step printed, reltol 1e-5
       and gear, and the same measures run on a Q = 1 second-order response.
     - rows overshoot_l_bottom, overshoot_h_bottom
     - Q = 1 check reads 16.3% in every run; steps of 3.2 to 3.5 mV
   * - R8
     - The startup row passes a dead or stuck reference.
     - medium
     - settle_us is printed only when the final reference is within 10% of
       1.00 uA scaled by Ut/R (R from a res_high_po strip in the bench) and
       the leg carries below 0.3 uA.
     - row startup; planted fault startup_leg_open
     - 14.7 to 19.2 us; the fault fails the row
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
     - None. With the compensation of R11 the stretch is given up.
     - row bandwidth_stretch
     - 35.8 to 44.2 kHz, not met (stretch)
   * - R11
     - The kit's short-channel gain puts A at 30; stability_h 35.1 deg at
       slow_cold in the first circuit.
     - high
     - 0.69 pF MIM capacitor from VG to PD in the feedback cell. It costs
       bandwidth at 10 nA (binding row kept with a margin of 1.8).
     - rows stability_h, bandwidth, overshoot_h_top
     - 53.3 deg, 35.8 kHz, 14.6% at their worst corners
   * - R12
     - Power-up at 1 nA leaves the photodiode node 42 to 64 mV above its
       hold point; OUT needs 390 to 550 us, seconds in the dark.
     - medium
     - None in this revision. Candidate: a discharge path for PD enabled while
       VG is near ground, leaking well below 20 pA when off.
     - ``make powerup``
     - not fixed; the function bench powers up at 100 nA
