.subckt range_sense VDD VSS SENSE RANGE VBN_SENSE VBP_SENSE ABOVE

* RANGE DECODE
XINVP range_b RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN range_b RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SENSE DIODE AND MIRROR
* lvt in weak inversion, so that the replicas keep 0.4 V of V_DS at 1 uA at slow_cold.
* W/L 0.25 keeps V_SG above 5 Ut at the range H threshold at fast_hot, where a
* wider diode would leave the pair out of saturation. 64 um2 a unit for matching.
XMD1 SENSE SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 SENSE SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMM1 compare SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ k = 2
XMM2 compare SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMM3 compare SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMM4 compare SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE STACK
* 21 series units on VBN_SENSE. Range L uses the bottom ten and range H all
* 21, which with the replicas' own shares sets the thresholds' ratio of 50 to
* 18. While ABOVE is low the bottom unit (range L) or the bottom two (range H)
* are shorted, so ABOVE takes a tenth of the reference out. A stack divides
* the unit's current in any inversion level, and W = 1.5 follows the bias
* diode over the corners better than narrower units.
XMR1 stack_1 VBN_SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=11.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR2 stack_2 VBN_SENSE stack_1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=11.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR3 stack_3 VBN_SENSE stack_2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=11.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR4 stack_4 VBN_SENSE stack_3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=11.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR5 stack_5 VBN_SENSE stack_4 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=11.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR6 stack_6 VBN_SENSE stack_5 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=11.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR7 stack_7 VBN_SENSE stack_6 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=11.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR8 stack_8 VBN_SENSE stack_7 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=11.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR9 stack_9 VBN_SENSE stack_8 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=11.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR10 stack_10 VBN_SENSE stack_9 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=11.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR11 stack_11 VBN_SENSE stack_10 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=11.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR12 stack_12 VBN_SENSE stack_11 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=11.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR13 stack_13 VBN_SENSE stack_12 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=11.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR14 stack_14 VBN_SENSE stack_13 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=11.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR15 stack_15 VBN_SENSE stack_14 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=11.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR16 stack_16 VBN_SENSE stack_15 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=11.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR17 stack_17 VBN_SENSE stack_16 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=11.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR18 stack_18 VBN_SENSE stack_17 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=11.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR19 stack_19 VBN_SENSE stack_18 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=11.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR20 stack_20 VBN_SENSE stack_19 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=11.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR21 compare VBN_SENSE stack_20 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=11.75 ad=0.435 as=0.435 pd=3.58 ps=3.58

* STACK SWITCHES
* The range switch is long to keep its leakage on range H far below the reference.
XSWL compare range_b stack_10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWA1 stack_1 above_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWA2 stack_2 above_b short_h VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWH2 short_h RANGE stack_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STARVED SCHMITT
* The stacks draw from sources of about 140 nA (VBP_SENSE) and 60 nA (VBN_SENSE) at tt,
* which bounds the supply current while compare rests between the trip points.
* The feedback devices return to the starved nodes rather than to the rails.
* Returned to the rails, they left mid_n and mid_p at leakage level, and the
* DC sweeps of the whole front end failed to converge at most points.
XMSP top_p VBP_SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 mid_p compare top_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 above_b compare mid_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPF mid_p above_b bottom_n VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 above_b compare mid_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 mid_n compare bottom_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNF mid_n above_b top_p VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN bottom_n VBN_SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT
XOUTP ABOVE above_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOUTN ABOVE above_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends range_sense
