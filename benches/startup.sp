scarlet_cone reference start-up on a 20 us supply ramp
.param range_h=0 iph=1e-8 vdd=1.8
.include cells/scarlet_cone.spice
.include benches/frontend.spice
.save v(out) v(rsense) v(kelvin) @m.xdut.xcore.xbias.xmref.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xbias.xmpu1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]

* SUPPLY, a 20 us ramp
vsupply vdd_in 0 pwl(0 0 20u {vdd})
rsupply vdd_in vdd 1
vrange range_in 0 pwl(0 0 20u {range_h * vdd})
rrange range_in range 1k

* PHOTOCURRENT
iphoto pd 0 {iph}

* RESISTOR SENSE
* One strip of the reference's res_high_po, fed 1 uA, gives this corner's
* resistance (17.95 kOhm at tt). The expected reference is 1.00 uA at tt
* scaled by Ut/R.
isense 0 rsense 1u
xsense rsense 0 0 sky130_fd_pr__res_high_po w=0.69 l=37
bkelvin kelvin 0 v = temper + 273.15

.control
tran 20n 100u
let iref = abs(@m.xdut.xcore.xbias.xmref.msky130_fd_pr__pfet_01v8[id])
let leg = abs(@m.xdut.xcore.xbias.xmpu1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcore.xbias.xmstart.msky130_fd_pr__nfet_01v8[id])
meas tran final avg iref from=90u to=100u
meas tran leg_final avg leg from=90u to=100u
meas tran strip avg v(rsense) from=90u to=100u
meas tran kelvin avg v(kelvin) from=90u to=100u
let expected = 1e-6 * (kelvin / 300.15) * (17.95e3 / (strip / 1e-6))
let final_ua = final * 1e6
let expected_ua = expected * 1e6
let leg_ua = leg_final * 1e6
echo "iref_final_ua = $&final_ua"
echo "iref_expected_ua = $&expected_ua"
echo "leg_ua = $&leg_ua"

* last time the reference is outside 5 % of its final value
let outside = abs(iref - final) gt (0.05 * final)
let settle_us = 1e6 * vecmax(outside * time)

if (abs(final - expected) lt (0.1 * expected)) and (leg_final lt 0.3u)
  echo "settle_us = $&settle_us"
else
  echo "reference not at its expected current or start-up leg still on: no settling time given"
end
.endc
.end
