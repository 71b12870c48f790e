scarlet_cone design notes
=========================

These notes keep the measurements that the budgets rest on and every design
failure met on the way, with its cause and fix. Each figure names the command
that made it and says whether it comes from the schematic or from the
extracted layouts of loop_amp and feedback. ``make char``, ``make blocks`` and
``make powerup`` repeat the device and block runs at every corner.

Device measurements
-------------------

Feedback transistor law
~~~~~~~~~~~~~~~~~~~~~~~

Mfb_L (nfet_01v8, W=7 L=1.7) with its source held at 0.5 V, within 0.1 V of
the hold point at every corner, and its drain on VDD.
Command: ``signoff sim signoff/scarlet_cone.toml char_feedback --corner tt``.

========================  ======  =========  ========
Figure                    tt      slow_cold  fast_hot
========================  ======  =========  ========
n, 1 to 10 nA             1.38    1.38       1.38
n, 10 to 100 nA           1.45    1.46       1.44
gm/g_s at 10 nA (kappa)   0.826   0.829      0.822
g_s*Ut/I at 10 nA         0.861   0.855      0.869
V_GS at 1 nA (V)          0.40    0.46       0.32
========================  ======  =========  ========

At tt the best fit of V_G against ln(I) from 1 to 100 nA has a slope of 84.1
mV/decade, and no point lies more than 1.67 mV from it.

The plan took n = 1.28 to 1.36 and g_s = I/(1.28*Ut). The kit gives a larger
n, which rises slowly with current, and g_s = I/(1.16*Ut). We widened W/L from
the first 2.5 to 4.1 at the same 12 um2. That moved the device's own log error
only from 2.0 to 1.7 mV, so the rise of n with current is mostly the model's
subthreshold law and not moderate inversion.

Feedback transistor noise (review finding R4)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Mfb_L at 10 nA with its source at 0.5 V, drain current noise against 2qI.
Command: ``signoff sim signoff/scarlet_cone.toml char_noise --corner tt``.

====================================  ======  =========  ========
Figure                                tt      slow_cold  fast_hot
====================================  ======  =========  ========
S_id/2qI at 100 kHz (thermal)         2.02    1.99       2.05
S_id/2qI at 10 kHz                    2.22    2.21       2.22
S_id/2qI at 1 kHz                     3.57    3.71       3.41
flicker at 10 Hz, over 2qI            76      84         66
device alone, 10 Hz to 10 kHz (%)     0.097   0.098      0.096
====================================  ======  =========  ========

The thermal part is twice 2qI, inside the review's 1.6 to 3.5. The device alone
exceeds the 0.08% noise stretch, so that row is out of reach with this device
in this kit's model.

nfet_01v8 flicker per unit area
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From the same run, the gate-referred flicker density of Mfb_L at 10 Hz is
3.2e-12 V^2/Hz (tt) for 11.9 um2, which is K = S_vg*f*W*L = 3.8e-10 V^2 um2
(3.5e-10 at slow_cold, 4.3e-10 at fast_hot). The loop amplifier's block run
found that its short input units follow W more than W*L, so this figure serves
long devices only.

Isolated-body follower gain (review finding R1)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

nfet_01v8_lvt, eight fingers of W=10 L=0.5 at 5 uA, body on OUT, into 2 pF.
Command: ``signoff sim signoff/scarlet_cone.toml block_follower --corner tt``.
The gain is 0.986 at every corner and gm/Id is 25.0, 27.3 and 21.9 /V at tt,
slow_cold and fast_hot. The plan assumed 0.96.

Poly resistor noise
~~~~~~~~~~~~~~~~~~~

The reference's res_high_po strips make thermal noise in ngspice. In the noise
bench (``signoff sim signoff/scarlet_cone.toml noise --corner tt``, file
contributions.txt of the run) each strip shows a thermal term and no flicker
term. A block-level .noise run of one strip (w=0.69 l=37, about 18 kohm) gave
1.637 uV rms over 1 to 10 kHz against 1.638 uV from 4kTR. That run was made in
a scratch folder and is not a committed bench.

Budgets after the measurements
------------------------------

- Slope. With n_fb near 1.42 and a follower gain of 0.986 the slope is 72.8
  mV/decade at slow_cold and 90.3 at fast_hot (plan 62.7 and 85). Both ends
  keep more than 17 mV/decade of margin.
