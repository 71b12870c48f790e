follower block: gain, headroom, bandwidth and sink noise into 2 pF
.param vdd=1.8
.options sparse
.include cells/bias_ref.spice

* SUPPLY AND SINK BIAS
* bias_ref has a supply of its own, which keeps it out of the follower's current.
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
xbias vdd_bias 0 vbp vbn vbp_sense vbn_sense bias_ref

* VG SOURCE
* 300k stands for the loop amplifier output on range L
vsrc src 0 dc 0.9 ac 1
rsrc src vg 300k noisy=0

* BLOCK AND LOAD
xfol vdd 0 vg out vbn follower
* two 1 pF plates, the kit adds 0.15 um to each edge
xload0 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xload1 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control

* BIAS AT MID VG
op
let iref_ua = abs(@m.xbias.xmref.msky130_fd_pr__pfet_01v8[id]) * 1e6
echo "iref_ua = $&iref_ua"
let idd_ua = -vdd#branch * 1e6
let gm = @m.xfol.xmf0.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xfol.xmf1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xfol.xmf2.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xfol.xmf3.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm = gm + @m.xfol.xmf4.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xfol.xmf5.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xfol.xmf6.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xfol.xmf7.msky130_fd_pr__nfet_01v8_lvt[gm]
let id = @m.xfol.xmf0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xfol.xmf1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xfol.xmf2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xfol.xmf3.msky130_fd_pr__nfet_01v8_lvt[id]
let id = id + @m.xfol.xmf4.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xfol.xmf5.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xfol.xmf6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xfol.xmf7.msky130_fd_pr__nfet_01v8_lvt[id]
let gm_id = gm / id
echo "idd_ua = $&idd_ua"
echo "gm_id = $&gm_id"

* GAIN AND BANDWIDTH
ac dec 50 10 1e9
let gain_all = abs(v(out)) / abs(v(vg))
let gain = gain_all[0]
echo "gain = $&gain"
let gain_db = vdb(out)[0] - 3
meas ac bw_hz when vdb(out) = $&gain_db fall=1
let bw_mhz = bw_hz / 1e6
echo "bw_mhz = $&bw_mhz"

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
echo "vout_06 = $&vout_06"
echo "vout_08 = $&vout_08"
echo "vout_10 = $&vout_10"
echo "vout_12 = $&vout_12"
echo "vg_out = $&vg_out"
echo "vg_sat = $&vg_sat"
echo "vg_min = $&vg_min"

* SINK AND VBN NOISE, 10 Hz TO 10 kHz
* Integrated per-device noise is in V rms. Contrast is taken against 32 mV
* of OUT per e-fold of light.
noise v(out) vsrc dec 20 10 1e4 1
setplot noise2
let sink_sq = 0
foreach unit xms0a xms0b xms0c xms0d xms1a xms1b xms1c xms1d xms2a xms2b xms2c xms2d xms3a xms3b xms3c xms3d xms4a xms4b xms4c xms4d
  let sink_sq = sink_sq + onoise_total.m.xfol.{$unit}.msky130_fd_pr__nfet_01v8^2
end
let follower_sq = 0
foreach unit xmf0 xmf1 xmf2 xmf3 xmf4 xmf5 xmf6 xmf7
  let follower_sq = follower_sq + onoise_total.m.xfol.{$unit}.msky130_fd_pr__nfet_01v8_lvt^2
end
let vbn_sq = 0
foreach unit xmbn1 xmbn2 xmbn3 xmbn4
  let vbn_sq = vbn_sq + onoise_total.m.xbias.{$unit}.msky130_fd_pr__nfet_01v8^2
end
let vn_sink_uv = sqrt(sink_sq) * 1e6
let vn_vbn_uv = sqrt(vbn_sq) * 1e6
let vn_out_uv = sqrt(sink_sq + vbn_sq) * 1e6
let vn_contrast_pct = vn_out_uv * 1e-6 / 0.032 * 100
let vn_follower_uv = sqrt(follower_sq) * 1e6
let vn_total_uv = onoise_total * 1e6
let total_contrast_pct = vn_total_uv * 1e-6 / 0.032 * 100
echo "vn_sink_uv = $&vn_sink_uv"
echo "vn_vbn_uv = $&vn_vbn_uv"
echo "vn_out_uv = $&vn_out_uv"
echo "vn_contrast_pct = $&vn_contrast_pct"
echo "vn_follower_uv = $&vn_follower_uv"
echo "vn_total_uv = $&vn_total_uv"
echo "total_contrast_pct = $&total_contrast_pct"
.endc
.end
