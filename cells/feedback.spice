.subckt feedback VDD VSS PD VG RANGE SENSE

* RANGE DECODE
XINVP RANGE_B RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVN RANGE_B RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RANGE L FEEDBACK
* 11.9 um2 for flicker, W/L 4.1 keeps 100 nA near weak inversion
XMFBL VDD GATE_L PD VSS sky130_fd_pr__nfet_01v8 w=7 l=1.7 ad=2.03 as=2.03 pd=14.58 ps=14.58

* RANGE H FEEDBACK, ten units of Mfb_L
XMFBH0 VDD GATE_H PD VSS sky130_fd_pr__nfet_01v8 w=7 l=1.7 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMFBH1 VDD GATE_H PD VSS sky130_fd_pr__nfet_01v8 w=7 l=1.7 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMFBH2 VDD GATE_H PD VSS sky130_fd_pr__nfet_01v8 w=7 l=1.7 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMFBH3 VDD GATE_H PD VSS sky130_fd_pr__nfet_01v8 w=7 l=1.7 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMFBH4 VDD GATE_H PD VSS sky130_fd_pr__nfet_01v8 w=7 l=1.7 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMFBH5 VDD GATE_H PD VSS sky130_fd_pr__nfet_01v8 w=7 l=1.7 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMFBH6 VDD GATE_H PD VSS sky130_fd_pr__nfet_01v8 w=7 l=1.7 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMFBH7 VDD GATE_H PD VSS sky130_fd_pr__nfet_01v8 w=7 l=1.7 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMFBH8 VDD GATE_H PD VSS sky130_fd_pr__nfet_01v8 w=7 l=1.7 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMFBH9 VDD GATE_H PD VSS sky130_fd_pr__nfet_01v8 w=7 l=1.7 ad=2.03 as=2.03 pd=14.58 ps=14.58

* SENSE REPLICAS
* One fifth of each feedback transistor's width on its gate, drains on SENSE.
* Mfb plus Mrep keep the 1:10 ratio, so SENSE carries I_ph/6 on either range
* and stays continuous across a range change.
XMREPL SENSE GATE_L PD VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1.7 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMREPH0 SENSE GATE_H PD VSS sky130_fd_pr__nfet_01v8 w=7 l=1.7 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMREPH1 SENSE GATE_H PD VSS sky130_fd_pr__nfet_01v8 w=7 l=1.7 ad=2.03 as=2.03 pd=14.58 ps=14.58

* GATE SELECT
* lvt pair so that one side conducts over the whole VG swing at 1.62 V
XTGLN VG RANGE_B GATE_L VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGLP VG RANGE GATE_L VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sized for a gate RC below 1 ns with Mfb_H
XTGHN VG RANGE GATE_H VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGHP VG RANGE_B GATE_H VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* idle gate held off
XOFFL GATE_L RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOFFH GATE_H RANGE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* LOOP COMPENSATION
* The loop amplifier's gain is near 30 in this kit, twice what the phase margin
* at the top of range H allows. C_c from Mfb_H's gate to the photodiode node adds
* a zero at kappa*g_s/C_c, which holds the margin above 50 degrees at 1 uA.
* Range L does without it and keeps its bandwidth at 10 nA.
* Top plate on CC_TOP, bottom plate on the photodiode node.
XCF CC_TOP PD sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
* PMOS alone, because an NMOS at Vgs = 0 to the idle gate would drain CC_TOP
XCCP CC_TOP RANGE_B GATE_H VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CC_TOP HOLD
* On range L, CC_TOP waits within a few hundred mV of VG's DC level, so that a
* change to range H moves it by that much instead of by VG. Two diode-connected
* PMOS in antiparallel, wells on CC_TOP, give 2 to 14 pS near zero bias, far
* below kappa*g_s at 1 nA.
XPR1 VG CC_TOP CC_TOP CC_TOP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR2 CC_TOP VG VG CC_TOP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RANGE L LEAD
* The same plate-node pattern on Mfb_L's gate. About 33 fF puts its zero
* well above the crossover at 100 nA, which buys 1.6 deg at slow_cold and
* costs 5% of the bandwidth at 10 nA, where the same pole sits at kappa*g_s/C_l.
XCL CL_TOP PD sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP CL_TOP RANGE GATE_L VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR3 VG CL_TOP CL_TOP CL_TOP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR4 CL_TOP VG VG CL_TOP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends feedback
