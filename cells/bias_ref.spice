.subckt bias_ref VDD VSS VBP VBN

* PMOS MIRROR
XMREF mirror_gate mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMMIR gate_n mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS PAIR 1:8
XMN1 gate_n gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 5 keeps gm/Id near 22 /V at 1 uA
XMK1 mirror_gate gate_n source_k VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMK2 mirror_gate gate_n source_k VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMK3 mirror_gate gate_n source_k VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMK4 mirror_gate gate_n source_k VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMK5 mirror_gate gate_n source_k VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMK6 mirror_gate gate_n source_k VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMK7 mirror_gate gate_n source_k VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMK8 mirror_gate gate_n source_k VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SOURCE RESISTOR
* Four strips of about 18 kohm, 73 kohm in all, trimmed for 1.00 uA at tt.
XR1 source_k tap_1 VSS sky130_fd_pr__res_high_po w=0.69 l=37
XR2 tap_1 tap_2 VSS sky130_fd_pr__res_high_po w=0.69 l=37
XR3 tap_2 tap_3 VSS sky130_fd_pr__res_high_po w=0.69 l=37
XR4 tap_3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=37

* VBN BRANCH
* The diode is two by two of the follower's sink unit, so it keeps their W/L and
* current density with four times the area. Its flicker reaches OUT five times
* over through the sink, and a single unit gave 9% of the output noise power.
XMCOPY VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBN1 VBN VBN diode_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN2 diode_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN3 VBN VBN diode_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN4 diode_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP
* The stack is always on and pulls detect high unless XMSENSE sees core current.
* Six series devices hold its current to 0.05 to 0.14 uA over the corners.
XMPU1 stack_1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU2 stack_2 VSS stack_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU3 stack_3 VSS stack_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU4 stack_4 VSS stack_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU5 stack_5 VSS stack_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU6 detect VSS stack_5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSENSE detect gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair unit, trips near 0.1 uA of core current
XMSTART VBP detect VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls VBP down, off once running

* VBP FILTER
* The load units of the loop amplifier need VBP to follow VDD at high frequency.
* The core's own node lags VDD above 100 kHz, so VBP is taken through about
* 150 kohm and referred to VDD by 3.2 pF, which holds the load units' V_SG.
* A larger resistor adds its thermal noise to the loop amplifier's input.
* XMSTART pulls VBP rather than the mirror gate, so that the start-up also
* discharges the capacitor. On the mirror gate it had to fight the current
* through the filter, and the reference settled 11 us later at slow_cold.
XRF1 mirror_gate filter_1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRF2 filter_1 filter_2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRF3 filter_2 VBP VSS sky130_fd_pr__res_high_po w=0.35 l=50
XCVBP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ bottom plate on VDD

.ends bias_ref
