scarlet_cone whole front end from power-up over both ranges
.param range_h=0 iph=1e-8 vdd=1.8
.include cells/scarlet_cone.spice
.include benches/frontend.spice
.save v(out) v(pd) v(xdut.vg) i(vsupply) @m.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8[id]

* SUPPLY, a 20 us ramp
vsupply vdd_in 0 pwl(0 0 20u {vdd})
rsupply vdd_in vdd 1

* RANGE, L until 900 us, H until 1150 us, then L again
vrange range_in 0 pwl(0 0 900u 0 900.02u {vdd} 1150u {vdd} 1150.02u 0)
rrange range_in range 1k

* PHOTOCURRENT DECADES, 1 us edges
* Power-up is at 100 nA. At 1 nA the photodiode node, left above its hold
* point while the bias starts, takes about half a millisecond to come down.
iphoto pd 0 pwl(0 100n 200u 100n 201u 10n 400u 10n 401u 1n 800u 1n 801u 10n
+ 1000u 10n 1001u 100n 1050u 100n 1051u 1u 1100u 1u 1101u 100n)

.control
tran 100n 1300u

* settled OUT, the last 20 us before each change
meas tran l_100n avg v(out) from=180u to=200u
meas tran l_10n avg v(out) from=380u to=400u
meas tran l_1n avg v(out) from=780u to=800u
meas tran l_10n_again avg v(out) from=880u to=900u
meas tran h_10n avg v(out) from=980u to=1000u
meas tran h_100n avg v(out) from=1030u to=1050u
meas tran h_1u avg v(out) from=1080u to=1100u
meas tran h_100n_again avg v(out) from=1130u to=1150u
meas tran l_100n_again avg v(out) from=1280u to=1300u
let decade_l_low = 1000 * (l_10n - l_1n)
let decade_l_high = 1000 * (l_100n - l_10n)
let decade_h_low = 1000 * (h_100n - h_10n)
let decade_h_high = 1000 * (h_1u - h_100n)
echo "decade_mv = $&decade_l_low"
echo "decade_mv = $&decade_l_high"
echo "decade_mv = $&decade_h_low"
echo "decade_mv = $&decade_h_high"
let step_lh_mv = 1000 * (h_10n - l_10n_again)
let step_hl_mv = 1000 * (l_100n_again - h_100n_again)
let repeat_l_mv = 1000 * (l_100n_again - l_100n)
echo "step_lh_mv = $&step_lh_mv"
echo "step_hl_mv = $&step_hl_mv"
echo "repeat_l_mv = $&repeat_l_mv"

* settling within 1 mV after each RANGE change
let iref = abs(@m.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8[id])
let after_lh = (time ge 900u) and (time le 1000u)
let after_hl = (time ge 1150u) and (time le 1300u)
let off_lh = abs(v(out) - h_10n) gt 1m
let off_hl = abs(v(out) - l_100n_again) gt 1m
let settle_lh_us = 1e6 * (vecmax(after_lh * off_lh * time) - 900u)
let settle_hl_us = 1e6 * (vecmax(after_hl * off_hl * time) - 1150u)
meas tran iref_lh avg iref from=980u to=1000u
meas tran iref_hl avg iref from=1280u to=1300u
let iref_lh_ua = 1e6 * iref_lh
let iref_hl_ua = 1e6 * iref_hl
echo "settle_lh_us = $&settle_lh_us"
echo "settle_hl_us = $&settle_hl_us"
echo "iref_lh_ua = $&iref_lh_ua"
echo "iref_hl_ua = $&iref_hl_ua"
.endc
.end
