scarlet_cone log law, photocurrent swept over one range
.param range_h=0 iph=1e-8 vdd=1.8
.csparam range_h=range_h
.include cells/scarlet_cone.spice
.include benches/frontend.spice
.include benches/reference.spice
.save v(out) v(pd) v(xdut.xcore.vg) v(vdd) v(decade) v(xdut.xcore.xbias.source_k) v(ref_strip)

* SUPPLY AND RANGE
vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vrange range_in 0 {range_h * vdd}
rrange range_in range 1k

* PHOTOCURRENT, 41 points log-spaced over two decades from 1 nA (L) or 10 nA (H)
vdecade decade 0 0
bphoto pd 0 i = 1n * pow(10, range_h) * pow(10, v(decade))

.control
set wr_singlescale
dc vdecade 0 2 0.05

* the reference must be alive over the whole sweep
let iref_sense = v(xdut.xcore.xbias.source_k) / (4 * v(ref_strip) / 1u)
let iref = abs(iref_sense)
let iref_ua = iref[0] * 1e6
let iref_min_ua = vecmin(iref) * 1e6
echo "iref_ua = $&iref_ua"
echo "iref_min_ua = $&iref_min_ua"

* headroom at both ends
let out_bottom = v(out)[0]
let vg_top = v(xdut.xcore.vg)[40]
let load_headroom = v(vdd)[40] - vg_top
let vpd_bottom = v(pd)[0]
let vpd_top = v(pd)[40]
echo "out_bottom_v = $&out_bottom"
echo "vg_top_v = $&vg_top"
echo "load_headroom_v = $&load_headroom"
echo "vpd_bottom_v = $&vpd_bottom"
echo "vpd_top_v = $&vpd_top"

* half the lowest expected reference (0.81 uA at slow_cold) marks a dead bias
let photo = 1e-9 * 10^range_h * 10^v(decade)
let level = v(out)
if iref_min_ua > 0.4
  setplot new
  let current = dc1.photo
  let output = dc1.level
  setscale current
  wrdata sweep.txt output
else
  echo "dead reference: no sweep written"
end
.endc
.end
