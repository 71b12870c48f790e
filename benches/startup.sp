scarlet_cone reference start-up on a 20 us supply ramp
.param range_h=0 iph=1e-8 vdd=1.8
.include cells/scarlet_cone.spice
.include benches/frontend.spice
.include benches/reference.spice
.save v(out) v(kelvin) v(xdut.xcore.xbias.source_k) v(ref_strip) v(xdut.xcore.xbias.detect)

* SUPPLY, a 20 us ramp
vsupply vdd_in 0 pwl(0 0 20u {vdd})
rsupply vdd_in vdd 1
vrange range_in 0 pwl(0 0 20u {range_h * vdd})
rrange range_in range 1k

* PHOTOCURRENT
iphoto pd 0 {iph}

* EXPECTED REFERENCE
* 1.00 uA at tt scaled by Ut/R, R from the strip of reference.spice (17.95 kOhm at tt)
bkelvin kelvin 0 v = temper + 273.15

.control
tran 20n 100u
let iref_sense = v(xdut.xcore.xbias.source_k) / (4 * v(ref_strip) / 1u)
let iref = abs(iref_sense)
meas tran final avg iref from=90u to=100u
meas tran detect avg v(xdut.xcore.xbias.detect) from=90u to=100u
meas tran strip avg v(ref_strip) from=90u to=100u
meas tran kelvin avg v(kelvin) from=90u to=100u
let expected = 1e-6 * (kelvin / 300.15) * (17.95e3 / (strip / 1e-6))
let final_ua = final * 1e6
let expected_ua = expected * 1e6
echo "iref_final_ua = $&final_ua"
echo "iref_expected_ua = $&expected_ua"
echo "detect_v = $&detect"

* last time the reference is outside 5 % of its final value
let outside = abs(iref - final) gt (0.05 * final)
let settle_us = 1e6 * vecmax(outside * time)

* The start-up device's threshold is near 0.5 V, so below 0.2 V on its gate it is off.
if (abs(final - expected) lt (0.1 * expected)) and (detect lt 0.2)
  echo "settle_us = $&settle_us"
else
  echo "reference not at its expected current or start-up leg still on: no settling time given"
end
.endc
.end
