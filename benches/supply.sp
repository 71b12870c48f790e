scarlet_cone supply current after power-up
.param range_h=1 iph=1e-6 vdd=1.8
.include cells/scarlet_cone.spice
.include benches/frontend.spice
.include benches/reference.spice
.save v(out) i(vsupply) v(xdut.xcore.xbias.source_k) v(ref_strip)

* SUPPLY, a 20 us ramp
vsupply vdd_in 0 pwl(0 0 20u {vdd})
rsupply vdd_in vdd 1
vrange range_in 0 pwl(0 0 20u {range_h * vdd})
rrange range_in range 1k

* PHOTOCURRENT
iphoto pd 0 {iph}

.control
tran 20n 150u
meas tran idd avg i(vsupply) from=120u to=150u
let idd_ua = -1e6 * idd
let iref_sense = v(xdut.xcore.xbias.source_k) / (4 * v(ref_strip) / 1u)
let iref_ua = abs(iref_sense[length(time) - 1]) * 1e6
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
