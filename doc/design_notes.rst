scarlet_cone design notes
=========================

These notes keep the measurements that the budgets rest on and every design
failure met on the way, with its cause and fix. Figures come from the schematic
netlists. Each one names the command that made it; ``make char``, ``make
blocks`` and ``make powerup`` repeat them at every corner.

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
by this capacitor.

Phase margin against overshoot (review finding R3). At slow_cold, 1 uA, range
H the margin is 53.3 deg. A two-pole loop with that margin has a damping near
0.53 and a step overshoot near 14%, and overshoot_h_top measured 14.6% at the
same corner.

Photodiode node stranded after power-up at low light
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause. While the reference starts, the start-up leg pulls VBP low and every
load unit drives VG to the supply, so the feedback transistor charges the
photodiode node past its hold point before the amplifier is biased. Only the
photocurrent can discharge it. The first function bench powered up at 1 nA and
read OUT = 1 mV after 400 us.

Measured with ``make powerup``: the node overshoots by 42 to 64 mV, and OUT
comes within 1 mV of its final value 390 to 550 us after power-up at 1 nA and
66 to 82 us at 10 nA. In the dark (20 pA at 70 C) this would take seconds.

Fix. Not fixed in this revision. The function bench powers up at 100 nA and
then walks the decades down, so that it measures the log law and not this
recovery. A discharge path for the photodiode node, enabled only while VG sits
near ground, is the candidate fix. It must leak well below the 20 pA dark
current when off.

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

- Load switches of W = 1 dropped enough to pull the load current 6% below the
  diode's. They are W = 8 now, with a drop of 0.4 mV.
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