- Noise. The feedback transistor takes 0.097% with its flicker included, where
  the plan gave it 0.10% thermal and 0.06% flicker. The rest of the budget was
  moved to the amplifier. The noise bench splits the total by block (share of
  the output noise power, tt): Mfb_L 0.097%, loop_amp 0.065%, bias_ref 0.043%
  (nearly all of it the VBN diode's flicker), follower and sink 0.018%, total
  0.126%. At slow_cold the amplifier rises to 0.073% and the total to 0.133%.
- Input pole. g_s is 10% larger than the plan assumed, so tau_in is 10%
  shorter.
- Loop amplifier gain. It is near 30, not 12 to 16 (see below), and the
  compensation capacitor takes its place in the stability budget.
- Supply. 19.0 uA on range H at 1 uA (bias_ref 3.1 uA, loop_amp 9.9 uA,
  follower 5.0 uA, photocurrent 1 uA).

Design failures
---------------

Loop amplifier gain twice the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. The plan asked for A = 12 to 16 with long load units, to hold the phase
margin at the top of range H. In this kit an nfet_01v8 at 2 uA has gm/gds of 30
to 35 even at L = 0.15, and the input units were sized W = 40 for flicker, so
A came out at 30 (31.7 at slow_cold, 38.6 at the top of the VG swing). Narrow
units in moderate inversion reach 16 to 21 but give 60 to 190 uV of input
noise, and a load with lower output resistance is a load whose current follows
V_SD. The first whole circuit gave stability_h of 41.7 deg at tt and 35.1 deg
at slow_cold (run: ``signoff sim signoff/scarlet_cone.toml stability`` on the
first cut).

Attempts, stability_h at tt and slow_cold:

1. Input unit drain junctions cut to those of a four-finger layout: 42.7 deg
   at tt.
   An ideal -200 fF on VG gave 46.6 deg at tt, so VG capacitance alone cannot
   recover the margin.
2. Mfb_H units at L = 0.5 to cut their gate area: 37.9 and 31.4 deg. Worse,
   because Mfb_H's own gate-source capacitance feeds VG forward to the
   photodiode node and was helping.
3. A capacitor from VG to the photodiode node, which adds a zero at
   kappa*g_s/C in the feedback path: 0.5 pF gave 56.0 and 50.7 deg, 0.69 pF
   gave 59.9 and 54.7 deg, 1 pF gave 65.3 and 60.3 deg.

Fix. A 0.69 pF MIM capacitor (18.5 x 18.5 um) from VG to PD in the feedback
cell. stability_h is now 58.5 deg at tt and 53.3 deg at slow_cold. The same
zero sets a pole of the signal path at kappa*g_s/C, so the bandwidth at 10 nA
fell from 81 to 150 kHz to 36 to 44 kHz. The binding 20 kHz row keeps a margin
of 1.8, and the 60 kHz stretch row, which the plan already expected to miss, is
now missed. The amplifier gain window of the review is not met and is replaced
by this capacitor. The next section moves it off range L.

Phase margin against overshoot (review finding R3). At slow_cold, 1 uA, range
H the margin is 53.3 deg. A two-pole loop with that margin has a damping near
0.53 and a step overshoot near 14%, and overshoot_h_top measured 14.6% at the
same corner.

Lead capacitor on range L, and charge pushed through PD by a range change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. With C_c on VG, range L saw the same pole at kappa*g_s/C_c and its
bandwidth at 10 nA was 33 to 49 kHz over five corners, short of the 60 kHz
stretch (review finding R13). Moving C_c's top plate onto Mfb_H's gate met the
stretch but swung the plate by VG at every range change, and OUT took 57 to 89
us to settle at 10 nA (R18, R19).

We gave C_c's top plate a node of its own, CC_TOP, joined to Mfb_H's gate by a
PMOS switch on range H and held near VG's DC level on range L. The attempts
below were run with a scratch bench that changes RANGE once, 200 us after
power-up, at 10 nA (not committed; the function bench now makes the same
changes). Figures are the settling of OUT within 1 mV after the change and the
rise of PD above its hold point, at tt, slow_cold and fast_hot, schematic.

1. CC_TOP held by two PMOS with gate and well on their middle node, idle gates
   at VSS: L to H 21 to 28 us, H to L 48 to 59 us with PD 48 to 52 mV above
   its hold point, as in the trial with an ideal hold.
2. The same with Mfb_L's idle gate held at PD instead of VSS, so that joining
   it to VG takes less charge: H to L 60 us, PD 54 mV above. Worse. The probe
   of VG showed why. VG rose to 1.33 V within 50 ns of RANGE falling, before
   any gate charge could matter. The eight range H load units were switched at
   their sources, and each kept emptying its source node (mostly its own 0.18
   pF of gate-source capacitance) into VG after its switch opened, while the
   input units it balanced were already cut. An ideal RC that held the input
   switches on for 0.5 us longer brought H to L down to 8 to 11 us, which
   confirmed it.
3. Load units switched at their drains (loop_amp). Their gates stay on VBP and
   their sources on VDD, so nothing stored reaches VG. H to L 2.6 to 10.8 us
   with PD 2.2 to 3.4 mV above; L to H 21 to 28 us with PD 10 to 12 mV above,
   because CC_TOP had not yet come up from where power-up left it (0.69 V
   against 0.95 V on VG at tt) and rose with Mfb_H's gate.
4. CC_TOP held by two diode-connected PMOS in antiparallel with their wells on
   CC_TOP, which conduct much harder once CC_TOP is a few hundred mV off: L to
   H 8 to 21 us, H to L 3.6 to 10.8 us. This is the circuit kept.
5. Tried and not kept: Mfb_H's idle gate held at PD (H to L 18 to 19 us with PD
   8 to 11 mV above, because Mfb_H's gate charge then goes into PD), load
   switches turned on 20 ns after the input switches, and C_c's switch closed
   20 ns after Mfb_H's gate (no change in either).

The first cut of a sequencer, with current-starved delays that held the input
units on for a few hundred ns after the loads on a change to range L, gave 11
us for H to L but worse L to H figures and was dropped with attempt 3.

Result, with loop_amp and feedback extracted (``signoff run
signoff/scarlet_cone.toml``, function bench): after L to H at 10 nA OUT settles
in 1.1 to 24.2 us, after H to L at 10 nA in 4.0 to 10.1 us, and at 100 nA in
1.7 to 3.1 us both ways, at the five corners. PD never leaves its hold point by
more than 13.5 mV. The bandwidth at 10 nA on range L is 74.9 to 143.7 kHz, so
the stretch is met, and stability_h is 54.8 deg at slow_cold.

CC_TOP hold
~~~~~~~~~~~

The hold's conductance near zero bias is 2.2 to 13.6 pS over the five corners
(block_feedback, ``hold_ps``, extracted), far below the 0.1 nS at which it
would start to feed VG to PD on range L (kappa*g_s is 28 nS at 1 nA). Its
resting level is not VG, though. In ngspice every junction carries GMIN (1 pS),
and the drain junction of C_c's switch, in the VDD well, pulls CC_TOP up
against the hold, so CC_TOP rests 170 to 330 mV above VG (``hold_offset_mv``).
A silicon junction of that size leaks far less at 27 C, so the simulated
offset is an upper bound. The offset is on the safe side. A change to range H
then pulls PD down, which Mfb_H answers at once, instead of pushing it up,
which only the photocurrent could undo. ``make rangeheld`` changes to range H
at 10 nA after half a second on range L, when CC_TOP has come close to its
resting level, and its figures are under "Runs outside CI" below.

Layout and extraction
~~~~~~~~~~~~~~~~~~~~~

loop_amp's own capacitance on VG, taken from its output pole with 0.3 and 0.6
pF loads (block_loop_amp, ``cvg_l_ff``, tt), is 125 fF on the schematic and
184 fF extracted on range L (240 fF on range H). Of the 59 fF added, 32 fF is
between VG and the input units' sources, where the drain and source strips of
each 10 um finger run side by side. Review finding R21 allowed about 27% more
capacitance on the whole of VG. With both blocks extracted stability_l is 49.5
deg at slow_cold against 51.7 deg on the schematic, still 4.5 deg above the
limit.

The input units have four 10 um fingers with two shared inner drains (R21), which
also cut their drain junction on VG and raised stability_l at slow_cold from
49.4 to 51.7 deg on the schematic. feedback adds 8.7 fF of wiring on VG, 33 fF
on Mfb_H's gate and 39 fF on CC_TOP, of which 31 fF is the MIM capacitor's own
fringe, which Magic extracts beside the device.

Photodiode node stranded after power-up at low light (R12, R20)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. Until the reference starts, the photocurrent pulls PD below 0 V. Then
the start-up leg pulls VBP low and every load unit drives VG to the supply, so
the feedback transistor charges the photodiode node past its hold point before
the amplifier can bring VG back. The amplifier then holds VG near ground, and
only the photocurrent can discharge the node. In the dark (20 pA at 70 C) this
takes seconds.

A sink that turns off at a fixed VG cannot fix it in time. Between 0.3 and
0.9 V the amplifier's large-signal gain is about 20, so at tt and 1 nA VG
reaches 0.3 V only when PD is still 25 to 30 mV above its hold point, and the
photocurrent needs more than 300 us for the rest. A fixed level much closer to
the operating range is not possible either. VG sits at 0.50 V on range H in
the dark at fast_hot and at 1.0 V at 1 nA on range L at slow_cold. VG levels at
given photocurrents in this section come from a scratch operating-point run of
the whole circuit.

Fix. The new leaf cell pd_sink, in scarlet_cone_core, holds a current sink on
PD under a latch. No drawn block changed.

- The sink is a VBN mirror (nfet_01v8, W=1 L=4) with its gate switched between
  VBN and VSS, so no switch carries photocurrent. It draws 140 to 280 nA,
  about ten times the first plan, so that the loop on range H can lift VG
  past the release level.
- The latch sets when VG stays below the set level for 2 to 4 us. The delay
  keeps it from setting on the short dips of VG at range changes (down to
  0.34 V for less than 300 ns after a change to range L at 10 nA at fast_hot,
  in a scratch run of the function bench).
- Once set, the sense device's source sits on a diode, and the latch releases
  only when VG reaches a level that follows the amplifier's trip voltage plus
  the feedback transistor's gate voltage. At every corner this level is within
  -10 to +36 mV of VG at 1 nA on range L.
- While the sink is on, the loop lifts VG until the feedback transistor
  carries the photocurrent plus the sink current. On range H at 10 nA that is
  about 50 mV above the release level at slow_cold, the closest corner, and
  more elsewhere. After release PD is at or just below its hold point, so the
  feedback transistor finishes the recovery.
- The sense gate adds about 2 fF to VG, and we booked 3 fF for its route.

Block figures, with PD held at 0.54 V, the top of its hold range (``signoff
sim signoff/scarlet_cone.toml block_pd_sink --corner C``, schematic):

==========  =========  ======  ==========  ======  =========
Corner      Sink (nA)  Set     Release     Delay   Leak (pA)
==========  =========  ======  ==========  ======  =========
tt          190        0.385   0.888       2.7 us  0.58
slow_cold   138        0.447   1.032       2.7 us  0.54
slow_hot    169        0.367   0.831       3.9 us  0.97
fast_cold   230        0.381   0.873       2.2 us  0.55
fast_hot    277        0.311   0.711       2.5 us  1.47
==========  =========  ======  ==========  ======  =========

Set and release are VG levels in V. The leak is that of the sink when off,
with VG at 0.5 V. At fast_hot it is below the 2 pA limit, and about 0.54 pA of
it is ngspice's GMIN across the sink's drain junction.

Power-up with loop_amp and feedback extracted (``make powerup``). Figures are
PD's peak above its hold point and the last time OUT is more than 1 mV from its
final value, from the start of the 20 us ramp, at 1 nA on range L and 10 nA on
range H. "Before" is the same run with pd_sink left out of the core.

==========  ==============  ==============  ==============  ==============
Corner      1 nA L before   1 nA L after    10 nA H before  10 nA H after
==========  ==============  ==============  ==============  ==============
tt          73 mV, 651 us   78 mV, 67 us    158 mV, 218 us  95 mV, 40 us
slow_cold   81 mV, 760 us   90 mV, 66 us    250 mV, 326 us  276 mV, 60 us
slow_hot    93 mV, 885 us   102 mV, 80 us   231 mV, 301 us  238 mV, 59 us
fast_cold   not settled     147 mV, 68 us   201 mV, 269 us  147 mV, 38 us
fast_hot    not settled     121 mV, 92 us   231 mV, 298 us  217 mV, 45 us
==========  ==============  ==============  ==============  ==============

OUT is within 1 mV at most 92 us after the start of the ramp, against the 150
us required. The peak is set by the first charge of PD, before the amplifier
is biased. The sink cannot reduce it, and it moves by tens of mV either way
with the timing of the reference's start.

The function bench now powers up at 1 nA and walks the decades up. With the
new history of CC_TOP, OUT settles within 1 mV in 15.9 to 29.2 us after the
change to range H at 10 nA (1.1 to 24.2 us before). The same profile without
pd_sink gave 27.3 us at tt and 17.8 us at fast_hot in a scratch run, so the
change comes from the history and not from the sink. In a scratch run in the
dark at tt, slow_cold and fast_hot the latch released 20 to 46 us after the
start of the ramp on both ranges. A scratch run of the power-up bench at the
supply crossings (ff at 1.62 V and ss at 1.98 V, at 0 C and 70 C) gave 45 to
103 us.

Whole sign-off (``signoff run signoff/scarlet_cone.toml``), worst corner
before and after the sink:

================  ================  ================
Row               Before            After
================  ================  ================
function          70.87 mV (sc)     70.97 mV (sc)
stability_l       49.49 deg (sc)    49.22 deg (sc)
stability_h       54.84 deg (sc)    54.76 deg (sc)
overshoot_l_top   20.28 % (sc)      20.54 % (sc)
noise             0.1323 % (sc)     0.1323 % (sc)
supply_current    19.07 uA (tt)     19.10 uA (tt)
startup           19.30 us (sc)     19.32 us (sc)
bandwidth         74.88 kHz (fh)    74.92 kHz (fh)
================  ================  ================

Here sc is slow_cold and fh is fast_hot. The supply current rises by the sense
current of about 20 nA, and stability_l loses 0.27 deg to the extra load on VG.
Every row is still met, and the planted start-up fault still fails its row.

Well diode leakage in ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. The kit's pw2dn and ps2dn diode subcircuits carry rs = 900e-12 ohm,
which ngspice divides by the area in um2. A 195 um2 p-well diode then hangs on
OUT through about 2e11 S, and round-off made it leak microamps: the follower
ran at 8.1 uA instead of 5 uA with a gain of 1.045 at tt.

Fix. The p-well to deep n-well diode takes area = 1e-6 and its bottom area is
folded into the perimeter term (0.91 um per um2), which matches the junction
capacitance within 1% at 1.35 V of reverse bias. The deep n-well to substrate
diode keeps its true area because both of its ends are rails.

Smaller ones
~~~~~~~~~~~~

- Load switches of W = 1 at the sources dropped enough to pull the load
  current 6% below the diode's. The switches are now at the drains, where the
  load unit is a current source and their drop does not matter, and W = 2.
- The beta multiplier's pair runs in moderate inversion with its bodies on VSS,
  so I*R is 73 mV, 1.36 times Ut*ln 8. The resistor was trimmed to 73 kohm for
  1.00 uA at tt, and the corners still follow Ut/R (0.81x and 1.31x).
- The first overshoot bench stepped at 5 ns over 600 us and ran for minutes.
  Its step is now a 4000th of the edge window.
- The first noise bench took the square root of ngspice's integrated noise,
  which is already rms unless ``sqrnoise`` is set. It sets ``sqrnoise`` now and
  prints the contributions as powers.
- The follower's sink and the VBN diode give 0.042% in the follower's block
  run, against a 0.04% share. Nearly all of it is the single VBN diode unit in
  bias_ref, which the whole-circuit noise bench books under bias_ref.
- The loop amplifier's input noise is about 10% over its share (20 uV weighted
  against 17 uV). W = 60 would meet it but adds 80 fF on VG, so W = 40 was
  kept. The noise row still holds at every corner.

