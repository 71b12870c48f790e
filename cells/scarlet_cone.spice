.subckt scarlet_cone VDD VSS PD RANGE OUT

xbias VDD VSS VBP VBN bias_ref
xamp VDD VSS PD VG VBP RANGE loop_amp
xfb VDD VSS PD VG RANGE feedback
xfol VDD VSS VG OUT VBN follower

* ESTIMATED WIRE LOADS
* VG is kept short because its capacitance sets the loop's second pole
cwire_pd PD VSS 20f
cwire_vg VG VSS 10f
cwire_vbp VBP VSS 15f
cwire_vbn VBN VSS 10f
cwire_out OUT VSS 10f

.ends scarlet_cone
