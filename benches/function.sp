scarlet_cone whole front end from power-up over both ranges
.param range_h=0 iph=1e-8 vdd=1.8
.include cells/scarlet_cone.spice
.include benches/frontend.spice
.include benches/reference.spice
.save v(out) v(pd) v(xdut.xcore.vg) i(vsupply) v(xdut.xcore.xbias.source_k) v(ref_strip)

* SUPPLY, a 20 us ramp
vsupply vdd_in 0 pwl(0 0 20u {vdd})
rsupply vdd_in vdd 1

* RANGE
* L to H at 10 nA (900 us), H to L at 100 nA (1150 us), L to H at 100 nA
* (1250 us) and H to L at 10 nA (1450 us)
vrange range_in 0 pwl(0 0 900u 0 900.02u {vdd} 1150u {vdd} 1150.02u 0
+ 1250u 0 1250.02u {vdd} 1450u {vdd} 1450.02u 0)
rrange range_in range 1k

* PHOTOCURRENT DECADES, 1 us edges, from power-up at 1 nA
iphoto pd 0 pwl(0 1n 200u 1n 201u 10n 400u 10n 401u 100n 600u 100n 601u 10n
+ 1000u 10n 1001u 100n 1050u 100n 1051u 1u 1100u 1u 1101u 100n
+ 1350u 100n 1351u 10n)

.control
tran 100n 1600u

* settled OUT, the last 20 us before each change
meas tran l_1n avg v(out) from=180u to=200u
meas tran l_10n avg v(out) from=380u to=400u
meas tran l_100n avg v(out) from=580u to=600u
meas tran l_10n_again avg v(out) from=880u to=900u
meas tran h_10n avg v(out) from=980u to=1000u
meas tran h_100n avg v(out) from=1030u to=1050u
meas tran h_1u avg v(out) from=1080u to=1100u
meas tran h_100n_again avg v(out) from=1130u to=1150u
meas tran l_100n_again avg v(out) from=1230u to=1250u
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

* RANGE CHANGES
* Each window ends at the next change. OUT's final value and PD's hold point
* are the means of its last 10 us. A settling time inside that last stretch
* means OUT was still moving, so it prints as not settled.
let iref_sense = v(xdut.xcore.xbias.source_k) / (4 * v(ref_strip) / 1u)
let iref = abs(iref_sense)
compose starts values 900u 1150u 1250u 1450u
compose ends values 1000u 1250u 1350u 1600u
let k = 0
foreach change lh_10n hl_100n lh_100n hl_10n
  let start = starts[k]
  let stop = ends[k]
  let tail = stop - 10u
  meas tran out_final avg v(out) from=$&tail to=$&stop
  meas tran pd_hold avg v(pd) from=$&tail to=$&stop
  meas tran iref_final avg iref from=$&tail to=$&stop
  let inside = (time ge start) and (time le stop)
  let pd_swing_mv = 1000 * vecmax(inside * abs(v(pd) - pd_hold))
  let pd_above_mv = 1000 * vecmax(inside * (v(pd) - pd_hold))
  let off = inside * (abs(v(out) - out_final) gt 1m)
  let settle_us = 1e6 * (vecmax(off * time) - start)
  let iref_ua = 1e6 * iref_final
  echo "pd_swing_{$change}_mv = $&pd_swing_mv"
  echo "pd_above_{$change}_mv = $&pd_above_mv"
  if settle_us lt (1e6 * (tail - start))
    echo "settle_{$change}_us = $&settle_us"
  else
    echo "settle_{$change}: not settled within its window"
  end
  echo "iref_{$change}_ua = $&iref_ua"
  let k = k + 1
end
.endc
.end