Model bench
~~~~~~~~~~~

The model bench (tools/model_bench.tcl, row model_agreement) runs the blocks
at the corner it is given, fits every parameter of models/scarlet_cone.va from
those runs, and compares the model with the whole circuit over both range
sweeps. Three of its first versions failed.

- The first DC deck held VG at each swept value by a servo on PD with a gain
  of 100 around the amplifier. Newton needed about 0.2 s a point, and 2,680
  points took 9 minutes at slow_cold. The amplifier is now swept open loop
  from PD, coarsely and then in 0.25 mV steps over the 41 mV where VG lies
  between 0.3 V and VDD - 0.2 V, and the feedback block's source is held at
  that run's trip voltage plus offsets of -40 to +40 mV. The whole bench takes
  about 35 s a corner.
- The small-signal deck first gave all its amplifier copies one bias_ref.
  The copy whose VG swung 30 V per volt of input coupled through the load
  units' gate capacitance into VBP and into every other copy, and VG's
  capacitance came out negative. Every copy now has its own bias_ref.
- With those two mended, the model's DC error was 0.25 mV at tt, but its
  bandwidth at 10 nA on range L was 143 kHz against 117 kHz on the
  transistors. The input units' gate-drain capacitance (59 fF on range L)
  was measured with VG held, so the model missed its Miller share at PD, about
  1.8 pF. It is now taken from the input admittance with VG held and with VG
  free, and is added to the model's VG-to-PD capacitance. The model then gave
  117.9 kHz against 117.2 kHz, and at the other range ends 1.34 against 1.38
  MHz (100 nA, L), 3.82 against 3.70 MHz (1 uA, H) and 35.5 against 37.1 kHz
  (10 nA, H), with peaking within 0.5 dB. These comparisons were a one-off
  .ac deck in the tt run folder of ``signoff sim signoff/scarlet_cone.toml
  model --corner tt``.
- At the top of range H the model still peaks more than the transistors
  (0.82 against 0.34 dB at 1 uA, tt, from ``make datasheet``), and its 10%
  step overshoots 13.3% against 9.8%. VG's capacitance on range H falls with
  frequency, because the load units' drain capacitance sits behind their
  drain switches: 724 fF at 100 kHz and 578 fF at 1 MHz. Taking every
  capacitance at 1 MHz brought the peaking to 0.64 dB but raised the model's
  bandwidth at 1 uA from 3.2% to 6% above the transistors', so the 100 kHz
  figures were kept. One capacitor on VG cannot follow both, and the row that
  judges the model (DC agreement) is not affected. The datasheet quotes the
  transistors' overshoot at the top of range H.

range_sense
-----------

range_sense compares the replicas' current on SENSE with a reference taken
from VBN_SENSE and gives ABOVE. VBN_SENSE and VBP_SENSE are bias_ref's copies
of VBN and VBP for range_sense alone (see OUT kicked by the edges of ABOVE).
The replica current, I_ph/6 on either range, flows from VDD through two
diode-connected pfet_01v8_lvt units (W=4 L=16) and is mirrored by four more
units (k = 2) onto the node compare. A stack of 21 nfet_01v8 units (W=1.5
L=11.75) with their gates on VBN_SENSE pulls compare down, the bottom ten on
range L and all 21 on range H. While ABOVE is low the bottom unit (range L) or
the bottom two (range H) are shorted, so as ABOVE rises a tenth of the
reference leaves and compare goes to the rail. A Schmitt inverter with both
stacks starved (about 140 nA from VBP_SENSE and 60 nA from VBN_SENSE at tt)
and a plain inverter give ABOVE, which drives a kit buffer over 20 fF.

A stack divides its unit's current in any inversion level, so the range
references keep their ratios over the corners (10 to 9 units within 0.1% and
25 to 9 within 0.7% at every corner in a scratch deck). The unit's width was
chosen from scratch runs of stacks of ten against bias_ref's VBN diode, which
were not committed. Relative to tt, W=1 L=6.67 moved by -11 to +11% over the
corners, W=1.5 L=10 by -6 to +6% and W=4 L=20 by -6 to +5% at four times the
area.

Results on the schematic, with loop_amp and feedback also from their
schematics (``signoff sim signoff/scarlet_cone.toml range_threshold --corner C
--schematic --samples 0``). Thresholds are the photocurrents at which ABOVE
rises on range L and falls on range H, found in 0.1% steps. The supply current
is the worst static value of every sweep, the sense diode's current included.
V_DS is that of Mrep_L at 100 nA on range L and of Mrep_H at 1 uA on range H.
The share change is the largest change of the replica's share of its feedback
pair's current from its value at the bottom of the range. The delays follow a
step of the light from 20% on one side of each threshold to 20% on the other.

==========  =======  =======  ======  ======  ======  ===========  ===========
Corner      L to H   H to L   Supply  V_DS L  V_DS H  Share L / H  Delay up /
            (nA)     (nA)     (uA)    (V)     (V)     (%)          down (us)
==========  =======  =======  ======  ======  ======  ===========  ===========
tt          50.3     18.2     0.161   0.92    0.77    3.7 / 3.5    46.2 / 31.1
slow_cold   45.7     15.2     0.155   0.56    0.41    2.9 / 3.8    53.7 / 35.7
slow_hot    49.1     16.6     0.161   0.76    0.59    6.1 / 3.4    55.3 / 35.4
fast_cold   53.3     20.9     0.163   1.14    0.99    2.0 / 3.4    38.2 / 26.6
fast_hot    57.9     22.5     0.190   1.33    1.16    4.9 / 3.2    41.0 / 27.0
==========  =======  =======  ======  ======  ======  ===========  ===========

The thresholds lie inside the aims of 35 to 75 nA and 12 to 27 nA. The supply
current is at most 0.19 uA against 2.5 uA, and most of it is the replica
current itself at 1 uA on range H.

ABOVE changed exactly once after every step. Over 30 mismatch samples at tt
(``--samples 30``) the L to H threshold lies between 39.7 and 54.6 nA, with
sigma over mean 7.0% (3 sigma 21%), and the H to L threshold between 16.1 and
20.0 nA, with 4.5% (13.6%). The delays stay within 44.6 to 48.8 us and 29.6 to
33.6 us, and the supply current below 0.17 uA. Mrep_L's share alone varies by
8% (sigma over mean), so range L's spread comes mostly from feedback.

With range_sense in the circuit, ``signoff sim signoff/scarlet_cone.toml
dc_sweep --corner slow_cold --schematic --samples 0 --at range_h=1`` gives
conformity_h of 1.53 mV and a slope of 72.7 mV/decade. The benches supply and
function at tt (same command, ``--schematic``) give 19.10 uA and 77.6 to 81.9
mV per decade.

DC sweeps that restart inside the hysteresis band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. The first bench swept the light by DC in 0.1% steps. Newton failed at
most points, even in a sweep of a source that changed nothing in the circuit,
and ngspice then solves the point again from its initial junction voltages
with gmin and source stepping. Inside the hysteresis band such a restart can
land in either state of ABOVE, and the first sweep on range L changed ABOVE
103 times. Scratch runs of range_sense alone traced most failures to the
Schmitt's feedback devices, which returned to the rails. Without the pfet one,
a sweep of range_sense alone converged at every point.

Fix. The feedback devices return to the starved nodes, top_p and bottom_n,
which bounds their current as well. The failures became fewer but did not end,
so the bench finds each threshold with a transient staircase, which keeps the
state. A coarse pass in 2% steps of 100 us brackets the flip, and a fine pass
in 0.1% steps of 200 us resolves it, starting 20% away from the bracket, where
ABOVE has only one state.

