.subckt follower VDD VSS VG OUT VBN

* FOLLOWER
* Body is tied to OUT in an isolated p-well, which removes the body effect.
* 80 um in eight fingers gives gm/Id near 22 at fast_hot and keeps V_GS low
* enough for OUT to stay above 0.2 V down to VG = 0.55 V.
* Drawn as one row of eight fingers, so each finger carries half of a shared
* 10 x 0.29 um drain strip and five eighths of the source strips.
XMF0 VDD VG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.8125 pd=10.29 ps=12.8625
XMF1 VDD VG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.8125 pd=10.29 ps=12.8625
XMF2 VDD VG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.8125 pd=10.29 ps=12.8625
XMF3 VDD VG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.8125 pd=10.29 ps=12.8625
XMF4 VDD VG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.8125 pd=10.29 ps=12.8625
XMF5 VDD VG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.8125 pd=10.29 ps=12.8625
XMF6 VDD VG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.8125 pd=10.29 ps=12.8625
XMF7 VDD VG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.8125 pd=10.29 ps=12.8625

* WELL DIODES
* Areas in um2 and perimeters in um, for the drawn 8.83 x 12.63 um p-well
* (inside the n-well ring) over a 10.89 x 14.69 um deep n-well.
* ngspice divides the kit's 900e-12 ohm series resistance by the area in um2,
* so a 112 um2 p-well diode would hang on OUT through 1.2e11 S and round-off
* would leak microamps from OUT. Its bottom is therefore folded into the
* perimeter term (0.91 um per um2 matches the capacitance at 1.3 V reverse).
* The substrate diode is safe as drawn because both its ends are rails.
* Magic's extraction gives both wells as nets with area capacitance only, so
* the layout carries no device for either diode.
XDPW OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=144.4
XDPS VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=160 perim=51.16

* SINK
* five bias units for 5 uA, each two by two of W=4 L=4 like the VBN diode,
* which quarters their flicker and keeps the mirror ratio. Drawn as two rows
* of ten fingers on shared 4 x 0.29 um strips: six strips each for OUT and
* VSS over ten fingers, and two strips for each middle node's four.
XMS0A OUT VBN sink_0 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.696 as=0.58 pd=5.148 ps=4.29
XMS0B sink_0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.696 pd=4.29 ps=5.148
XMS0C OUT VBN sink_0 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.696 as=0.58 pd=5.148 ps=4.29
XMS0D sink_0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.696 pd=4.29 ps=5.148
XMS1A OUT VBN sink_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.696 as=0.58 pd=5.148 ps=4.29
XMS1B sink_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.696 pd=4.29 ps=5.148
XMS1C OUT VBN sink_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.696 as=0.58 pd=5.148 ps=4.29
XMS1D sink_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.696 pd=4.29 ps=5.148
XMS2A OUT VBN sink_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.696 as=0.58 pd=5.148 ps=4.29
XMS2B sink_2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.696 pd=4.29 ps=5.148
XMS2C OUT VBN sink_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.696 as=0.58 pd=5.148 ps=4.29
XMS2D sink_2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.696 pd=4.29 ps=5.148
XMS3A OUT VBN sink_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.696 as=0.58 pd=5.148 ps=4.29
XMS3B sink_3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.696 pd=4.29 ps=5.148
XMS3C OUT VBN sink_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.696 as=0.58 pd=5.148 ps=4.29
XMS3D sink_3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.696 pd=4.29 ps=5.148
XMS4A OUT VBN sink_4 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.696 as=0.58 pd=5.148 ps=4.29
XMS4B sink_4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.696 pd=4.29 ps=5.148
XMS4C OUT VBN sink_4 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.696 as=0.58 pd=5.148 ps=4.29
XMS4D sink_4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.696 pd=4.29 ps=5.148

.ends follower
