.subckt pd_sink VDD VSS PD VG VBN VBP SINK_ON

* A sink that turned off at a fixed VG of about 0.3 V would leave PD 25 to 30 mV
* above its hold point, and at 1 nA the photocurrent takes more than 300 us to
* remove that. This sink is a latch instead. It sets when VG falls below 0.31
* to 0.45 V and releases only when the loop has lifted VG to within about 40 mV
* of its 1 nA level on range L. PD is then at or just below its hold point, so
* the feedback transistor finishes the recovery instead of the photocurrent.

* VG SENSE
* While the sink is on, the lvt sense gate sits on a diode, so the release level
* follows the loop amplifier's trip voltage plus the feedback transistor's gate
* voltage over the corners. While it is off, the diode is shorted, which drops
* the level to the set level.
XMPU1 stack_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series, about 20 nA
XMPU2 sense VBP stack_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSENSE sense VG source_sense VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 2 fF on VG
XMLIFT source_sense source_sense VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBYPASS source_sense sense_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VG dips to 0.34 V for less than 300 ns after a change to range L at fast_hot.
* The capacitor slows the set to 2 to 4 us, so that such dips cannot set the latch.
XCDELAY sense VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* LATCH OUTPUT
* long inverters, because sense moves slowly
XINV1P sense_b sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV1N sense_b sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV2P latch_on sense_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV2N latch_on sense_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STATE OUTPUT
* Its own inverter, so that the logic's wiring never loads the latch
XOUTP SINK_ON sense_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOUTN SINK_ON sense_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SINK
* The switches are in the gate path only, so nothing on PD carries photocurrent.
* Mfb_H is ten units of Mfb_L, so on range H the loop lifts VG past the release
* level only if the sink is well above ten times what Mfb_L carries there.
XMPASS VBN latch_on sink_gate VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF sink_gate sense_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSINK PD sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VBN mirror, 140 to 280 nA

.ends pd_sink
