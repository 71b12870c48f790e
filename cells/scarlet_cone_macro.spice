* The macro as drawn by layout/scarlet_cone.tcl, for its LVS and its sign-off:
* the top level's wiring without the estimated route loads of scarlet_cone.spice,
* whose routes the macro's extraction carries instead.
.include cells/bias_ref.spice
.include cells/loop_amp.spice
.include cells/feedback.spice
.include cells/follower.spice
.include cells/pd_sink.spice
.include cells/range_sense.spice

.subckt scarlet_cone VDD VSS PD RANGE OUT ABOVE SINK_ON
xbias VDD VSS VBP VBN VBP_SENSE VBN_SENSE bias_ref
xamp VDD VSS PD VG VBP RANGE loop_amp
xfb VDD VSS PD VG RANGE SENSE feedback
xfol VDD VSS VG OUT VBN follower
xsink VDD VSS PD VG VBN VBP SINK_ON pd_sink
xsense VDD VSS SENSE RANGE VBN_SENSE VBP_SENSE ABOVE range_sense
.ends scarlet_cone
