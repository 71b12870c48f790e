.subckt scarlet_cone VDD VSS PD RANGE OUT ABOVE SINK_ON
xcore VDD VSS PD PD RANGE OUT ABOVE SINK_ON VDD SENSE SENSE scarlet_cone_core
.ends scarlet_cone

* The loop amplifier's input, range_sense's supply and the replicas' drains are
* ports of their own, so that the stability and threshold benches can break the
* loop and read range_sense's currents with this very wiring.
.subckt scarlet_cone_core VDD VSS PD PD_AMP RANGE OUT ABOVE SINK_ON VDD_SENSE SENSE SENSE_REP

xbias VDD VSS VBP VBN VBP_SENSE VBN_SENSE bias_ref
xamp VDD VSS PD_AMP VG VBP RANGE loop_amp
xfb VDD VSS PD VG RANGE SENSE_REP feedback
xfol VDD VSS VG OUT VBN follower
xsink VDD VSS PD VG VBN VBP SINK_ON pd_sink
xsense VDD_SENSE VSS SENSE RANGE VBN_SENSE VBP_SENSE ABOVE range_sense

* ESTIMATED WIRE LOADS
* Routes between the blocks only; each drawn block's own wiring is in its
* extraction. Each is the macro's extracted capacitance on that net less the
* blocks' own (layout/scarlet_cone.tcl, extracted with every block: PD 7.9 fF,
* VG 5.4, VBP 24.4, VBN 41.7, VBP_SENSE 12.6, VBN_SENSE 3.9, OUT 2.4, SENSE 15.8,
* RANGE 16.6), rounded up by a quarter or more. VG is kept short because its
* capacitance sets the loop's second pole.
cwire_pd PD VSS 10f
cwire_vg VG VSS 7f
cwire_vbp VBP VSS 30f
cwire_vbn VBN VSS 50f
cwire_vbp_sense VBP_SENSE VSS 16f
cwire_vbn_sense VBN_SENSE VSS 5f
cwire_out OUT VSS 3f
cwire_sense SENSE VSS 20f
cwire_range RANGE VSS 21f

.ends scarlet_cone_core
