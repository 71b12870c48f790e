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
* Routes between the blocks only; each drawn block's own wiring is in its extraction.
* VG is kept short because its capacitance sets the loop's second pole.
cwire_pd PD VSS 20f
cwire_vg VG VSS 10f
cwire_vg_sink VG VSS 3f $ tap to the sink's sense gate
cwire_vbp VBP VSS 15f
cwire_vbn VBN VSS 10f
cwire_vbp_sense VBP_SENSE VSS 10f
cwire_vbn_sense VBN_SENSE VSS 10f
cwire_out OUT VSS 10f
cwire_sense SENSE VSS 10f
cwire_range RANGE VSS 10f

.ends scarlet_cone_core
