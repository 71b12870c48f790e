scarlet_cone change to range H after half a second on range L
.param range_h=0 iph=1e-8 vdd=1.8
.include cells/scarlet_cone.spice
.include benches/frontend.spice
.save v(out) v(pd) v(xdut.xcore.vg) v(xdut.xcore.xfb.cc_top)

* SUPPLY, RANGE AND PHOTOCURRENT
* CC_TOP's hold has a time constant of about 0.2 s, so half a second on range L
* brings it near its own resting level before RANGE rises.
vsupply vdd_in 0 pwl(0 0 20u {vdd})
rsupply vdd_in vdd 1
vrange range_in 0 pwl(0 0 0.5 0 0.50000002 {vdd})
rrange range_in range 1k
iphoto pd 0 {iph}

.control
tran 10n 0.5001 0 2u
meas tran cc_rest find v(xdut.xcore.xfb.cc_top) at=0.4999
meas tran vg_rest find v(xdut.xcore.vg) at=0.4999
meas tran out_final avg v(out) from=0.50009 to=0.5001
meas tran pd_hold avg v(pd) from=0.50009 to=0.5001
let cc_above_vg_mv = 1000 * (cc_rest - vg_rest)
let inside = time ge 0.5
let pd_above_mv = 1000 * vecmax(inside * (v(pd) - pd_hold))
let pd_below_mv = 1000 * vecmax(inside * (pd_hold - v(pd)))
let off = inside * (abs(v(out) - out_final) gt 1m)
let settle_us = 1e6 * (vecmax(off * time) - 0.5)
echo "cc_above_vg_mv = $&cc_above_vg_mv"
echo "pd_above_mv = $&pd_above_mv"
echo "pd_below_mv = $&pd_below_mv"
if settle_us lt 90
  echo "settle_us = $&settle_us"
else
  echo "settle: not settled within 90 us"
end
.endc
.end
