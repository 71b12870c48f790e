model bench: loop_amp trip voltage and follower transfer against VG
.include header.spice
.include cells.spice
.options sparse
.csparam vg_top = 'vdd - 0.2'

* SUPPLY AND BIAS
* The blocks take only gates from bias_ref, so one reference serves them all.
vdd vdd 0 {vdd}
* The reference current is read on the core's four source strips (bias_ref's
* node source_k), since the drawn block's devices have no names to probe; one
* more strip of the same size, fed 1 uA, gives this corner's strip resistance.
iref_strip 0 ref_strip 1u
xref_strip ref_strip 0 0 sky130_fd_pr__res_high_po w=0.69 l=37
xbias vdd 0 vbp vbn vbp_sense vbn_sense bias_ref
vrange_l range_src_l 0 0
rrange_l range_src_l range_l 10k
vrange_h range_src_h 0 {vdd}
rrange_h range_src_h range_h 10k

* LOOP AMPLIFIER, OPEN LOOP FROM A SWEPT PD
vpd pd 0 0.5
xamp_l vdd 0 pd vg_l vbp range_l loop_amp
xamp_h vdd 0 pd vg_h vbp range_h loop_amp

* FOLLOWER, ONE COPY LOADED BY 1 UA MORE
vgate gate 0 0.8
xfol vdd 0 gate out vbn follower
xfol_load vdd 0 gate out_load vbn follower
iextra out_load 0 1u

.control
set wr_singlescale
op
let iref_ua = 1e6 * v(xbias.source_k) / (4 * v(ref_strip) / 1u)
echo "iref_ua = $&iref_ua"

* COARSE SWEEP, THEN 0.25 MV STEPS WHERE VG IS BETWEEN 0.3 V AND VDD - 0.2 V
dc vpd 0.2 0.8 0.002
meas dc pd_top_l when v(vg_l) = vg_top fall=1
meas dc pd_bottom_l when v(vg_l) = 0.3 fall=1
meas dc pd_top_h when v(vg_h) = vg_top fall=1
meas dc pd_bottom_h when v(vg_h) = 0.3 fall=1
let value = pd_top_l - 0.004
set start_l = $&value
let value = pd_bottom_l + 0.004
set stop_l = $&value
let value = pd_top_h - 0.004
set start_h = $&value
let value = pd_bottom_h + 0.004
set stop_h = $&value
set top = $&vg_top

dc vpd $start_l $stop_l 0.00025
wrdata amplifier_l.txt v(vg_l)
dc vpd $start_h $stop_h 0.00025
wrdata amplifier_h.txt v(vg_h)

* FOLLOWER
dc vgate 0.3 $top 0.005
wrdata follower.txt v(out) v(out_load)
.endc
.end