Range L threshold 18% high against range H
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. With ten units on range L (nine while ABOVE is low) and 25 on range H,
the first cut gave 58.8 nA and 17.9 nA at tt, a ratio of 3.28 against 2.78.
Mrep_L (1.4/1.7) carries 0.135 of its pair's current at tt instead of 1/6,
while the two Mrep_H units carry 0.160. The narrow replica conducts less per
unit of width than Mfb_L.

Fix. The stack became 21 units of L = 11.75, with range L on the bottom ten,
which gave 50.3 and 18.2 nA at tt. The L threshold still carries Mrep_L's
share over the corners, 0.121 at slow_cold against 0.149 at fast_cold.

Supply current spikes in the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. The first two mismatch runs reported up to 17 uA in three or four of
the 30 samples. In one, a DC point of the range L sweep had come to rest at the Schmitt's
unstable balance, with its output between the rails and the output inverter
conducting. In the others, the hold that ended the staircase step at the flip
caught the output inverter while it switched.

Fix. The bench leaves out of the static supply current the 20 us about the
flip and every DC point where the Schmitt's output is not within 10% of a
rail, and counts the points left out. It also runs with gear integration,
because a scratch run with trapezoidal integration rang on ABOVE for 30 us
after the flip. The third mismatch run gave at most 0.17 uA.

Replica share over the range (aims not met)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The aim is that each replica's share of the photocurrent stays within 2% of
its value at the bottom of its range. The first bench took the share from the
devices of feedback, which signoff renumbers in an extracted netlist, so it
ran on the schematic only. range_threshold now reads the replica current in
the sense diode and divides it by the photocurrent and the dark current. At tt
the two ways agree at 100 nA, and at 1 nA the diode reads a share 4% higher
(0.140 against 0.135), so the first way gave larger changes on range L. The
figures below use the new way, with feedback extracted.

Cause. The sense diode's V_SG rises with the current, so SENSE falls by 0.26
V over range H at tt, and Mrep_H's drain-induced barrier lowering (about 13%
per volt at L = 1.7) turns this into the share change. A diode in weak
inversion moves by at least n*Ut*ln(100), about 0.17 V, over two decades. On
range L, Mrep_L (1.4 um) sits in another model bin than the 7 um Mfb_L and has
another subthreshold slope, and the diode's movement cancels part of that.

Attempts, share change on range L / range H in percent:

======================================  ==========  ==========  ====================
Design                                  tt          slow_cold   worst corner
======================================  ==========  ==========  ====================
one 7/1.7 Mfb_L, diode (this revision)  1.4 / 3.8   1.0 / 4.1   3.0 / 4.1 (fh, sc)
five 1.4/1.7 Mfb_L units, diode         2.9 / 3.5   3.2 / 3.8   3.2 (sc)
four 1.75/1.7 Mfb_L units, diode        1.0 / 3.5   1.8 / 3.8   1.8 / 3.8 (sc)
SENSE held by a regulated cascode,      7.6 / 0.54  6.8 / 0.45  10.1 / 0.65 (sh, fc)
one 7/1.7 Mfb_L
SENSE held, five 1.4/1.7 units          \-          3.2 / 0.27  (slow_cold only)
======================================  ==========  ==========  ====================

Every row but the first comes from the schematic. The second to fourth rows
read the share from the devices of feedback, the first way, and the last one
through the cascode. Read through the cascode, the fourth design gave 2.6% on
range L at slow_cold. The regulated cascode holds SENSE at the gate voltage of a
stack of thick-oxide devices through a native nfet, with a loop of a few nA
compensated by 2 pF of MIM. It meets range H, but range L then keeps the
slope difference of the two widths, and five equal units with SENSE held
still moved 3.2% at slow_cold. The four-unit build met range L on the
schematic only because its slope difference cancels the diode's movement,
with 0.2% of margin at the cold corners and 2.9% in the worst of 30
mismatch samples. None of these was taken, because none meets both ranges
and each would change a drawn block or add thick-oxide devices to range_sense
for a figure that only moves the thresholds.

Status. share_change_l and share_change_h are aims, printed by signoff and
listed in signoff/pending with their best figures. The thresholds stay inside
their aims at every corner, because the comparison is made at one current on
each range.

range_ctrl and automatic ranging
--------------------------------

range_ctrl samples ABOVE, SINK_ON, range_in and auto_en through two flops
each, at 100 kHz. On range L eight high samples in a row move it to range H.
On range H it returns to range L only after ABOVE has been low for 1024 clocks,
and any high sample restarts that count. Both counts restart at every change.
In manual mode the count is held at zero and range follows range_in.

``signoff sim signoff/scarlet_cone.toml range_ctrl_tb`` compares every cycle
with the testbench's own reference model, through ramps, manual changes,
SINK_ON, resets, 160 random sequences and 100 and 120 Hz flicker of 30% and
50% about 50, 18 and 35 nA for 200 ms from either range: 476709 cycles and no
failure. With the planted fault (the release count kept on a high sample), 35
nA at 50% flicker changes range 3 times from range L and the bench counts
10439 failures.

The kit's OpenROAD flow (``make flow``, sky130hd, repaired at the ss 1.60 V
100 C and ff 1.95 V -40 C Liberty corners) gives 117 cells on a 63.3 x 63.3 um
die. The flow bench (``signoff sim signoff/scarlet_cone.toml
range_ctrl_flow``), with a 5% derate, reads setup slack of 7997.6 ns (slow)
and 7999.0 ns (fast), hold slack of 0.806 ns and 0.097 ns, and no DRC or
antenna violation. Icarus compares the bench's outputs bit by bit with ``!==``,
because ``$isunknown`` on a two-bit concatenation once returned true for two
zeros in this version.

The co-simulation bench auto_range runs the front end with loop_amp and
feedback extracted, range_ctrl's RTL in Icarus through d_cosim and its range
output through a sky130_fd_sc_hd__buf_2 as transistors.

Valid before OUT after the change down (R28)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. The plan gave every automatic change the 4-clock blank, taking them all
to happen above about 15 nA. The change down comes 10.24 ms after the light
fell below the range H threshold, wherever the light is by then. In auto_range
the light had reached 1 nA, where OUT needs about 100 us after a change to
range L, and at tt OUT was 69.9 mV from its settled course when valid rose.

Fix. The change down takes the 16-clock blank of reset and manual changes.
Only the change up, which happens above 30 nA, keeps 4 clocks. At tt OUT is
then within 0.27 mV when valid rises.

Thresholds read on a fast ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. The first auto_range deck let the light fall five decades a
millisecond. ABOVE follows the light by some 30 us, so the change down was
read at 12.2 nA at tt against the 18.2 nA that range_threshold finds, and at
9.7 nA at slow_cold, outside the 10 to 30 nA row.

Fix. The light moves one decade a millisecond through both thresholds and fast
elsewhere. The change down is then read at 13.5 to 20.4 nA and the change up
at 66.5 to 81.8 nA, where the up figure includes the 8-sample attack.

OUT kicked by the edges of ABOVE (R29)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. range_sense hung its 21 stack gates and the Schmitt's starved sources
on VBN and VBP, which also bias the follower's sink and the loop amplifier's
loads. When ABOVE switches, the shorted stack units and the Schmitt's inner
nodes jump, and their charge reached OUT through both lines. The largest kick
came as ABOVE rose on range L, 1.6 to 2.4 mV. ABOVE can switch while valid is
high, on range H between the two thresholds and whenever an LED pulse crosses
one, so an ADC sample could land on such a kick.

Fix. bias_ref has two more outputs, VBN_SENSE and VBP_SENSE, and only
range_sense is connected to them. Its existing devices are unchanged.

- Six pfet_01v8 units (W=8 L=4, as XMREF) in series on VBP carry a sixth of
  the reference into an nfet_01v8 diode stack of 4/4 units, the XMBN unit.
- A plain stack of equal units did not sit at VBN's level. In a scratch
  operating-point deck, four units in series fed by four pfet units sat 2.9 to
  6.1 mV above VBN over the corners, because of the body effect of the upper
  units, and above_kick then read both thresholds about 6% high at tt. The
  diode stack therefore has five positions in series with two units in the
  bottom one, 5.5 units of length against the copy's six. VBN_SENSE then lies
  within -1.7 to +1.1 mV of VBN (table below).
- The same nfet stack on VBN_SENSE mirrors the current into six pfet units in
  series as a diode, which gives VBP_SENSE within 0.5 mV of VBP.
- Each unit is a separate instance. The two legs draw 0.27 to 0.44 uA over the
  corners, and the supply bench reads 19.44 uA at tt against 19.10 uA before
  (``signoff sim signoff/scarlet_cone.toml supply --corner C --samples 0``).
- The copy stack puts six more 8/4 gates on VBP. The reference still starts
  in 17.3 us at tt and 19.7 us at slow_cold (``signoff sim
  signoff/scarlet_cone.toml startup --corner C --samples 0``), and the noise
  row is unchanged (0.124% at tt, 0.131% at slow_cold).

