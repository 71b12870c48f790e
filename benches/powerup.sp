scarlet_cone power-up at low light
.param range_h=0 iph=1e-9 vdd=1.8
.include cells/scarlet_cone.spice
.include benches/frontend.spice
.save v(out) v(pd) v(xdut.xcore.vg)

* SUPPLY, a 20 us ramp
vsupply vdd_in 0 pwl(0 0 20u {vdd})
rsupply vdd_in vdd 1
vrange range_in 0 pwl(0 0 20u {range_h * vdd})
rrange range_in range 1k

* PHOTOCURRENT
iphoto pd 0 {iph}

.control
tran 100n 3m
meas tran pd_peak max v(pd)
meas tran pd_final avg v(pd) from=2.9m to=3m
meas tran out_final avg v(out) from=2.9m to=3m
let pd_excess_mv = 1000 * (pd_peak - pd_final)
echo "pd_excess_mv = $&pd_excess_mv"

* last time OUT is more than 1 mV from its final value
let off = abs(v(out) - out_final) gt 1m
let recover_us = 1e6 * vecmax(off * time)
echo "recover_us = $&recover_us"
.endc
.end
