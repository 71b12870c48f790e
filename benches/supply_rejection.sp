scarlet_cone supply rejection as contrast per mV of VDD ripple
.param range_h=0 iph=1e-8 vdd=1.8
.options sparse
.include benches/reference.spice

* CORE
* This wiring mirrors scarlet_cone_core in cells/scarlet_cone.spice, wire loads
* included, except that each block draws from a supply of its own so that the
* ripple can be applied to one block at a time.
xbias vdd_bias 0 vbp vbn vbp_sense vbn_sense bias_ref
xamp vdd_amp 0 pd vg vbp range loop_amp
xfb vdd_fb 0 pd vg range sense feedback
xfol vdd_fol 0 vg out vbn follower
xsink vdd_sink 0 pd vg vbn vbp sink_on pd_sink
xsense vdd_sense 0 sense range vbn_sense vbp_sense above range_sense

cwire_pd pd 0 10f
cwire_vg vg 0 7f
cwire_vbp vbp 0 30f
cwire_vbn vbn 0 50f
cwire_vbp_sense vbp_sense 0 16f
cwire_vbn_sense vbn_sense 0 5f
cwire_out out 0 3f
cwire_sense sense 0 20f
cwire_range range 0 21f

* BLOCK SUPPLIES
vbias vdd_bias 0 dc {vdd} ac 1m
vamp vdd_amp 0 dc {vdd} ac 1m
vfb vdd_fb 0 dc {vdd} ac 1m
vfol vdd_fol 0 dc {vdd} ac 1m
vsink vdd_sink 0 dc {vdd} ac 1m
vsense vdd_sense 0 dc {vdd} ac 1m

* LOGIC AND RANGE
* The logic that drives RANGE and reads ABOVE and SINK_ON is taken as quiet.
vlogic vdd_logic 0 {vdd}
vrange range_in 0 {range_h * vdd}
rrange range_in range 1k
xabove_in above 0 0 vdd_logic vdd_logic above_logic sky130_fd_sc_hd__buf_1
xsink_on_in sink_on 0 0 vdd_logic vdd_logic sink_on_logic sky130_fd_sc_hd__buf_1
cwire_above above 0 20f
cwire_sink_on sink_on 0 20f

* PHOTODIODE AND LOAD, as in the row benches
iphoto pd 0 dc {iph} ac 0
cpd pd 0 10p
bdark pd 0 i = 20p * pow(2, (temper - 70) / 10)
xload0 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload1 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
op
let iref_ua = 1e6 * v(xbias.source_k) / (4 * v(ref_strip) / 1u)
let out_v = v(out)
echo "iref_ua = $&iref_ua"
echo "out_v = $&out_v"

* OUT PER 1% OF PHOTOCURRENT, supplies quiet
foreach source vbias vamp vfb vfol vsink vsense
  alter $source acmag = 0
end
let light_step = 0.01 * @iphoto[dc]
alter iphoto acmag = $&light_step
ac lin 1 10 10
let out_per_pct = mag(v(out))
let out_per_pct_uv = 1e6 * out_per_pct
set per_pct = $&out_per_pct
echo "out_per_pct_uv = $&out_per_pct_uv"

* RIPPLE ON EVERY BLOCK SUPPLY
* OUT's ripple for 1 mV on VDD over OUT's change for 1% of light
alter iphoto acmag = 0
foreach source vbias vamp vfb vfol vsink vsense
  alter $source acmag = 1m
end
* The stop is a little above 1 MHz so that the sweep keeps its 1 MHz point.
ac dec 20 100 1.001meg
let contrast = mag(v(out)) / $per_pct
set wr_singlescale
wrdata supply_rejection.txt contrast
let psrr_100hz = contrast[0]
let psrr_10khz = contrast[40]
let psrr_100khz = contrast[60]
let psrr_1mhz = contrast[80]
let psrr_worst = vecmax(contrast)
let f_worst_khz = vecmax((contrast ge psrr_worst) * frequency) / 1000

* NODE RIPPLE, uV per mV of VDD
* V_SG of the load units, VG and VBN show which path carries the ripple.
let vsg_load = 1e6 * mag(v(vdd_amp) - v(vbp))
let vg_ripple = 1e6 * mag(v(vg))
let vbn_ripple = 1e6 * mag(v(vbn))

* half the lowest expected reference (0.81 uA at slow_cold) marks a dead bias
if op1.iref_ua < 0.4
  echo "dead reference: no supply rejection given"
  quit
end
echo "psrr_100hz_pct_mv = $&psrr_100hz"
echo "psrr_10khz_pct_mv = $&psrr_10khz"
echo "psrr_100khz_pct_mv = $&psrr_100khz"
echo "psrr_1mhz_pct_mv = $&psrr_1mhz"
echo "psrr_worst_pct_mv = $&psrr_worst"
echo "f_worst_khz = $&f_worst_khz"
foreach node vsg_load vg_ripple vbn_ripple
  let at_100hz = {$node}[0]
  let at_10khz = {$node}[40]
  let at_100khz = {$node}[60]
  let at_1mhz = {$node}[80]
  echo "{$node}_100hz_uv_mv = $&at_100hz"
  echo "{$node}_10khz_uv_mv = $&at_10khz"
  echo "{$node}_100khz_uv_mv = $&at_100khz"
  echo "{$node}_1mhz_uv_mv = $&at_1mhz"
end

* RIPPLE ON ONE BLOCK AT A TIME
foreach block bias amp fb fol sink sense
  foreach source vbias vamp vfb vfol vsink vsense
    alter $source acmag = 0
  end
  alter v$block acmag = 1m
  ac dec 1 100 1meg
  let share = mag(v(out)) / $per_pct
  let share_100hz = share[0]
  let share_10khz = share[2]
  let share_100khz = share[3]
  let share_1mhz = share[4]
  echo "psrr_{$block}_100hz_pct_mv = $&share_100hz"
  echo "psrr_{$block}_10khz_pct_mv = $&share_10khz"
  echo "psrr_{$block}_100khz_pct_mv = $&share_100khz"
  echo "psrr_{$block}_1mhz_pct_mv = $&share_1mhz"
end

* BIAS_REF AND LOOP_AMP TOGETHER
* The shares are phasors, and these two nearly cancel, because what moves VG
* is the load units' V_SG, the difference of the two supplies.
alter vsense acmag = 0
alter vbias acmag = 1m
alter vamp acmag = 1m
ac dec 1 100 1meg
let share = mag(v(out)) / $per_pct
let share_100hz = share[0]
let share_10khz = share[2]
let share_100khz = share[3]
let share_1mhz = share[4]
echo "psrr_bias_amp_100hz_pct_mv = $&share_100hz"
echo "psrr_bias_amp_10khz_pct_mv = $&share_10khz"
echo "psrr_bias_amp_100khz_pct_mv = $&share_100khz"
echo "psrr_bias_amp_1mhz_pct_mv = $&share_1mhz"
.endc
.end
