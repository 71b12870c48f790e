.subckt bias_ref VDD VSS VBP VBN

* PMOS MIRROR
XMREF VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMMIR gate_n VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS PAIR 1:8
XMN1 gate_n gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 5 keeps gm/Id near 22 /V at 1 uA
XMK1 VBP gate_n source_k VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMK2 VBP gate_n source_k VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMK3 VBP gate_n source_k VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMK4 VBP gate_n source_k VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMK5 VBP gate_n source_k VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMK6 VBP gate_n source_k VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMK7 VBP gate_n source_k VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMK8 VBP gate_n source_k VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SOURCE RESISTOR
* Four strips of about 18 kohm, 73 kohm in all, trimmed for 1.00 uA at tt.
XR1 source_k tap_1 VSS sky130_fd_pr__res_high_po w=0.69 l=37
XR2 tap_1 tap_2 VSS sky130_fd_pr__res_high_po w=0.69 l=37
XR3 tap_2 tap_3 VSS sky130_fd_pr__res_high_po w=0.69 l=37
XR4 tap_3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=37

* VBN BRANCH
XMCOPY VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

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

.ends bias_ref
