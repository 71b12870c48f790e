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
tran 100n 1m

* PD's hold point and OUT's final value are the means of the last 100 us
meas tran pd_peak max v(pd)
meas tran pd_final avg v(pd) from=0.9m to=1m
meas tran out_final avg v(out) from=0.9m to=1m
let pd_excess_mv = 1000 * (pd_peak - pd_final)
echo "pd_excess_mv = $&pd_excess_mv"

* last time OUT is more than 1 mV from its final value, from the start of the ramp
* A time inside the last 100 us means OUT was still moving, so it prints as not settled.
let off = abs(v(out) - out_final) gt 1m
let recover_us = 1e6 * vecmax(off * time)
if recover_us lt 900
  echo "recover_us = $&recover_us"
else
  echo "recover: not settled within 900 us"
end
.endc
.end
