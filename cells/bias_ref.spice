.subckt bias_ref VDD VSS VBP VBN VBP_SENSE VBN_SENSE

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
XMSTART mirror_gate detect VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the mirror gate down, off once running

* VBP FILTER
* The load units of the loop amplifier need VBP to follow VDD at high frequency.
* The core's own node lags VDD above 100 kHz, so VBP is taken through about
* 150 kohm and referred to VDD by 3.2 pF, which holds the load units' V_SG.
* A larger resistor adds its thermal noise to the loop amplifier's input.
* XMSTART pulls the mirror gate, not VBP. Pulling the filtered node held VBP
* low after the core had started, the load units drove VG high and pd_sink's
* latch released with PD still 12 mV above its hold point. The start-up
* settles about 6 us later this way.
XRF1 mirror_gate filter_1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRF2 filter_1 filter_2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRF3 filter_2 VBP VSS sky130_fd_pr__res_high_po w=0.35 l=50
* Four 20 x 20 um plates, the area of one 40 x 40, because the kit's MIM
* generator stops at 30 um. Bottom plates on VDD.
XCVBP1 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCVBP2 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCVBP3 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCVBP4 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* RANGE_SENSE BIAS
* range_sense switches the loads on these two lines, so they are kept apart
* from VBN and VBP, which bias the signal path. Six units in series carry a
* sixth of the unit current, about 0.17 uA a leg.
XMSCOPY1 copy_1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSCOPY2 copy_2 VBP copy_1 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSCOPY3 copy_3 VBP copy_2 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSCOPY4 copy_4 VBP copy_3 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSCOPY5 copy_5 VBP copy_4 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSCOPY6 VBN_SENSE VBP copy_5 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The bottom position holds two units, so the stack is 5.5 units long. A plain
* stack of six sat 4 to 6 mV above VBN, from the body effect of its upper units,
* and this one stays within 1.7 mV of VBN at every corner.
XMSBN1 VBN_SENSE VBN_SENSE diode_n_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSBN2 diode_n_1 VBN_SENSE diode_n_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSBN3 diode_n_2 VBN_SENSE diode_n_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSBN4 diode_n_3 VBN_SENSE diode_n_4 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSBN5 diode_n_4 VBN_SENSE diode_n_5 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSBN6 diode_n_5 VBN_SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSBN7 diode_n_5 VBN_SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the same stack as a mirror, into a diode at the density of XMREF
XMSMIR1 VBP_SENSE VBN_SENSE mirror_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSMIR2 mirror_1 VBN_SENSE mirror_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSMIR3 mirror_2 VBN_SENSE mirror_3 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSMIR4 mirror_3 VBN_SENSE mirror_4 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSMIR5 mirror_4 VBN_SENSE mirror_5 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSMIR6 mirror_5 VBN_SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSMIR7 mirror_5 VBN_SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSBP1 diode_p_1 VBP_SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSBP2 diode_p_2 VBP_SENSE diode_p_1 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSBP3 diode_p_3 VBP_SENSE diode_p_2 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSBP4 diode_p_4 VBP_SENSE diode_p_3 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSBP5 diode_p_5 VBP_SENSE diode_p_4 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSBP6 VBP_SENSE VBP_SENSE diode_p_5 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends bias_ref
