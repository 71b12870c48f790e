.subckt follower VDD VSS VG OUT VBN

* FOLLOWER
* Body is tied to OUT in an isolated p-well, which removes the body effect.
* 80 um in eight fingers gives gm/Id near 22 at fast_hot and keeps V_GS low
* enough for OUT to stay above 0.2 V down to VG = 0.55 V.
XMF0 VDD VG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF1 VDD VG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF2 VDD VG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF3 VDD VG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF4 VDD VG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF5 VDD VG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF6 VDD VG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF7 VDD VG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* WELL DIODES
* Areas in um2 and perimeters in um, for a 15 x 13 um p-well around the
* fingers and their tap ring inside a 19 x 17 um deep n-well.
* ngspice divides the kit's 900e-12 ohm series resistance by the area in um2,
* so a 195 um2 p-well diode would hang on OUT through 2e11 S and round-off
* would leak microamps from OUT. Its bottom is therefore folded into the
* perimeter term (0.91 um per um2 matches the capacitance at 1.3 V reverse).
* The substrate diode is safe as drawn because both its ends are rails.
XDPW OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=233
XDPS VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=323 perim=72

* SINK
* five bias units for 5 uA, each two by two of W=4 L=4 like the VBN diode,
* which quarters their flicker and keeps the mirror ratio
XMS0A OUT VBN sink_0 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS0B sink_0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS0C OUT VBN sink_0 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS0D sink_0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1A OUT VBN sink_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1B sink_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1C OUT VBN sink_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1D sink_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2A OUT VBN sink_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2B sink_2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2C OUT VBN sink_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2D sink_2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3A OUT VBN sink_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3B sink_3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3C OUT VBN sink_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3D sink_3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4A OUT VBN sink_4 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4B sink_4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4C OUT VBN sink_4 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4D sink_4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends follower