The bench above_kick finds each threshold itself, because the thresholds move
over the corners. The light rises from 35 to 75 nA on range L and falls from
30 to 12 nA on range H along exponential ramps of 1 ms and 2 ms. ABOVE's lag
grows in proportion to the ramp's rate, so the threshold is taken as twice the
slow ramp's figure less the fast one's, which lies within 0.9% of
range_threshold's staircase at every corner. The light then steps from 20%
short of that threshold to 20% past it and back, 400 us apart. OUT's course
is the exponential through OUT at 20, 15 and 10 us before the edge, extended
over the 20 us centred on the edge. Where those three values do not decay, it
is OUT's value 10 us before the edge. The kick is OUT's largest distance from
that course over the 20 us. A course held at OUT's value 10 us before the edge
read 0.046 mV at fast_hot as ABOVE fell on range H, and that was the step's
own settling (time constant about 3 us). With every window moved 50 us after
its edge, the bench read at most 0.0002 mV at fast_hot, so the course leaves no
offset of its own. The bench takes 24 to 26 s of CPU a corner.

Kick in mV, with loop_amp and feedback extracted and the other blocks from
their schematics (``signoff sim signoff/scarlet_cone.toml above_kick --corner
C --samples 0``). "Before" is the same bench on the revision before this
change. The VBN_SENSE column is VBN_SENSE minus VBN from ``signoff sim
signoff/scarlet_cone.toml block_bias_ref --corner C --samples 0``.

==========  ===========  ===========  ============  =============
Corner      Before, L    Before, H    After, worst  VBN_SENSE
            rise / fall  fall / rise  of the four   (mV)
==========  ===========  ===========  ============  =============
tt          2.14 / 0.75  0.69 / 1.15  0.0023        -0.41
slow_cold   1.60 / 0.69  0.60 / 0.83  0.0012        -1.00
slow_hot    1.93 / 0.68  0.68 / 1.01  0.0011        +1.11
fast_cold   2.29 / 0.78  0.67 / 1.35  0.0091        -1.68
fast_hot    2.39 / 0.71  0.64 / 1.44  0.0103        +0.72
==========  ===========  ===========  ============  =============

range_threshold before and after the change (``signoff sim
signoff/scarlet_cone.toml range_threshold --corner C --samples 0``, same
views). The supply current and the delays are those after the change. The
change lengthened the delay up by 2.0 to 2.9 us and moved the delay down by
-0.5 to +0.7 us.

==========  ===============  ===============  ======  ===========
Corner      L to H (nA),     H to L (nA),     Supply  Delay up /
            before / after   before / after   (uA)    down (us)
==========  ===============  ===============  ======  ===========
tt          50.3 / 50.0      18.2 / 18.1      0.161   48.2 / 31.6
slow_cold   45.7 / 45.0      15.2 / 14.9      0.155   57.0 / 36.7
slow_hot    49.1 / 49.9      16.6 / 16.9      0.161   57.4 / 35.2
fast_cold   53.3 / 51.9      20.9 / 20.4      0.163   41.2 / 27.7
fast_hot    57.9 / 58.4      22.5 / 22.7      0.189   42.8 / 26.7
==========  ===============  ===============  ======  ===========

ABOVE changes once after each step, and each replica keeps at least 0.41 V of
V_DS (slow_cold, range H). Over 30 mismatch samples at tt (``--samples 30``)
the thresholds' sigma over mean is 7.6% on range L and 3.5% on range H, against
8.33%. The legs add devices to the netlist ahead of range_sense, so every later
device draws a new mismatch sample. With the legs in bias_ref but range_sense
still on VBN and VBP, the same 30 samples gave 7.2% and 3.5%, so most of the
rise from the 6.2% of the previous revision's sign-off run comes from the new
draws. Over 30 samples of block_bias_ref
(``signoff sim signoff/scarlet_cone.toml block_bias_ref --corner tt --samples
30``) the sigma of VBN_SENSE is 1.94 mV against 1.89 mV for VBN.

Power-up after the change (``signoff sim signoff/scarlet_cone.toml powerup
--corner C --samples 0 --at iph=1e-9``, and ``--at iph=1e-8 --at range_h=1``):
OUT is within 1 mV 40.6 to 88.3 us after the start of the ramp at the five
corners. The peak of PD on range H at tt rose from 73 to 236 mV, and it
reached 303 mV at fast_cold. With the legs in bias_ref but range_sense still
on VBN and VBP the peak at tt was 72 mV, so the rise comes from the gate
capacitance that VBN and VBP no longer carry, which changes the timing of the
first charge of PD. pd_sink still clears it, and at tt OUT now settles in
49.9 us on range H against 78.5 us before.

SINK_ON and the latch node (R30)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. ngspice folds names to lower case, so pd_sink's internal node sink_on
and its port SINK_ON were one net. The output inverter XOUTP/XOUTN drove that
net in parallel with the latch's own inverter, and the logic's 20 fF route and
buffer loaded the latch.

Fix. The latch's node is latch_on, and SINK_ON is driven by XOUTP/XOUTN alone.
A script over every subcircuit in cells/ found no other pair of nets that
differ only in case. With this change alone, the power-up bench at tt gives
the figures of the previous revision within 0.2 us (OUT within 1 mV after
67.8 us at 1 nA on range L and 78.5 us at 10 nA on range H, PD's peak 63.7
and 72.6 mV). block_pd_sink at tt gives the same sink current, set and
release levels, set delay and leakage as before (190.4 nA, 0.385 V, 0.888 V,
2.69 us, 0.58 pA).

Supply rejection and bias-line noise
------------------------------------

Supply rejection
~~~~~~~~~~~~~~~~

The bench supply_rejection wires the blocks of scarlet_cone_core as the top
level does, wire loads included, but gives each block a supply of its own. At
10 nA on range L it applies 1 mV of ripple to every supply at once and divides
OUT's ripple by OUT's change for 1% of photocurrent at 10 Hz (343 uV at tt,
313 to 388 uV over the corners). The figure is the contrast that 1 mV of VDD
ripple imitates, in % per mV. The bench also gives the worst figure of a
sweep from 100 Hz to 1 MHz, the ripple of VG, VBN and the load units' V_SG,
and each block's share with the ripple on that block's supply alone.
``make psrr`` runs it at the five corners, with loop_amp and feedback
extracted and the other blocks from their schematics. It takes 2.8 to 4.4 s
of CPU a corner, signoff included.

The aim is at most 0.5% per mV at every frequency up to 1 MHz. Figures in %
per mV, before and after the changes below:

==========  ==============  ==============  ==============  ==============  ==========================
Corner      100 Hz          10 kHz          100 kHz         1 MHz           Worst (frequency)
==========  ==============  ==============  ==============  ==============  ==========================
tt          0.017 / 0.023   0.018 / 0.023   0.178 / 0.117   0.999 / 0.312   1.005 (892 kHz) / 0.312
slow_cold   0.021 / 0.032   0.022 / 0.031   0.262 / 0.159   1.270 / 0.390   1.348 (709 kHz) / 0.390
slow_hot    0.016 / 0.023   0.017 / 0.022   0.215 / 0.124   0.935 / 0.281   0.963 (795 kHz) / 0.281
fast_cold   0.018 / 0.024   0.018 / 0.024   0.142 / 0.105   0.956 / 0.313   0.956 (1 MHz) / 0.313
fast_hot    0.022 / 0.025   0.030 / 0.032   0.171 / 0.160   0.679 / 0.268   0.679 (1 MHz) / 0.268
==========  ==============  ==============  ==============  ==============  ==========================

The "after" figures are those of the design with the follower cascode below,
which the merged design leaves out; its figures are in the table of Margins
on range L (0.27 to 0.40% per mV at 1 MHz). After the changes every worst
figure lies at 1 MHz. Below 10 kHz the loop
holds VG and the ripple stays 15 times under the aim. The low-frequency
figure rose by a third, nearly all of it in the follower's share (0.034 to
0.040 at tt). Below the corner of the cascode's gate filter the drain still
follows VDD, and the follower now works at a lower V_DS.

Main paths. The ripple reaches OUT through VG once the loop gain falls above
100 kHz. At 1 MHz VG moved by 354 uV per mV at tt before (414 at slow_cold),
and the load units' V_SG by 31 uV (35). The block shares mostly cancel: at
slow_cold and 1 MHz bias_ref alone gives 15.2% per mV and loop_amp alone
16.7, but the two together only 2.43, because what counts is VDD less VBP.
pd_sink and range_sense also hang pfet gates on VBP, so their shares (0.77 and
0.55) oppose that pair. Scratch copies of the bench, not committed, held VBP
on the loop amplifier's supply with an ideal 100 pF. The worst figure fell to
0.46 at tt and 0.59 at slow_cold, and what was left at slow_cold, 1 MHz, came
from loop_amp's own supply (0.29), the follower's drain on VDD (0.22) and
feedback (0.13), with VBN held as well. Splitting the follower's supply pin
further put 0.22 on its drain and 0.02 on the deep n-well. VBN carried 21 to
26 uV per mV and hardly mattered.

Changes, in bias_ref and follower only:

- bias_ref runs its core on an internal node, mirror_gate, and VBP is taken
  from it through three res_high_po strips of W=0.35 L=50 (152 kohm at tt)
  with 3.2 pF of MIM (40 x 40 um) from VBP to VDD. XMCOPY's gate moved to VBP.
  The load units' V_SG now moves 10 to 11 uV per mV at 1 MHz.
- The start-up device XMSTART pulled VBP instead of the mirror gate. On the
  mirror gate startup at slow_cold went from 19.4 to 30.6 us. In the merged
  design it pulls the mirror gate again (Power-up with the filtered VBP).
