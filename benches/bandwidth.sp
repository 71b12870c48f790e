scarlet_cone bandwidth for photocurrent modulation
.param range_h=0 iph=1e-8 vdd=1.8
.include cells/scarlet_cone.spice
.include benches/frontend.spice
.include benches/reference.spice

* SUPPLY AND RANGE
vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vrange range_in 0 {range_h * vdd}
rrange range_in range 1k

* PHOTOCURRENT, fully modulated in the small-signal sense
iphoto pd 0 dc {iph} ac {iph}

.control
op
let iref_sense = v(xdut.xcore.xbias.source_k) / (4 * v(ref_strip) / 1u)
let iref_ua = abs(iref_sense) * 1e6
let out_v = v(out)
echo "iref_ua = $&iref_ua"
echo "out_v = $&out_v"

ac dec 40 10 100meg
let gain_db = vdb(out)
meas ac gain_lf find gain_db at=10
let target = gain_lf - 3
meas ac peak_db max gain_db
let peaking_db = peak_db - gain_lf
echo "peaking_db = $&peaking_db"

* half the lowest expected reference (0.81 uA at slow_cold) marks a dead bias
if op1.iref_ua > 0.4
  meas ac f3db when gain_db=target fall=1
  let bw_khz = f3db / 1000
  echo "bw_khz = $&bw_khz"
else
  echo "dead reference: no bandwidth given"
end
.endc
.end
