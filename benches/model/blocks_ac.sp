model bench: transconductances and capacitances at each range's operating point
.include header.spice
.include cells.spice
.include inputs.spice
.options sparse

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn bias_ref
vrange_l range_src_l 0 0
rrange_l range_src_l range_l 10k
vrange_h range_src_h 0 {vdd}
rrange_h range_src_h range_h 10k

* LOOP AMPLIFIER, VG HELD AT ITS OPERATING POINT AND PD AT THE TRIP VOLTAGE
* The first copy of each range gives gm and PD's load, the second VG's own admittance.
vin_l in_l 0 dc {vpd_l} ac 1
vhold_l hold_l 0 dc {vg_l}
xamp_l vdd 0 in_l hold_l vbp range_l loop_amp
vpd_lo pd_lo 0 dc {vpd_l}
vout_l out_l 0 dc {vg_l} ac 1
xamp_lo vdd 0 pd_lo out_l vbp range_l loop_amp
vin_h in_h 0 dc {vpd_h} ac 1
vhold_h hold_h 0 dc {vg_h}
xamp_h vdd 0 in_h hold_h vbp range_h loop_amp
vpd_ho pd_ho 0 dc {vpd_h}
vout_h out_h 0 dc {vg_h} ac 1
xamp_ho vdd 0 pd_ho out_h vbp range_h loop_amp

* FEEDBACK, GATE DRIVEN IN THE FIRST COPY, SOURCE IN THE SECOND
vgate_l gate_l 0 dc {vg_l} ac 1
vsource_l source_l 0 dc {vpd_l}
xfb_l vdd 0 source_l gate_l range_l feedback
vgate_ls gate_ls 0 dc {vg_l}
vsource_ls source_ls 0 dc {vpd_l} ac 1
xfb_ls vdd 0 source_ls gate_ls range_l feedback
vgate_h gate_h 0 dc {vg_h} ac 1
vsource_h source_h 0 dc {vpd_h}
xfb_h vdd 0 source_h gate_h range_h feedback

* FOLLOWER INTO THE 2 PF LOAD
vfollow follow 0 dc {vg_l} ac 1
xfol vdd 0 follow out vbn follower
xload0 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload1 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
op
let iref_ua = abs(@m.xbias.xmref.msky130_fd_pr__pfet_01v8[id]) * 1e6
echo "iref_ua = $&iref_ua"

* Real parts at 1 kHz, capacitances from the imaginary parts at 100 kHz
ac dec 1 1k 100k
let w = 2 * pi * frequency
let gm_l = -real(i(vhold_l))[0]
let gm_h = -real(i(vhold_h))[0]
let go_l = -real(i(vout_l))[0]
let go_h = -real(i(vout_h))[0]
let camp_l = -imag(i(vout_l))[2] / w[2]
let camp_h = -imag(i(vout_h))[2] / w[2]
let cin_amp = -imag(i(vin_l))[2] / w[2]
let cgate_l = -imag(i(vgate_l))[2] / w[2]
let cgate_h = -imag(i(vgate_h))[2] / w[2]
let cgp_l = imag(i(vsource_l))[2] / w[2]
let cgp_h = imag(i(vsource_h))[2] / w[2]
let cpd_fb = -imag(i(vsource_ls))[2] / w[2]
let cin_follower = -imag(i(vfollow))[2] / w[2]
let gout_follower = abs(v(out))[0]
echo "gm_l = $&gm_l"
echo "gm_h = $&gm_h"
echo "go_l = $&go_l"
echo "go_h = $&go_h"
echo "camp_l = $&camp_l"
echo "camp_h = $&camp_h"
echo "cin_amp = $&cin_amp"
echo "cgate_l = $&cgate_l"
echo "cgate_h = $&cgate_h"
echo "cgp_l = $&cgp_l"
echo "cgp_h = $&cgp_h"
echo "cpd_fb = $&cpd_fb"
echo "cin_follower = $&cin_follower"
.endc
.end
