scarlet_cone model log law over both ranges
.include benches/model_params_default.spice
.save v(out) v(pd) v(decade)

* DEVICE UNDER TEST
ndut vdd 0 pd range out scmodel
cpd pd 0 10p
cout out 0 2p

* SUPPLY AND RANGE
vsupply vdd 0 1.8
vrange range 0 0

* PHOTOCURRENT, 41 points log-spaced over two decades from 1 nA
vdecade decade 0 0
bphoto pd 0 i = 1n * pow(10, v(decade))

.control
pre_osdi build/model/scarlet_cone.osdi
set num_threads=1

* RANGE L, 1 nA TO 100 nA
dc vdecade 0 2 0.05
let out_1n = v(out)[0]
let out_10n = v(out)[20]
let out_100n = v(out)[40]
let step_lo_mv = 1000 * (out_10n - out_1n)
let step_hi_mv = 1000 * (out_100n - out_10n)
let dx = v(decade) - mean(v(decade))
let dy = v(out) - mean(v(out))
let slope_mv = 1000 * mean(dx * dy) / mean(dx * dx)
let conformity_mv = 1000 * vecmax(abs(dy - slope_mv / 1000 * dx))
let pd_spread_mv = 1000 * (vecmax(v(pd)) - vecmin(v(pd)))
echo "range L: out_1n_v = $&out_1n out_10n_v = $&out_10n out_100n_v = $&out_100n"
echo "range L: step_mv = $&step_lo_mv $&step_hi_mv slope_mv = $&slope_mv conformity_mv = $&conformity_mv"
echo "range L: pd_spread_mv = $&pd_spread_mv"

* RANGE H, 10 nA TO 1 uA
alter vrange dc = 1.8
dc vdecade 1 3 0.05
let out_10n = v(out)[0]
let out_100n = v(out)[20]
let out_1u = v(out)[40]
let step_lo_mv = 1000 * (out_100n - out_10n)
let step_hi_mv = 1000 * (out_1u - out_100n)
let dx = v(decade) - mean(v(decade))
let dy = v(out) - mean(v(out))
let slope_mv = 1000 * mean(dx * dy) / mean(dx * dx)
let conformity_mv = 1000 * vecmax(abs(dy - slope_mv / 1000 * dx))
let pd_spread_mv = 1000 * (vecmax(v(pd)) - vecmin(v(pd)))
echo "range H: out_10n_v = $&out_10n out_100n_v = $&out_100n out_1u_v = $&out_1u"
echo "range H: step_mv = $&step_lo_mv $&step_hi_mv slope_mv = $&slope_mv conformity_mv = $&conformity_mv"
echo "range H: pd_spread_mv = $&pd_spread_mv"
.endc
.end
