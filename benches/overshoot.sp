scarlet_cone overshoot for 10 percent photocurrent steps
.param range_h=0 iph=1e-9 vdd=1.8
.param edge = {iph < 5e-9 ? 200u : 20u}
.csparam edge=edge
.options reltol=1e-5 method=gear
.include cells/scarlet_cone.spice
.include benches/frontend.spice
.save v(out) v(check) i(vsupply)

* SUPPLY AND RANGE
vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vrange range_in 0 {range_h * vdd}
rrange range_in range 1k

* PHOTOCURRENT, up by 10 % after one settling window and back after another
iphoto pd 0 pwl(0 {iph} {edge} {iph} {edge + 10n} {1.1 * iph} {2 * edge} {1.1 * iph} {2 * edge + 10n} {iph})

* MEASURE CHECK, a second-order low-pass with Q = 1 overshoots by 16.3 %
vcheck check_in 0 pwl(0 0 {edge} 0 {edge + 10n} 1 {2 * edge} 1 {2 * edge + 10n} 0)
rcheck check_in check_mid 1k
lcheck check_mid check 1m
ccheck check 0 1n

.control
let stop = 3 * edge
let step = edge / 4000
tran $&step $&stop

* settled levels from the last 20 % of each window
let before_start = 0.8 * edge
let rise_start = edge
let rise_settle = 1.8 * edge
let fall_start = 2 * edge
let fall_settle = 2.8 * edge
let fall_end = 3 * edge
meas tran base avg v(out) from=$&before_start to=$&rise_start
meas tran high avg v(out) from=$&rise_settle to=$&fall_start
meas tran low avg v(out) from=$&fall_settle to=$&fall_end
meas tran peak max v(out) from=$&rise_start to=$&fall_start
meas tran trough min v(out) from=$&fall_start to=$&fall_end
meas tran idd avg i(vsupply) from=$&fall_settle to=$&fall_end
let idd_ua = -1e6 * idd
echo "idd_ua = $&idd_ua"
let step_up_mv = 1000 * (high - base)
let step_down_mv = 1000 * (high - low)
let over_rise = 100 * (peak - high) / (high - base)
let over_fall = 100 * (low - trough) / (high - low)
echo "step_up_mv = $&step_up_mv"
echo "step_down_mv = $&step_down_mv"

meas tran check_base avg v(check) from=$&before_start to=$&rise_start
meas tran check_high avg v(check) from=$&rise_settle to=$&fall_start
meas tran check_low avg v(check) from=$&fall_settle to=$&fall_end
meas tran check_peak max v(check) from=$&rise_start to=$&fall_start
meas tran check_trough min v(check) from=$&fall_start to=$&fall_end
let check_rise = 100 * (check_peak - check_high) / (check_high - check_base)
let check_fall = 100 * (check_low - check_trough) / (check_high - check_low)
echo "check_rise_pct = $&check_rise"
echo "check_fall_pct = $&check_fall"

* The macro's configuration simulates the whole IP flat, with no bias_ref node
* to probe. The front end draws about 10 uA on range L, and under 3 uA the bias is dead.
if idd_ua > 3
  echo "overshoot_pct = $&over_rise"
  echo "overshoot_pct = $&over_fall"
else
  echo "dead reference: no overshoot given"
end
.endc
.end
