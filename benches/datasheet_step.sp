scarlet_cone response to 10 percent photocurrent steps, for the datasheet
.param range_h=0 iph=1e-9 vdd=1.8
.param edge = {iph < 5e-9 ? 200u : 20u}
.csparam edge=edge
.options reltol=1e-5 method=gear
.include cells/scarlet_cone.spice
.include benches/frontend.spice
.include benches/reference.spice
.save v(out) v(xdut.xcore.xbias.source_k) v(ref_strip)

* SUPPLY AND RANGE
vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vrange range_in 0 {range_h * vdd}
rrange range_in range 1k

* PHOTOCURRENT, up by 10 % after one settling window and back after another
iphoto pd 0 pwl(0 {iph} {edge} {iph} {edge + 10n} {1.1 * iph} {2 * edge} {1.1 * iph} {2 * edge + 10n} {iph})

.control
let stop = 3 * edge
let step = edge / 4000
tran $&step $&stop
let iref_sense = v(xdut.xcore.xbias.source_k) / (4 * v(ref_strip) / 1u)
let iref_ua = abs(iref_sense[length(time) - 1]) * 1e6
let edge_us = edge * 1e6
echo "iref_ua = $&iref_ua"
echo "edge_us = $&edge_us"
set wr_singlescale
wrdata step.txt v(out)
.endc
.end