- follower's drain goes through a cascode of two nfet_01v8_lvt fingers (W=10
  L=0.5) in a second isolated p-well, body on its source. Its gate sits on VDD
  through a pfet_01v8 in triode (W=0.42 L=20, about 0.7 Mohm) with 1.6 pF of
  nfet gate to VSS. The follower's share at 1 MHz fell from 0.22 to 0.015 at
  slow_cold. The follower keeps at least 0.43 V of V_DS at the top of the VG
  swing at slow_cold. The merged design leaves the cascode out (Margins on
  range L).

After the changes the shares at slow_cold and 1 MHz are 0.99 for bias_ref and
loop_amp together, 0.13 for feedback, 0.015 for follower, 0.40 for pd_sink and
0.30 for range_sense. VG moves 103 to 128 uV per mV at 1 MHz over the corners.

Attempts, worst figure in % per mV at slow_cold, from ``signoff sim
signoff/scarlet_cone.toml supply_rejection --corner slow_cold`` on scratch
copies of the tree (the first three rows from a scratch ngspice deck of the
same wiring):

=============================================  =======  =============
Design                                         Worst    Note
=============================================  =======  =============
1.8 pF from VBP to VDD, no resistor            0.88
follower cascode alone                         1.23
1.8 pF and the cascode                         0.78
150 kohm, 1.8 pF, cascode                      0.50
300 kohm, 1.8 pF, cascode                      0.43     noise +1.1%
75 kohm, 3.2 pF, cascode                       0.43
150 kohm, 3.2 pF, cascode                      0.38     kept (0.39)
150 kohm, 5.0 pF, cascode                      0.35     2500 um2 MIM
150 kohm, 3.2 pF, no cascode                   0.57
=============================================  =======  =============

The noise note is the resistor's share of the output noise power. A larger
resistor gives more filtering for the same capacitor, but its thermal noise
on VBP reaches the loop amplifier's input. At 152 kohm it takes 0.55% of the
output noise power at tt and 0.61% at slow_cold. The cascode is needed
because the loop amplifier's own share and feedback's leave too little room
for the follower's drain at slow_cold. What is left at 1 MHz lies in
loop_amp and feedback, which this work does not change.

Costs, from the same runs as the table below: stability_l loses 0.9 degree
at slow_cold (48.9 to 48.0), of which 0.75 comes from the cascode. The
follower's drain current flows through the cascode's 1/g_m, so the drain
moves against VG and the Miller effect on the follower's C_gd lands on VG.
The startup row rises from 14.9 to 19.4 us to 18.4 to 24.6 us. After a change
from range H to range L at 10 nA OUT now settles in 8.3 to 11.0 us instead of
2.2 to 9.2 us. A scratch run at tt with the old bias_ref and the new follower settled
in 2.2 us, so VBP's recovery through the filter after the load units switch
is the likely cause. The change from L to H at 10 nA takes 28.7 us at
slow_cold (28.0 before) against the 30 us allowed after a change of range.

Bias-line noise
~~~~~~~~~~~~~~~

The noise bench writes each device's share of the output noise power
(contributions.txt in the run folder). Before this work VBN's diode XMBN (W=4
L=4 at 1 uA) took 8.3% at tt and 9.1% at slow_cold, nearly all flicker. Its
gate noise sits on VBN and the follower's five sink units turn it into
current on OUT. The sink units took 1.7 to 1.8% more.

Attempts, noise row at tt and slow_cold in %, each with the VBP filter and the
cascode above in place (0.1247 and 0.1315 with them alone). Commands: ``signoff
sim signoff/scarlet_cone.toml noise --corner C`` and ``block_follower`` on
scratch copies of the tree.

==========================================  =======  =========  ==========================
VBN diode, sink units                       tt       slow_cold  Note
==========================================  =======  =========  ==========================
one W=8 L=8 device, W=4 L=4 units           0.1212   0.1276     follower 3.77 uA, dropped
one W=12 L=12 device, W=4 L=4 units         0.1204   0.1267     follower 3.67 uA, dropped
2 x 2 of the W=4 L=4 unit, W=4 L=4 units    0.1207   0.1269     follower 5.23 uA
3 x 3 of the unit, W=4 L=4 units            0.1200   0.1261
2 x 2 of the unit, 2 x 2 sink units         0.1197   0.1258     kept, follower 4.98 uA
3 x 3 of the unit, 2 x 2 sink units         0.1191   0.1251     follower 5.05 uA
2 x 2, 2 x 2, VBN through 300 kohm, 3.2 pF  0.1210   0.1273     dropped
2 x 2, 2 x 2, VBN through 1 Mohm, 3.2 pF    0.1237   0.1303     dropped
==========================================  =======  =========  ==========================

Follower currents are at tt (4.96 uA before), from block_follower for the
single devices and the kept design and from a scratch deck for the others. A single long device does not keep the
unit's threshold, so a W=8 L=8 diode lowered VBN by 15 mV and the follower's
current by a quarter. Stacks of the unit itself keep it within 4 mV. Two in
series and two in parallel have the unit's W/L at four times its area, and
the sink units built the same way keep the mirror ratio. The 3 x 3 diode
gains 0.0007% for five more units and a 1.2% ratio error, so it was not
taken.

An RC filter on VBN makes the noise worse. Below its corner the resistor adds
4kTR on VBN, and a filter of 4 pF leaves kT/C of 32 uV rms, where the diode
gave 12 uV at OUT (block_follower at tt). A corner low enough to remove the
diode's flicker in the band would need a time constant of tens of
milliseconds, far beyond what power-up allows.

Noise row in %, before and after, with each block's share of the output noise
power (loop_amp and feedback extracted):

==========  ===============  ===========  ===========  ===========  ===========
Corner      Noise            feedback     loop_amp     bias_ref     follower
==========  ===============  ===========  ===========  ===========  ===========
tt          0.1241 / 0.1197  58.4 / 62.8  27.0 / 29.1  12.5 / 7.3   2.0 / 0.8
slow_cold   0.1309 / 0.1258  54.0 / 58.5  30.2 / 32.7  13.6 / 8.0   2.2 / 0.9
slow_hot    0.1260 / 0.1223  55.9 / 59.3  29.8 / 31.6  12.6 / 8.4   1.8 / 0.8
fast_cold   0.1256 / 0.1208  57.6 / 62.2  28.1 / 30.4  12.2 / 6.6   2.1 / 0.9
fast_hot    0.1169 / 0.1133  63.9 / 68.2  23.0 / 24.5  11.3 / 6.6   1.8 / 0.8
==========  ===============  ===========  ===========  ===========  ===========

At slow_cold bias_ref's 8.0% is now the diode stack (2.5%), XMN1 (1.8%),
XMREF (1.2%), XMCOPY (1.0%), the VBP filter (0.6%) and the rest of the core.
The aim of 0.120% at every corner is met at tt only. The rest of the way lies
in the loop amplifier's input units.

Other figures
~~~~~~~~~~~~~

Every figure below comes from ``signoff sim signoff/scarlet_cone.toml BENCH
--corner C --samples 0`` (with ``--at iph=1e-9`` and with ``--at iph=1e-8 --at
range_h=1`` for powerup), loop_amp and feedback extracted, before / after.

=====================================  ===========  ===========  ===========  ===========  ===========
Figure                                 tt           slow_cold    slow_hot     fast_cold    fast_hot
=====================================  ===========  ===========  ===========  ===========  ===========
bandwidth (kHz)                        116.9/116.3  143.4/142.2  94.5/94.1    120.6/120.2  74.5/74.4
stability_l (deg)                      58.0/57.5    48.9/48.0    59.6/59.1    62.9/62.6    78.4/78.5
stability_h (deg)                      59.5/58.5    54.7/53.6    60.4/59.3    61.2/60.2    69.7/68.8
overshoot_l_top (%)                    12.9/13.0    20.7/21.2    11.8/11.9    9.2/9.2      0.8/0.6
overshoot_h_top (%)                    9.8/9.8      12.9/13.1    9.0/9.0      9.2/9.2      4.2/4.1
startup (us)                           17.0/21.5    19.4/24.6    18.8/24.1    15.5/19.2    14.9/18.4
powerup, 1 nA range L (us)             68.0/58.0    65.4/58.1    78.9/74.1    65.3/48.6    88.8/85.7
powerup, 10 nA range H (us)            78.5/42.5    83.7/46.8    90.9/50.8    90.9/39.3    84.7/42.0
range change L to H at 10 nA (us)      19.1/20.9    28.0/28.7    17.5/20.6    19.8/20.8    9.9/11.5
other three range changes, worst (us)  4.6/9.4      4.5/9.8      8.7/11.0     5.1/8.3      9.2/8.6
supply current (uA)                    19.10/19.10  15.57/15.57  18.53/18.53  20.93/20.93  24.81/24.82
=====================================  ===========  ===========  ===========  ===========  ===========

function stays within 70.5 to 92.6 mV per decade, and dc_sweep's slopes and
conformity move by less than 0.2 mV/decade and 0.02 mV. The bottom overshoot
rows stay below 1.3%. block_bias_ref still restarts after its forced stop
(5.3 us at tt instead of 0.9 us), and block_follower gives a gain of 0.985
(0.986 before) and 6.7 uV of sink and VBN noise at OUT instead of 13.5 uV. VBN
sits 2.9 mV higher at tt. pd_sink's current rises from 190 to 200 nA
(block_pd_sink at tt), and range_threshold at the five corners gives 47.3 to
61.3 nA and 15.7 to 23.9 nA (45.7 to 57.9 and 15.2 to 22.5 before), inside
their aims.
model_agreement at tt is 0.72 mV.

