.subckt loop_amp VDD VSS PD VG VBP RANGE

* RANGE DECODE
Xinv1n range_b RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, RANGE is static
Xinv1p range_b RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv2n range_h range_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv2p range_h range_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* INPUT UNITS
* Minimum L, because drain-induced barrier lowering is all that holds the gain down.
* W is set by flicker noise, which in this kit falls with W and hardly moves with L.
* Eight 10 um fingers keep the model bin of W >= 7 um; areas are those of four
* shared inner drains and five sources. Range L runs one unit and range H all
* five, so every unit carries 2 uA on either range and PD's hold point stays put.
Xin1 VG PD source_1 VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=13.2 as=16.1 pd=82.64 ps=103.22 $ flicker on range L
Xin2 VG PD source_2 VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=13.2 as=16.1 pd=82.64 ps=103.22
Xin3 VG PD source_3 VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=13.2 as=16.1 pd=82.64 ps=103.22
Xin4 VG PD source_4 VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=13.2 as=16.1 pd=82.64 ps=103.22
Xin5 VG PD source_5 VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=13.2 as=16.1 pd=82.64 ps=103.22

* INPUT SWITCHES
* Unit 1 keeps an always-on switch so that every unit sees the same source resistance.
Xsw_in1 source_1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.4 kOhm, 2% of 1/gm
Xsw_in2 source_2 range_h VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw_in3 source_3 range_h VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw_in4 source_4 range_h VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw_in5 source_5 range_h VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOAD UNITS
Xload1 VG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ shared PMOS unit
Xload2 VG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload3 load_drain_3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload4 load_drain_4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload5 load_drain_5 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload6 load_drain_6 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload7 load_drain_7 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload8 load_drain_8 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload9 load_drain_9 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload10 load_drain_10 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LOAD SWITCHES
* Range H is selected at the drains of the load units. Their gates never leave
* VBP and their sources never leave VDD, so a switched unit keeps its channel and
* source charge and nothing stored empties into VG when RANGE changes.
* Switched at the sources, the eight units kept feeding VG for about 100 ns
* after a change to range L and PD rose 50 mV.
Xsw_load3 VG range_b load_drain_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw_load4 VG range_b load_drain_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw_load5 VG range_b load_drain_5 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw_load6 VG range_b load_drain_6 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw_load7 VG range_b load_drain_7 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw_load8 VG range_b load_drain_8 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw_load9 VG range_b load_drain_9 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsw_load10 VG range_b load_drain_10 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends loop_amp
