model bench: transconductances and capacitances at each range's operating point
.include header.spice
.include cells.spice
.include inputs.spice
.options sparse

* SUPPLY AND BIAS
* Every copy has a bias_ref of its own, so that no copy's AC reaches another
* through VBP's or VBN's gate capacitance.
vdd vdd 0 {vdd}
* The reference current is read on the core's four source strips (bias_ref's
* node source_k), since the drawn block's devices have no names to probe; one
* more strip of the same size, fed 1 uA, gives this corner's strip resistance.
iref_strip 0 ref_strip 1u
xref_strip ref_strip 0 0 sky130_fd_pr__res_high_po w=0.69 l=37
vrange_l range_src_l 0 0
rrange_l range_src_l range_l 10k
vrange_h range_src_h 0 {vdd}
rrange_h range_src_h range_h 10k

* LOOP AMPLIFIER, VG HELD AT ITS OPERATING POINT AND PD AT THE TRIP VOLTAGE
* The first copy of each range gives gm and PD's load, the second VG's own admittance.
vin_l in_l 0 dc {vpd_l} ac 1
vhold_l hold_l 0 dc {vg_l}
xamp_l vdd 0 in_l hold_l vbp_l range_l loop_amp
xbias_l vdd 0 vbp_l vbn_l vbp_sense_l vbn_sense_l bias_ref
vpd_lo pd_lo 0 dc {vpd_l}
vout_l out_l 0 dc {vg_l} ac 1
xamp_lo vdd 0 pd_lo out_l vbp_lo range_l loop_amp
xbias_lo vdd 0 vbp_lo vbn_lo vbp_sense_lo vbn_sense_lo bias_ref
vin_h in_h 0 dc {vpd_h} ac 1
vhold_h hold_h 0 dc {vg_h}
xamp_h vdd 0 in_h hold_h vbp_h range_h loop_amp
xbias_h vdd 0 vbp_h vbn_h vbp_sense_h vbn_sense_h bias_ref
vpd_ho pd_ho 0 dc {vpd_h}
vout_h out_h 0 dc {vg_h} ac 1
xamp_ho vdd 0 pd_ho out_h vbp_ho range_h loop_amp
xbias_ho vdd 0 vbp_ho vbn_ho vbp_sense_ho vbn_sense_ho bias_ref

* LOOP AMPLIFIER WITH VG FREE, FOR THE MILLER SHARE OF PD'S LOAD
* A servo with a 0.16 uHz pole holds VG's DC level and leaves the amplifier open at 1 kHz.
xamp_lf vdd 0 pd_lf vg_lf vbp_lf range_l loop_amp
xbias_lf vdd 0 vbp_lf vbn_lf vbp_sense_lf vbn_sense_lf bias_ref
bservo_lf servo_lf 0 v = vpd_l + 100 * (v(vg_lf) - vg_l)
rservo_lf servo_lf hold_lf 1meg
cservo_lf hold_lf 0 1
vin_lf pd_lf hold_lf dc 0 ac 1
xamp_hf vdd 0 pd_hf vg_hf vbp_hf range_h loop_amp
xbias_hf vdd 0 vbp_hf vbn_hf vbp_sense_hf vbn_sense_hf bias_ref
bservo_hf servo_hf 0 v = vpd_h + 100 * (v(vg_hf) - vg_h)
rservo_hf servo_hf hold_hf 1meg
cservo_hf hold_hf 0 1
vin_hf pd_hf hold_hf dc 0 ac 1

* FEEDBACK, GATE DRIVEN IN THE FIRST COPY, SOURCE IN THE SECOND
vgate_l gate_l 0 dc {vg_l} ac 1
vsource_l source_l 0 dc {vpd_l}
xfb_l vdd 0 source_l gate_l range_l vdd feedback
vgate_ls gate_ls 0 dc {vg_l}
vsource_ls source_ls 0 dc {vpd_l} ac 1
xfb_ls vdd 0 source_ls gate_ls range_l vdd feedback
vgate_h gate_h 0 dc {vg_h} ac 1
vsource_h source_h 0 dc {vpd_h}
xfb_h vdd 0 source_h gate_h range_h vdd feedback

* FOLLOWER INTO THE 2 PF LOAD
vfollow follow 0 dc {vg_l} ac 1
xfol vdd 0 follow out vbn_fol follower
xbias_fol vdd 0 vbp_fol vbn_fol vbp_sense_fol vbn_sense_fol bias_ref
xload0 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload1 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
op
let iref_ua = 1e6 * v(xbias_l.source_k) / (4 * v(ref_strip) / 1u)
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

* The input units' gate-drain capacitance is what VG's swing adds at PD
let cpdvg_l = (imag(i(vin_l))[0] - imag(i(vin_lf))[0]) / (w[0] * abs(v(vg_lf))[0])
let cpdvg_h = (imag(i(vin_h))[0] - imag(i(vin_hf))[0]) / (w[0] * abs(v(vg_hf))[0])
let cin_amp = -imag(i(vin_l))[0] / w[0]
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
echo "cpdvg_l = $&cpdvg_l"
echo "cpdvg_h = $&cpdvg_h"
echo "cin_amp = $&cin_amp"
echo "cgate_l = $&cgate_l"
echo "cgate_h = $&cgate_h"
echo "cgp_l = $&cgp_l"
echo "cgp_h = $&cgp_h"
echo "cpd_fb = $&cpd_fb"
echo "cin_follower = $&cin_follower"
.endc
.end