Margins on range L (R27)
------------------------

Before this work stability_l was 48.9 deg and the noise row 0.131% at
slow_cold, with loop_amp and feedback extracted. The aims are at least 50 deg
and at most 0.120% at every corner, with room left for the blocks that are
still on their schematics. The bandwidth at 10 nA was 74.5 kHz at fast_hot,
25% above the 60 kHz stretch row, and that room pays for any lead on range L.
Figures below come from ``signoff sim signoff/scarlet_cone.toml BENCH
--corner C --samples 0``, worst corner named (sc slow_cold, fh fast_hot),
with the views stated for each attempt.

Attempts:

1. A lead on range L on the plate-node pattern of range H: a MIM capacitor
   C_l from a plate node CL_TOP to PD, joined to Mfb_L's gate by a PMOS switch
   on range L and held near VG by two diode-connected PMOS on range H.
   feedback from its schematic, loop_amp extracted. Each degree at slow_cold
   costs about 2.2 kHz at fast_hot, because the same capacitance sets a pole
   of the signal path at kappa*g_s/C_l.

   ======================  =====  =====  =====  =====  =====  =====
   C_l side (um)           1      5      6      7      8      10
   ======================  =====  =====  =====  =====  =====  =====
   stability_l, sc (deg)   49.5   52.1   53.1   54.4   55.7   58.6
   bandwidth, fh (kHz)     74.7   69.0   66.8   64.2   61.5   55.9
   ======================  =====  =====  =====  =====  =====  =====

2. A wider range L unit in loop_amp (both blocks from their schematics,
   C_l of 1 um). Unit 1 alone at W = 60, 80, 120 and 160 gave a noise row
   of 0.1239, 0.1204, 0.1169 and 0.1151% at slow_cold, and stability_l rose
   from 50.9 to 52.3 deg, since the input units' C_gd acts across the loop
   like the lead. Two and three always-on units of the 40 um design gave
   0.1203 and 0.1167%. Not kept: range L then runs its units at another
   current density than range H, PD's hold point moves between the ranges,
   and after a change from H to L at 100 nA PD sat 29 mV above its hold
   point (2.7 mV before) and OUT took 10.6 us to settle (function, tt).
3. Five units of W = 80 at L = 0.3, twice the area at the same W/L: the gain
   rose and stability_l fell to 33.5 deg at slow_cold. Not kept.
4. Kept: five units of W = 80 (eight 10 um fingers), so that every unit
   carries 2 uA on either range, with C_l = 4 x 4 um (about 33 fF), both
   drawn and extracted: stability_l 51.2 deg (sc), noise 0.1206% (sc),
   bandwidth 63.2 kHz (fh), range change L to H at 10 nA at most 25.3 us.
   With C_l = 5 x 5 um it was 52.2 deg and 61.5 kHz, which left the stretch
   row only 2.5% of room.

With the bias-line changes above (the VBN diode stack and the VBP filter) the
noise row falls to 0.1149% at slow_cold. The follower cascode cost 0.4 deg of
stability_l at slow_cold in the merged design (51.0 against 50.6 deg) and
the supply rejection aim holds without it (0.40% per mV at slow_cold and 1
MHz against 0.26%), so it was taken out again.

Result of ``signoff run --release signoff/scarlet_cone.toml`` of this
revision, loop_amp and feedback extracted:

==========  ===========  =========  ===========  ==================
Corner      stability_l  noise      bandwidth    supply rejection,
            (deg)        (%)        (kHz)        worst (% per mV)
==========  ===========  =========  ===========  ==================
tt          59.7         0.1104     93.1         0.335
slow_cold   51.0         0.1149     111.1        0.402
slow_hot    60.7         0.1124     75.3         0.305
fast_cold   63.8         0.1101     100.2        0.334
fast_hot    79.7         0.1056     63.2         0.265
==========  ===========  =========  ===========  ==================

The supply rejection column comes from ``make psrr`` on the same revision.
The worst point lies at 1 MHz at every corner.

VG budget on range L
~~~~~~~~~~~~~~~~~~~~

block_loop_amp prints the amplifier's own capacitance on VG (``cvg_l_ff``,
from its output pole with two loads, PD held), and block_feedback prints what
feedback hangs on VG on range L with GATE_L, both gates behind it and CL_TOP
included (``cvg_l_ff``, from the admittance at VG at 100 kHz with PD held)
and the part of it that returns through PD (``cvg_pd_ff``, C_l and the gate
to source capacitance, which act across the loop). Extracted, at tt and
slow_cold:

============================================  =========  =========
Contributor                                   tt (fF)    sc (fF)
============================================  =========  =========
loop_amp, five units of W = 80                326        341
loop_amp before, five units of W = 40         184        \-
feedback, GATE_L and CL_TOP included          117        124
of which across the loop, through PD          58         64
top level, estimated routes and sink tap      13         13
============================================  =========  =========

