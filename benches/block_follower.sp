follower block: gain over VG's operating range, headroom, bandwidth and noise into 2 pF
.param vdd=1.8
.options sparse
.include cells/bias_ref.spice

* SUPPLY AND SINK BIAS
* bias_ref has a supply of its own, which keeps it out of the follower's current.
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
xbias vdd_bias 0 vbp vbn vbp_sense vbn_sense bias_ref

* REFERENCE CURRENT
* A bench copy of one sink unit with its drain held at VBN carries the VBN
* diode's current, which bias_ref copies 1:1 from its reference.
ecopy copy_drain 0 vbn 0 1
vcopy copy_drain copy_top 0
xcopy_a copy_top vbn copy_mid 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_b copy_mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_c copy_top vbn copy_mid 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_d copy_mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VG SOURCE
* 300k stands for the loop amplifier output on range L
vsrc src 0 dc 0.9 ac 1
rsrc src vg 300k noisy=0

* BLOCK AND LOAD
xfol vdd 0 vg out vbn follower
* two 1 pF plates, the kit adds 0.15 um to each edge
xload0 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xload1 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* OUT's conductance, driven only in the second small-signal run
iprobe 0 out dc 0 ac 0

* QUIET COPY
* The same block on a noiseless copy of VBN, set after the operating point,
* separates bias_ref's noise, all of which reaches OUT through VBN, from the
* block's own.
vdd_quiet vdd_quiet 0 {vdd}
vbn_quiet vbn_quiet 0 0.7
vsrc_quiet src_quiet 0 dc 0.9 ac 1
rsrc_quiet src_quiet vg_quiet 300k noisy=0
xfol_quiet vdd_quiet 0 vg_quiet out_quiet vbn_quiet follower
xload2 out_quiet 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xload3 out_quiet 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control

* BIAS AT MID VG
op
let iref_ua = i(vcopy) * 1e6
let idd_ua = -i(vdd) * 1e6
let vbn_dc = v(vbn)
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
set idd_ua = $&idd_ua
alter vbn_quiet dc = $&vbn_dc

* GAIN AND BANDWIDTH
ac dec 50 10 1e9
let gain_mid = vm(out)[0] / vm(vg)[0]
set gain_mid = $&gain_mid
let gain_db = vdb(out)[0] - 3
meas ac bw_hz when vdb(out) = $&gain_db fall=1
let bw_mhz = bw_hz / 1e6
echo "bw_mhz = $&bw_mhz"

* gm/Id from OUT's conductance with VG held: g_out = gm + g_o and the gain is
* gm/(gm + g_o), so gm is their product.
alter vsrc acmag = 0
alter iprobe acmag = 1
ac dec 10 10 100
let g_out = 1 / vm(out)[0]
let gm_id = $gain_mid * g_out / ($idd_ua * 1e-6)
echo "gm_id = $&gm_id"
alter iprobe acmag = 0
alter vsrc acmag = 1

* TRANSFER AND HEADROOM
dc vsrc 0.3 1.4 0.001
let isink = -vdd#branch
meas dc vout_06 find v(out) at=0.6
meas dc vout_08 find v(out) at=0.8
meas dc vout_10 find v(out) at=1.0
meas dc vout_12 find v(out) at=1.2
meas dc vg_out when v(out) = 0.2 rise=1
* The saturated sink current is read where OUT = 0.5 V.
meas dc vg_ref when v(out) = 0.5 rise=1
meas dc isat find isink at=vg_ref
let isat_low = 0.95 * isat
meas dc vg_sat when isink = $&isat_low rise=1
let vg_min = vg_out
if vg_sat > vg_out
  let vg_min = vg_sat
end
* lowest VG in operation: OUT at 0.37 V, its level at 1 nA at fast_hot
meas dc vg_low when v(out) = 0.37 rise=1
echo "vout_06 = $&vout_06"
echo "vout_08 = $&vout_08"
echo "vout_10 = $&vout_10"
echo "vout_12 = $&vout_12"
echo "vg_out = $&vg_out"
echo "vg_sat = $&vg_sat"
echo "vg_min = $&vg_min"

* GAIN OVER VG'S OPERATING RANGE
* From OUT at 0.37 V up to VG at VDD - 0.31 V, the headroom budget at 1 uA on
* range H, with the mid point of the ac run between them.
let vg_high = v(vdd)[0] - 0.31
echo "vg_low = $&vg_low"
echo "vg_high = $&vg_high"
set gains = ( $gain_mid )
foreach level $&vg_low $&vg_high
  alter vsrc dc = $level
  op
  ac lin 1 100 100
  let gain_at = vm(out) / vm(vg)
  set gains = ( $gains $&gain_at )
end

* Half the lowest expected reference (0.81 uA at slow_cold) marks a dead bias,
* under which an unloaded follower would still show a gain near 1.
if op1.iref_ua > 0.4
  foreach gain $gains
    echo "gain = $gain"
  end
else
  echo "dead reference: no gain given"
end
alter vsrc dc = 0.9

* NOISE, 10 Hz TO 10 kHz
* Integrated in V rms at OUT, contrast taken against 32 mV of OUT per e-fold
* of light. The quiet copy gives the block's own noise, sink and fingers.
op
noise v(out) vsrc dec 20 10 1e4 1
let total_sq = onoise_total^2
set total_sq = $&total_sq
noise v(out_quiet) vsrc_quiet dec 20 10 1e4 1
let block_sq = onoise_total^2
let vn_total_uv = sqrt($total_sq) * 1e6
let vn_block_uv = sqrt(block_sq) * 1e6
let vn_bias_uv = sqrt($total_sq - block_sq) * 1e6
let total_contrast_pct = vn_total_uv * 1e-6 / 0.032 * 100
echo "vn_block_uv = $&vn_block_uv"
echo "vn_bias_uv = $&vn_bias_uv"
echo "vn_total_uv = $&vn_total_uv"
echo "total_contrast_pct = $&total_contrast_pct"
.endc
.end