The follower's gate and pd_sink's sense gate come from their schematics. An
added 10 fF on VG costs 0.35 deg of stability_l at slow_cold and no
bandwidth at 10 nA (a scratch run with the top level's VG route at 20 fF),
so the 1.0 deg left above the aim covers about 28 fF more on VG for the
drawing of the follower, pd_sink and the macro's routes. Capacitance between
VG and PD costs bandwidth as well, about 0.1 kHz at fast_hot per fF (attempt
1), so the macro must keep VG's route clear of PD.

Every block drawn, and the macro
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

bias_ref, follower, pd_sink and range_sense are drawn by layout/*.tcl, each
with a configuration of its own (signoff/bias_ref.toml and the rest), and the
macro (layout/scarlet_cone.tcl) places all six. What the drawing took, from
the block configurations' runs and ``signoff run --release
signoff/scarlet_cone.toml`` of the macro's revision, every block extracted:

- bias_ref: the 3.2 pF VBP filter is four 20 x 20 um MIM plates. Extraction
  puts 205 fF of wiring on VBP, where the filter makes it harmless, 36 fF on
  VBN and 63 fF on the mirror gate. The reference current is 0.81 to 1.31 uA
  over the corners (row reference_current, 0.75 to 1.40 uA), and the start-up
  row is 22.1 to 30.5 us (22.6 to 31.6 us before).
- follower: the eight fingers in an isolated p-well over deep n-well. Its
  wiring adds 8.5 fF on VG, of which OUT's swing bootstraps all but about
  4 fF, and 41 fF on OUT. Magic's sky130 deck extracts no device for the
  p-well to deep n-well junction and gives the deep n-well to substrate
  junction only under the photodiode marker, so LVS cannot match the
  schematic's two well diodes. tools/well_diodes.tcl adds both to Magic's
  extraction, sized from Magic's own well nodes (111.52 um2 by 42.92 um and
  159.97 um2 by 51.16 um, the schematic's figures), and every bench
  simulates that netlist; signoff/pending keeps the LVS item open with the
  reason. The gain row is 0.984 to 0.988 (0.97 to 1.0).
- pd_sink: 0.55 fF on VG, and a leakage into PD when off of 0.54 to 1.47 pA
  (row leakage, at most 10 pA).
- range_sense: range L's trip current is 5.72 to 9.08 nA on its block bench
  (row threshold_l, 5.5 to 9.4 nA). With range_sense drawn ABOVE follows a
  20% step in 43.8 to 83.3 us (27 to 57 us on its schematic, limit 100 us),
  its supply current reaches 0.27 uA at fast_hot (0.19 uA before) and the
  thresholds move by at most 0.1 nA.
- The benches' standard cells (the logic inputs on ABOVE and SINK_ON and
  the RANGE buffer) are simulated from the kit's own layout, extracted, so
  that no cell of a row bench is on its schematic.

Margins with every block extracted, from the same run, against the aims of
the margins work:

=============================  =========  ======  =========  ========  =========  ========
Figure                         Aim        tt      slow_cold  slow_hot  fast_cold  fast_hot
=============================  =========  ======  =========  ========  =========  ========
stability_l (deg)              >= 50      59.69   51.00      60.67     63.87      79.78
noise (%)                      <= 0.120   0.1104  0.1149     0.1123    0.1101     0.1056
above_kick (mV)                <= 0.2     0.0044  0.0034     0.0032    0.0059     0.0071
=============================  =========  ======  =========  ========  =========  ========

Against the run with only loop_amp and feedback drawn, stability_l at
slow_cold is unchanged at 51.0 deg and the noise row did not move in its
third digit.
The 28 fF of VG left for the drawing was used for about 14 fF: 8.5 fF of
the follower's wiring, 0.55 fF of pd_sink's and 5.4 fF of the macro's
routes.

The macro places the blocks in three columns: bias_ref mirrored so that its
ports face range_sense, range_sense upside down so that SENSE meets the
route from feedback under the core, and the core as feedback, loop_amp and a
row of the follower (turned half round) and pd_sink. feedback's PD bus and
loop_amp's input strip face each other across a 1.65 um gap and are joined
there, and one metal4 spine carries VG from feedback's VG track through
loop_amp's VG strip to pd_sink's gate, with a 15 um metal1 stub to the
follower's. RANGE reaches loop_amp from its left and feedback from below,
and ABOVE leaves range_sense at the top edge, so neither crosses PD or VG.
Bias lines cross RANGE, ABOVE, OUT and SINK_ON at right angles on other
metals, and RANGE crosses ABOVE once, above range_sense. The extracted
routes between the blocks are PD 7.9 fF, VG 5.4, VBP 24.4, VBN 41.7,
VBP_SENSE 12.6, VBN_SENSE 3.9, OUT 2.4, SENSE 15.8 and RANGE 16.6 (the net's
total less the blocks' own, from the macro's extraction), and the top level's
estimated loads were raised or lowered to these, rounded up by a quarter.

On the whole extracted macro overshoot_l_top is 12.21, 19.25, 11.69, 9.22
and 1.21% at tt, slow_cold, slow_hot, fast_cold and fast_hot (``signoff run
signoff/scarlet_cone_macro.toml``), against 12.33, 19.38, 11.79, 9.33 and
1.26% with the estimated routes.

Supply rejection with every block drawn (aim not met). 1 mV of ripple on
every supply imitates 0.501% of contrast per mV at slow_cold, worst at 398
kHz (``signoff sim signoff/scarlet_cone.toml supply_rejection --corner
slow_cold``), against the aim of at most 0.5% per mV; the other corners give
0.35 to 0.44. With every block on its schematic and the same route loads the
figure is 0.416, and with only bias_ref back on its schematic 0.437, while the
follower, pd_sink or range_sense alone on the schematic leave it at 0.49 to
0.50 (scratch configurations that drop one layout key, not committed). The
drawn bias_ref therefore carries most of the rise: its extraction puts 15 fF
from VBP to VSS and 5.6 fF from VBP to the mirror gate, and wiring on the
mirror gate, none of which the schematic has. No attempt at a fix is made in
this revision; the aim stands open in signoff/pending. The follower's
extraction first counted its p-well junction twice, as Magic's 24.5 fF and as
the diode's own capacitance, which gave 0.502; tools/well_diodes.tcl now
drops Magic's capacitance across that junction.

Failures on the way, each found by the macro's DRC or LVS:

- Deep n-well too close to n-well. Cause: the first floorplan put the
  follower's deep n-well 2.3 um above loop_amp's load n-well and 2.2 um from
  pd_sink's, against 4.5 um (nwell.7). Fix: the follower moved up and left to
  4.5 um from both, which lengthened the VG stub to the follower by about 5 um.
- Metal3 beside a MIM capacitor. Cause: RANGE's route under feedback ran
  1.08 um from its large capacitor's bottom plate (capm.2b, 1.2 um), and VBN's
  metal3 run to pd_sink passed 0.6 um from pd_sink's capacitor (capm.11,
  1.34 um). Fix: RANGE's run lowered by 0.9 um, VBN's run on metal4.
- Metal3 pads under the minimum area in via stacks (met3.6). Fix: a metal3
  or metal4 pad between two vias is grown to 0.5 x 0.5 um.
- pd_sink's VBP tapped where its VBP metal does not reach. Cause: the tap
  was placed from the bounding box of the port's metal, which is L-shaped;
  LVS found one net more in the layout than in the schematic. Fix: the tap
  sits on the port's own metal1.

Power-up with the filtered VBP
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. With the VBP filter, XMSTART pulled VBP itself, and the 3.2 pF held
VBP low for some microseconds after the core had started. The load units then
drove VG up to 0.90 V at tt while PD was still 25 mV above its hold point,
pd_sink's latch released on that overshoot, and the photocurrent alone had to
discharge PD. At 1 nA OUT was still 19 mV low 200 us after the ramp, and the
function bench read 97.3 mV for the first decade at tt (77.9 expected).

Fix. XMSTART pulls the mirror gate, ahead of the filter. VBP then starts at
VDD with the capacitor and follows the core through the filter, PD no longer
rises above its hold point during the ramp (``make powerup``: at most 0.03 mV
at every corner), and OUT is within 1 mV 82.5 to 99.2 us after the start of
the ramp at 1 nA on range L and 37.7 to 52.5 us at 10 nA on range H. The
start-up row reads 22.6 to 31.6 us against 50 us.

Manual change to range H at 1 nA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. The first whole sign-off of this revision failed auto_valid at
slow_hot: 160 us after a manual change to range H at 1 nA OUT was still
1.02 mV from its settled course (0.69 mV in the previous revision). At 1 nA
on range H the loop settles with kappa*g_s against the whole capacitance
between VG and PD, which the wider input units and C_l raised.

Fix. range_ctrl's long blank, after reset, the change down and manual
changes, is 20 clocks (200 us) instead of 16. auto_range then reads at most
0.48 mV at slow_hot, and range_ctrl_tb, with the blank as a parameter of its
reference model, finds no failure. The flow gives 125 cells on a 64.2 x 64.2
um die, with setup slack of 7997.6 and 7999.0 ns and hold slack of 0.836 and
0.095 ns at the slow and fast Liberty corners (range_ctrl_flow, in the same
run).

CC_TOP after power-up (aim not met)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The function bench changes from range L to range H at 10 nA 900 us after
power-up. In this revision OUT then settles within 1 mV in 17.1 to 26.5 us
at four corners and in 31.8 us at slow_cold, against the 30 us aim.

Cause. C_c's plate CC_TOP starts near ground and follows PD, not VG, when
the reference starts: PD rises by 0.66 V and VG by about 1 V, so CC_TOP rests
0.32 V below VG at slow_cold, where the hold barely conducts. When CC_TOP
joins Mfb_H's gate it pulls VG down by 0.16 V, and the loop at 10 nA on range
H takes 7 us a time constant to recover. Before the VBP filter the start-up
drove VG up to the supply for a few microseconds, which lifted CC_TOP through
the hold, and the figure was 28.0 us.

Attempts, function bench at slow_cold (feedback from its schematic, loop_amp
extracted), none taken:

1. An nfet_01v8_lvt switch from VG to CC_TOP, closed while SINK_ON is high:
   29.8 us. With VBP starting at VDD the latch no longer sets at power-up, so
   SINK_ON rose to only 0.1 V, and the switch would add a port and a route to
   a drawn block for a gain that rests on leakage.
2. The CC_TOP hold in pfet_01v8_lvt: 18.7 us at slow_cold and 6.7 to 12.4 us
   elsewhere, but the hold's conductance rose to 0.44 nS at fast_hot, and
   while CC_TOP relaxes its current flows into PD. At 1 nA on range L OUT
   then settled 251 us after the start of the power-up ramp at fast_hot
   (aim 150 us), and the first decade read 83.6 mV instead of 87.0.
3. XMSTART on VBP, as in the first cut of the VBP filter: the figure was
   28.7 us, but pd_sink's latch released on VG's overshoot and at 1 nA OUT
   was still 19 mV low 200 us after the ramp (Power-up with the filtered VBP).

The item stands in signoff/pending. A plate node that starts at VG needs a
signal that lasts until the loop has settled after power-up, which the
power-down work brings (EN rising is a power-up).

Runs outside CI
---------------

Range change after CC_TOP has rested
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make rangeheld`` powers up on range L at 10 nA, waits half a second and
changes to range H, with loop_amp and feedback extracted. CC_TOP has then come
to rest 101 to 273 mV above VG. PD is first pulled down by 14 to 17 mV, Mfb_H
answers and PD rises at most 9 to 15 mV above its hold point. OUT is back
within 1 mV in 9.2 to 13.5 us, against 1.1 to 24.2 us in the function bench,
where the change comes 0.9 ms after power-up.

=============  ===============  ==========  ==========  ===========
Corner         CC_TOP above VG  PD below    PD above    OUT settled
=============  ===============  ==========  ==========  ===========
tt             213 mV           14.3 mV     14.7 mV     13.1 us
slow_cold      101 mV           13.9 mV     11.1 mV     9.2 us
slow_hot       154 mV           14.5 mV     12.9 mV     9.4 us
fast_cold      273 mV           16.0 mV     14.8 mV     13.5 us
fast_hot       207 mV           17.3 mV     9.2 mV      13.1 us
=============  ===============  ==========  ==========  ===========

Crossings
~~~~~~~~~

``make crossings`` ran every row bench and block bench, range_threshold,
above_kick and supply_rejection, without mismatch, at ff with 1.62 V and ss
with 1.98 V at 0 C and 70 C, and at ss 1.62 V 0 C with low resistors and
capacitors and ff 1.98 V 70 C with high ones, with loop_amp and feedback
extracted (doc/crossings.md, the revision before the other four blocks were
drawn, 26 minutes; not rerun on the macro's revision). Every binding row
and every project row that gates is met at all six. stability_l is at least
51.9 deg and the noise row at most 0.114%, the bandwidth at 10 nA at least
61.8 kHz, the thresholds lie within 45.4 to 58.1 nA and 15.3 to 22.2 nA,
ABOVE's edges move OUT by at most 0.0064 mV, and the worst supply rejection
is 0.39% per mV at 1 MHz. The loop amplifier's gain stays within 23.8 to
31.6 and feedback's gate law within 1.78 mV of its fit. pd_sink leaks at
most 1.47 pA when off (ff at 1.62 V and 70 C). The noise stretch and the
replica share aims are missed there as at the corners, and the change from
range L to range H at 10 nA settles in 15.9 to 31.6 us, over the 30 us aim
at ss with 1.98 V and 0 C, as at slow_cold.
